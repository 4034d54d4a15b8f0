import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verify import runs

CORNERS = "tt_27c_1v20,ss_0c_1v14,ss_85c_1v14,ff_0c_1v26,ff_85c_1v26"
TRIM = ["trim_code", "code", "fc_mhz", "step_pct", "span_ratio", "q_factor"]
POINT = ["ramp_mv", "fc_mhz", "q_factor"]


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    codes = sorted(set(range(0, 64, options.code_step)) | {63})
    table_run = runs.Simulation("sweep_table", ["code_table"], corners, samples=0)
    point_run = runs.Simulation("sweep", ["long_code_point"], corners, samples=0, at={"code": codes})
    runs.simulate([table_run, point_run], options.jobs)
    report.commands([table_run, point_run])

    trims = {}
    try:
        table_run.check()
        for corner in corners:
            trims[corner] = table_run.figures("code_table", corner, needed=TRIM)
    except runs.Failure as error:
        report.fail(error)
    report.table("Trim point from the code table", ["Corner", "Trim code", "Code", "fc at the code (MHz)", "Step to the next code (%)",
                                                    "Span (code 0 over 63)", "Q at the code"],
                 [[corner, f"{trims[corner]['trim_code']:.3f}", *(trims[corner][name] for name in TRIM[1:])] for corner in corners if corner in trims])

    tables = {}
    try:
        point_run.check()
        for corner in corners:
            tables[corner] = {code: point_run.figures("long_code_point", corner, [("code", code)], needed=POINT) for code in codes}
    except runs.Failure as error:
        report.fail(error)
    report.table("Filter -3 dB corner against the code (MHz, .ac)", ["Code", *tables],
                 [[code, *(table[code]["fc_mhz"] for table in tables.values())] for code in codes])
    report.table("Replica ramp against the code (mV)", ["Code", *tables],
                 [[code, *(table[code]["ramp_mv"] for table in tables.values())] for code in codes])
    report.table("Q against the code (.ac)", ["Code", *tables],
                 [[code, *(table[code]["q_factor"] for table in tables.values())] for code in codes])

    if tables:
        runs.RESULTS.mkdir(parents=True, exist_ok=True)
        path = runs.RESULTS / "sweep_codes.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "code", *POINT])
            for corner, table in tables.items():
                writer.writerows([corner, code, *(table[code][name] for name in POINT)] for code in codes)
        report.text(f"Every code: {runs.shown(path)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--code-step", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "sweep")


if __name__ == "__main__":
    main()
