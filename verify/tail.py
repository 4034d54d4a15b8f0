import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import codes, deck
from verify import figures, runs

CORNERS = "ss_85c_1v14,ff_0c_1v26"
LOW, HIGH = 9.4, 10.6  # the specification's trimmed corner, MHz


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    samples = options.samples

    # NOMINAL CODE TABLE
    table_run = runs.Simulation("tail_table", ["code_table"], corners, samples=0, at={"code_step": options.code_step})
    runs.simulate([table_run], options.jobs)
    report.commands([table_run])
    table_run.check()
    nominal = {}
    for corner in corners:
        table = codes.read_table(table_run.log_text("code_table", corner))
        trim = table_run.figures("code_table", corner, needed=["trim_code"])["trim_code"]
        reference = deck.parameters(table_run.log_text("code_table", corner, log="run.sp"), ["vref"])["vref"]
        nominal[corner] = {"table": table, "trim_code": trim, "vref_mv": 1000 * reference,
                           "code": min(max(math.floor(trim), min(table)), max(table) - 1)}

    # MISMATCH RUNS
    # The replica runs are the longest, so they start first.
    simulations = [runs.Simulation(f"tail_replica_{corner}", ["long_trim_point"], [corner], samples=samples,
                                   at={"code_low": nominal[corner]["code"]}) for corner in corners]
    simulations.append(runs.Simulation("tail_comparator", ["comparator"], corners, samples=samples))
    for corner in corners:
        code = nominal[corner]["code"]
        simulations += [
            runs.Simulation(f"tail_filter_{corner}", ["long_filter_mc"], [corner], samples=samples, at={"code": code}),
            runs.Simulation(f"tail_replica_nominal_{corner}", ["long_trim_point"], [corner], at={"code_low": code}),
        ]
    runs.simulate(simulations, options.jobs)
    report.commands(simulations)
    for simulation in simulations:
        simulation.check()
    by_name = {simulation.name: simulation for simulation in simulations}
    comparator = by_name["tail_comparator"]

    spreads, budgets, record = [], [], []
    for corner in corners:
        replica = by_name[f"tail_replica_{corner}"]
        filter_ = by_name[f"tail_filter_{corner}"]
        centre = by_name[f"tail_replica_nominal_{corner}"].figures("long_trim_point", corner, needed=["trim_code", "fixed_codes"])
        trim_codes, offsets, corners_mhz = [], [], []
        for sample in range(1, samples + 1):
            trim_codes.append(replica.figures("long_trim_point", corner, sample=sample, needed=["trim_code"])["trim_code"])
            offsets.append(comparator.figures("comparator", corner, sample=sample, needed=["offset_mv"])["offset_mv"])
            corners_mhz.append(filter_.figures("long_filter_mc", corner, sample=sample, needed=["fc_mhz"])["fc_mhz"])
            record.append([corner, sample, trim_codes[-1], offsets[-1], corners_mhz[-1]])
        here = nominal[corner]
        for name, values, unit in (("replica trim code", trim_codes, "code"), ("comparator offset", offsets, "mV"),
                                   (f"filter corner at code {here['code']}", corners_mhz, "MHz")):
            found = figures.spread(values)
            spreads.append([corner, name, unit, found["count"], found["mean"], found["sigma"], found["least"], found["greatest"]])
        found = figures.trim_budget(here["table"], here["trim_code"], centre["fixed_codes"], trim_codes, offsets, corners_mhz,
                                    here["vref_mv"], replica_nominal=centre["trim_code"])
        found["table_code"], found["replica_code"], found["fixed_codes"] = here["trim_code"], centre["trim_code"], centre["fixed_codes"]
        found["verdict"] = "met" if all(LOW <= found[name] <= HIGH for name in ("plus_fc_mhz", "minus_fc_mhz")) else "missed"
        budgets.append(found)

    report.table(f"Mismatch samples ({samples} a corner)", ["Corner", "Quantity", "Unit", "Samples", "Mean", "Sigma", "Least", "Greatest"], spreads)
    lines = [
        ("Trim code, nominal code table", "table_code"),
        ("Trim code, nominal run of the two-code bench", "replica_code"),
        ("Fixed capacitance (codes)", "fixed_codes"),
        ("Replica sigma (% of C)", "replica_sigma_pct"),
        ("Replica mean shift (% of C)", "replica_mean_pct"),
        ("Comparator sigma (% of C)", "comparator_sigma_pct"),
        ("Comparator mean (% of C)", "comparator_mean_pct"),
        ("Filter sigma over mean (%)", "filter_sigma_pct"),
        ("Combined sigma (%)", "combined_sigma_pct"),
        ("Nominal code taken", "nominal_taken"),
        ("fc at the nominal code (MHz)", "nominal_fc_mhz"),
        ("Code at +3 sigma of C", "plus_code"),
        ("Code taken at +3 sigma", "plus_taken"),
        ("fc at +3 sigma (MHz)", "plus_fc_mhz"),
        ("Code at -3 sigma of C", "minus_code"),
        ("Code taken at -3 sigma", "minus_taken"),
        ("fc at -3 sigma (MHz)", "minus_fc_mhz"),
        (f"Against {LOW} to {HIGH} MHz", "verdict"),
    ]
    report.table("Trim point at 3 sigma of the aimed-for capacitance", ["Figure", *corners],
                 [[label, *(found[key] for found in budgets)] for label, key in lines])
    report.text("Comparator offsets are taken over the ramp of 2 V_ref. The filter's own spread is its corner's sigma over mean at the "
                "fixed code. The three parts add in quadrature, and the search takes floor() of the continuous code.")

    runs.RESULTS.mkdir(parents=True, exist_ok=True)
    path = runs.RESULTS / "tail_samples.csv"
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows([["corner", "sample", "trim_code", "offset_mv", "fc_mhz"], *record])
    report.text(f"Samples: {runs.shown(path)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--code-step", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "tail")


if __name__ == "__main__":
    main()
