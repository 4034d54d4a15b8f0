import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verify import figures, runs

CORNERS = "ss_0c_1v14,ff_85c_1v26"
OFFSET_CORNERS = "tt_27c_1v20,ss_0c_1v14"
COMMON_MODES = [-0.05, 0, 0.05]  # reference common mode against vcm, V
PATHS = ["strobe", "preset", "window"]

# LIMITS
# Design review, cases R5 and R9, and the specification's comparator offset.
COMMON_MODE_LIMIT_PCT = 0.1
PATH_LIMIT_PCT = 0.05
OFFSET_LIMIT_MV = 2.0
WINDOW = 30


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    offset_corners = runs.corners_option(options.offset_corners, OFFSET_CORNERS)
    parts = set(runs.corners_option(options.parts, "r5,r9,r8"))
    if not parts or parts - {"r5", "r9", "r8"}:
        raise runs.Failure(f"--parts takes r5, r9 and r8, not {options.parts!r}")
    if "r5" in parts or "r9" in parts:
        threshold_cases(report, options, corners, parts)
    if "r8" in parts:
        offset_samples(report, options, offset_corners)


def threshold_cases(report, options, corners, parts):
    # NOMINAL TRIM POINT
    table_run = runs.Simulation("review_table", ["code_table"], corners, samples=0)
    runs.simulate([table_run], options.jobs)
    report.commands([table_run])
    table_run.check()
    nominal = {}
    for corner in corners:
        found = table_run.figures("code_table", corner, needed=["trim_code", "code"])
        nominal[corner] = {"trim_code": found["trim_code"], "code": round(found["code"])}
    pairs = {corner: [min(here["code"], 62), min(here["code"], 62) + 1] for corner, here in nominal.items()}
    point_runs = {corner: runs.Simulation(f"review_points_{corner}", ["long_code_point"], [corner], samples=0, at={"code": pair})
                  for corner, pair in pairs.items()}
    runs.simulate(point_runs.values(), options.jobs)
    report.commands(point_runs.values())
    for corner, here in nominal.items():
        simulation = point_runs[corner]
        simulation.check()
        found = {code: simulation.figures("long_code_point", corner, [("code", code)], needed=["ramp_mv", "fc_mhz", "step_mv"])
                 for code in pairs[corner]}
        table = {code: (values["ramp_mv"], values["fc_mhz"]) for code, values in found.items()}
        here.update(fixed=figures.fixed_codes(table, here["trim_code"]), step_mv=found[pairs[corner][0]]["step_mv"],
                    ramp_mv=table[here["code"]][0])

    # THRESHOLD RUNS AND OFFSET SAMPLES
    simulations = []
    for corner in corners:
        code = nominal[corner]["code"]
        simulations += [
            runs.Simulation(f"review_r5_{corner}", ["long_reference_cm"], [corner], at={"code": code, "ref_cm": COMMON_MODES}),
            runs.Simulation(f"review_r9_{corner}", ["long_path_delays"], [corner], at={"code": code}),
        ]
    simulations = [simulation for simulation in simulations if simulation.name.split("_")[1] in parts]
    runs.simulate(simulations, options.jobs)
    report.commands(simulations)
    by_name = {simulation.name: simulation for simulation in simulations}

    # R5
    rows = []
    for corner in corners if "r5" in parts else []:
        simulation, here = by_name[f"review_r5_{corner}"], nominal[corner]
        try:
            simulation.check()
            read = {volts: simulation.figures("long_reference_cm", corner, [("code", here["code"]), ("ref_cm", volts)], needed=["threshold_mv", "latch_flips"])
                    for volts in COMMON_MODES}
            found = {volts: figures["threshold_mv"] for volts, figures in read.items()}
        except runs.Failure as error:
            report.fail(error)
            continue
        here["threshold_mv"] = found[0]
        for volts, threshold in found.items():
            shift = figures.capacitance_shift_pct(found[0], threshold)
            verdict = "met" if abs(shift) < COMMON_MODE_LIMIT_PCT else "missed"
            rows.append([corner, here["code"], f"{1000 * volts:+.0f}", threshold, here["ramp_mv"] * threshold / here["step_mv"],
                         shift, shift / 100 * (here["fixed"] + here["trim_code"]), round(read[volts]["latch_flips"]), verdict])
    report.table("R5: trip threshold against the reference common mode, through the comparator",
                 ["Corner", "Code", "Reference CM (mV)", "Step at the flip (mV)", "Ramp at the flip (mV)", "C shift (%)", "Trim code shift",
                  "Late reads changed", f"Under {COMMON_MODE_LIMIT_PCT}%"], rows)
    report.text("The threshold is the step at which the comparator's decision flips, found by a search of one halving a window "
                "in the replica sequence at the code the search keeps at that corner. The ramp at the flip scales the replica's "
                "ramp at that code by the step, and the aimed-for capacitance goes as one over it. Late reads changed counts the "
                "windows whose decision differed between 10 ns after the strobe and 10 ns before the next rising clock edge.")

    # R9
    rows = []
    for corner in corners if "r9" in parts else []:
        simulation, here = by_name[f"review_r9_{corner}"], nominal[corner]
        try:
            simulation.check()
            needed = ["threshold_mv", "latch_flips", *(f"move_{path}_pct" for path in PATHS), *(f"threshold_{path}_mv" for path in PATHS)]
            found = simulation.figures("long_path_delays", corner, needed=needed)
        except runs.Failure as error:
            report.fail(error)
            continue
        repeat = figures.capacitance_shift_pct(here["threshold_mv"], found["threshold_mv"]) if "threshold_mv" in here else "no R5 run"
        rows.append([corner, "none", found["threshold_mv"], 0.0, repeat, round(found["latch_flips"]), ""])
        for path in PATHS:
            move = found[f"move_{path}_pct"]
            rows.append([corner, path, found[f"threshold_{path}_mv"], move, "", "", "met" if abs(move) < PATH_LIMIT_PCT else "missed"])
    report.table("R9: trip threshold with two extra sg13g2_buf_1 in one path",
                 ["Corner", "Path", "Step at the flip (mV)", "C move (%)", "Against R5 at 0 mV (%)", "Late reads changed (4 searches)",
                  f"Under {PATH_LIMIT_PCT}%"], rows)



