import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verify import figures, runs

CORNERS = "tt_27c_1v20,ss_0c_1v14,ss_85c_1v14,ff_0c_1v26,ff_85c_1v26"
LOW, HIGH = 9.4, 10.6  # the specification's trimmed corner, MHz
NEEDED = ["code", "fc_mhz", "fc_untrimmed_mhz"]


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    simulation = runs.Simulation("mismatch", ["calibrate"], corners, samples=options.samples)
    runs.simulate([simulation], options.jobs)
    report.commands([simulation])
    simulation.check()

    summary = []
    for corner in corners:
        rows, trimmed = [], []
        try:
            nominal = simulation.figures("calibrate", corner, needed=NEEDED)
            rows.append(["nominal", round(nominal["code"]), nominal["fc_mhz"], nominal["fc_untrimmed_mhz"]])
            for sample in range(1, options.samples + 1):
                found = simulation.figures("calibrate", corner, sample=sample, needed=NEEDED)
                rows.append([sample, round(found["code"]), found["fc_mhz"], found["fc_untrimmed_mhz"]])
                trimmed.append(found["fc_mhz"])
        except runs.Failure as error:
            report.fail(error)
        report.table(f"Calibration over mismatch at {corner}", ["Sample", "Code", "fc trimmed (MHz)", "fc untrimmed (MHz)"], rows)
        if len(trimmed) == options.samples:
            found = figures.spread(trimmed, LOW, HIGH)
            codes = [row[1] for row in rows[1:]]
            summary.append([corner, found["count"], found["mean"], found["sigma"], found["least"], found["greatest"],
                            f"{min(codes)} to {max(codes)}", found["outside"]])
    report.table(f"Trimmed corner over mismatch, against {LOW} to {HIGH} MHz",
                 ["Corner", "Samples", "Mean (MHz)", "Sigma (MHz)", "Least (MHz)", "Greatest (MHz)", "Codes", "Outside"], summary)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--samples", type=int, default=24)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "mismatch")


if __name__ == "__main__":
    main()
