"""Replica offset after chopping at 45% and 55% clock duty, over mismatch at typical.

The chopper swaps at the clock's falling edge, so a duty off 50% leaves part of the replica's
offset in the ramp. The bench replica_offset runs here with the clock's duty moved, over the
same fixed-seed samples as its row, whose limit is 1 mV sigma at 50%.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verify import figures, runs

CORNERS = "tt_27c_1v20"
DUTIES = (0.45, 0.5, 0.55)
LIMIT_MV = 1.0   # the row replica_offset, sigma


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    simulation = runs.Simulation("duty", ["replica_offset"], corners, samples=options.samples, at={"duty": list(DUTIES)})
    runs.simulate([simulation], options.jobs)
    report.commands([simulation])
    simulation.check()
    rows = []
    for corner in corners:
        for duty in DUTIES:
            values = []
            try:
                for sample in range(1, options.samples + 1):
                    found = simulation.figures("replica_offset", corner, changes=(("duty", duty),), sample=sample, needed=["offset_mv"])
                    values.append(found["offset_mv"])
            except runs.Failure as error:
                report.fail(error)
                continue
            found = figures.spread(values)
            rows.append([corner, f"{100 * duty:g}%", found["count"], found["mean"], found["sigma"], found["least"], found["greatest"],
                         "met" if found["sigma"] <= LIMIT_MV else "missed"])
    report.table(f"Replica offset after chopping against the clock's duty (at most {LIMIT_MV:g} mV sigma)",
                 ["Corner", "Duty", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Greatest (mV)", "Against 1 mV sigma"], rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "duty")


if __name__ == "__main__":
    main()