def offset_samples(report, options, offset_corners):
    # R8
    simulation = runs.Simulation("review_r8", ["comparator"], offset_corners, samples=options.samples)
    runs.simulate([simulation], options.jobs)
    report.commands([simulation])
    rows, windows = [], []
    try:
        simulation.check()
        for corner in offset_corners:
            offsets = [simulation.figures("comparator", corner, sample=sample, needed=["offset_mv"])["offset_mv"]
                       for sample in range(1, options.samples + 1)]
            found = figures.spread(offsets)
            rows.append([corner, found["count"], found["mean"], found["sigma"], found["least"], found["greatest"],
                         "met" if found["sigma"] <= OFFSET_LIMIT_MV else "missed"])
            if len(offsets) >= 2 * WINDOW:
                spread = figures.window_sigmas(offsets, WINDOW)
                windows.append([corner, len(spread["windows"]), spread["least"], spread["greatest"], spread["spread_pct"], spread["expected_spread_pct"]])
            else:
                windows.append([corner, 0, "", "", "", f"fewer than {2 * WINDOW} samples"])
    except (runs.Failure, ValueError) as error:
        report.fail(error)
    report.table("R8: comparator offset over mismatch", ["Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Greatest (mV)",
                                                         f"Sigma at most {OFFSET_LIMIT_MV} mV"], rows)
    report.table(f"R8: sigma of each run of {WINDOW} consecutive samples",
                 ["Corner", "Windows", "Least (mV)", "Greatest (mV)", "Spread (% of mean)", "Expected spread (%)"], windows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--offset-corners", default="")
    parser.add_argument("--parts", default="", help="r5, r9 and r8, with commas (all three by default)")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "review-cases")


if __name__ == "__main__":
    main()
