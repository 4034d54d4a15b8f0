import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import codes
from verify import runs

CORNERS = "tt_27c_1v20,ss_0c_1v14,ss_85c_1v14,ff_0c_1v26,ff_85c_1v26"
TRIM = ["trim_code", "fc_trim_mhz", "step_pct", "span_ratio"]


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    simulation = runs.Simulation("sweep", ["code_table"], corners, samples=0, at={"code_step": options.code_step})
    runs.simulate([simulation], options.jobs)
    report.commands([simulation])
    simulation.check()

    trims, tables = {}, {}
    for corner in corners:
        try:
            trims[corner] = simulation.figures("code_table", corner, needed=TRIM)
            tables[corner] = codes.read_table(simulation.log_text("code_table", corner))
        except (runs.Failure, ValueError) as error:
            report.fail(f"code_table at {corner}: {error}")
    report.table("Trim point from the code table", ["Corner", "Trim code", "fc at trim (MHz)", "Step at trim code (%)", "Span (code 0 over 63)"],
                 [[corner, *(trims[corner][name] for name in TRIM)] for corner in corners if corner in trims])

    every = sorted({code for table in tables.values() for code in table})
    gaps = [(corner, code) for corner, table in tables.items() for code in every if code not in table]
    if gaps:
        report.fail("codes missing from a table: " + ", ".join(f"{code} at {corner}" for corner, code in gaps))
    report.table("Filter -3 dB corner against the code (MHz, .ac)", ["Code", *tables],
                 [[code, *(table.get(code, (0, "missing"))[1] for table in tables.values())] for code in every])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--code-step", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "sweep")


if __name__ == "__main__":
    main()
