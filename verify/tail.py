import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verify import figures, runs

CORNERS = "tt_27c_1v20,ss_0c_1v14,ss_85c_1v14,ff_0c_1v26,ff_85c_1v26"
LOW, HIGH = 9.4, 10.6  # the specification's trimmed corner, MHz
POINT = ["ramp_mv", "fc_mhz", "step_mv"]

# Ten halvings of the +-5% bracket leave 0.01% of the step, against a spread of about 0.5%
# sigma; the bench's own twelve serve the review cases, whose limits are 0.05 and 0.1%.
SAMPLE_BITS = 10


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    samples = options.samples

    # CALIBRATED CODE
    table_run = runs.Simulation("tail_table", ["code_table"], corners, samples=0)
    runs.simulate([table_run], options.jobs)
    report.commands([table_run])
    table_run.check()
    nominal = {corner: round(table_run.figures("code_table", corner, needed=["code"])["code"]) for corner in corners}

    # NOMINAL CODE TABLE, NOMINAL THRESHOLD AND THE FILTER'S OWN SPREAD
    # The threshold runs are the longest, so they start first.
    around = {corner: list(range(max(0, code - options.code_span), min(63, code + options.code_span + 1) + 1))
              for corner, code in nominal.items()}
    centre_runs = {corner: runs.Simulation(f"tail_threshold_nominal_{corner}", ["long_reference_cm"], [corner], samples=0,
                                           at={"code": code}) for corner, code in nominal.items()}
    point_runs = {corner: runs.Simulation(f"tail_points_{corner}", ["long_code_point"], [corner], samples=0,
                                          at={"code": around[corner]}) for corner in corners}
    filter_runs = {corner: runs.Simulation(f"tail_filter_{corner}", ["long_filter_mc"], [corner], samples=samples,
                                           at={"code": code}) for corner, code in nominal.items()}
    second = [*centre_runs.values(), *point_runs.values(), *filter_runs.values()]
    runs.simulate(second, options.jobs)
    report.commands(second)
    tables, centres = {}, {}
    for corner in corners:
        try:
            for simulation in (centre_runs[corner], point_runs[corner], filter_runs[corner]):
                simulation.check()
            found = {code: point_runs[corner].figures("long_code_point", corner, [("code", code)], needed=POINT) for code in around[corner]}
            tables[corner] = {code: (values["ramp_mv"], values["fc_mhz"]) for code, values in found.items()}
            steps = {values["step_mv"] for values in found.values()}
            if len(steps) != 1:
                raise runs.Failure(f"the code table at {corner} ran with steps of {sorted(steps)} mV")
            centres[corner] = (centre_runs[corner].figures("long_reference_cm", corner, needed=["threshold_mv"])["threshold_mv"], steps.pop())
        except runs.Failure as error:
            report.fail(error)

    # THRESHOLD OVER MISMATCH
    # Each sample's search is centred on the nominal threshold of its corner.
    threshold_runs = {corner: runs.Simulation(f"tail_threshold_{corner}", ["long_reference_cm"], [corner], samples=samples,
                                              at={"code": nominal[corner], "centre_step": float(f"{centres[corner][0] / 1000:.6g}"),
                                                  "bits": SAMPLE_BITS})
                      for corner in corners if corner in centres}
    runs.simulate(threshold_runs.values(), options.jobs)
    report.commands(threshold_runs.values())

    spreads, budgets, record, costs = [], {}, [], []
    for corner, simulation in threshold_runs.items():
        code, (centre_mv, step_mv) = nominal[corner], centres[corner]
        try:
            simulation.check()
            found = [simulation.figures("long_reference_cm", corner, sample=sample, needed=["threshold_mv", "latch_flips"])
                     for sample in range(1, samples + 1)]
            thresholds = [values["threshold_mv"] for values in found]
            flips = sum(round(values["latch_flips"]) for values in found)
            corners_mhz = [filter_runs[corner].figures("long_filter_mc", corner, sample=sample, needed=["fc_mhz"])["fc_mhz"]
                           for sample in range(1, samples + 1)]
            budget = figures.tail_budget(tables[corner], code, step_mv, centre_mv, thresholds, corners_mhz)
        except (runs.Failure, ValueError) as error:
            report.fail(f"{corner}: {error}")
            continue
        table = tables[corner]
        outside = [sample for sample, (_, trim, _, _) in enumerate(budget["samples"], 1)
                   if not min(table) <= trim <= max(table) and 0 < trim < 63]
        if outside:
            report.fail(f"{corner}: samples {', '.join(map(str, outside))} trim outside the table's codes {min(table)} to {max(table)}; "
                        "run again with a larger CODE_SPAN")
        budget.update(corner=corner, code=code, centre_mv=centre_mv, flips=flips,
                      verdict="met" if all(LOW <= budget[name] <= HIGH for name in ("plus_fc_mhz", "minus_fc_mhz")) else "missed")
        budgets[corner] = budget
        for sample, (threshold, trim, taken, fc) in enumerate(budget["samples"], 1):
            record.append([corner, sample, f"{threshold:.6f}", f"{trim:.4f}", taken, f"{fc:.5f}", f"{corners_mhz[sample - 1]:.5f}"])
        trims = [trim for _, trim, _, _ in budget["samples"]]
        for name, values, unit in (("threshold at code {code}".format(code=code), thresholds, "mV"),
                                   ("trim code", trims, "code"),
                                   (f"filter corner at code {code}", corners_mhz, "MHz"),
                                   ("trimmed corner from the table", [fc for *_, fc in budget["samples"]], "MHz")):
            part = figures.spread(values)
            spreads.append([corner, name, unit, part["count"], part["mean"], part["sigma"], part["least"], part["greatest"]])
        costs.append([corner, simulation.cores, simulation.seconds / 60, simulation.seconds * simulation.cores / 60 / samples])

    report.table(f"Mismatch samples ({samples} a corner)", ["Corner", "Quantity", "Unit", "Samples", "Mean", "Sigma", "Least", "Greatest"], spreads)
    lines = [
        ("Calibrated code (code table, fixed code of the runs)", "code"),
        ("Nominal threshold (mV)", "centre_mv"),
        ("Trim code of the nominal threshold", "nominal_code"),
        ("Fixed capacitance (codes)", "fixed_codes"),
        ("Threshold mean (mV)", "threshold_mean_mv"),
        ("Threshold sigma (mV)", "threshold_sigma_mv"),
        ("Trim code mean", "trim_mean"),
        ("Trim code sigma", "trim_sigma"),
        ("C shift mean (%)", "shift_mean_pct"),
        ("C shift sigma (%)", "shift_sigma_pct"),
        ("Filter sigma over mean (%)", "filter_sigma_pct"),
        ("Combined sigma of C (%)", "combined_sigma_pct"),
        ("Codes taken by the samples, least", "codes_least"),
        ("Codes taken by the samples, greatest", "codes_greatest"),
        ("Decisions that changed before the search read them", "flips"),
        ("Code taken at the nominal threshold", "nominal_taken"),
        ("fc there (MHz)", "nominal_fc_mhz"),
        ("Code at +3 sigma of C", "plus_code"),
        ("Code taken at +3 sigma", "plus_taken"),
        ("fc at +3 sigma (MHz)", "plus_fc_mhz"),
        ("Code at -3 sigma of C", "minus_code"),
        ("Code taken at -3 sigma", "minus_taken"),
        ("fc at -3 sigma (MHz)", "minus_fc_mhz"),
        (f"Against {LOW} to {HIGH} MHz", "verdict"),
    ]
    report.table("Trim point at 3 sigma of the aimed-for capacitance", ["Figure", *budgets],
                 [[label, *(budget[key] for budget in budgets.values())] for label, key in lines])
    report.text("The threshold is the step at which the comparator's decision on the replica's ramp flips, at the calibrated code, "
                "from the replica-and-comparator sequence. Each threshold maps through the nominal code table of its corner onto "
                "the continuous trim code whose ramp the search then aims for, and the search keeps floor() of it. The "
                "capacitance's spread and the filter's own spread at that code (sigma over mean) add in quadrature, and the "
                "3 sigma points lie about the samples' mean.")
    report.table("Cost of the threshold runs", ["Corner", "Cores", "Wall time (min)", "CPU minutes a sample"], costs)

    runs.RESULTS.mkdir(parents=True, exist_ok=True)
    path = runs.RESULTS / "tail_samples.csv"
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows([["corner", "sample", "threshold_mv", "trim_code", "code", "fc_mhz", "filter_fc_mhz"], *record])
    report.text(f"Samples: {runs.shown(path)} (fc_mhz from the table at the code taken; filter_fc_mhz from the filter's own "
                "Monte Carlo at the calibrated code, whose sample numbers draw other devices)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--code-span", type=int, default=6, help="codes of the table on each side of the calibrated code")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "tail")


if __name__ == "__main__":
    main()
