import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verify import runs

CORNERS = "ss_0c_1v26,ff_85c_1v14,ss_85c_1v14_bcs,ff_0c_1v26_wcs"
BENCHES = "comparator,bank,cm_loop,dc_gain,startup,code_table,calibrate"


def own_corners():
    """{row: the corners that its configuration names, or 'every'} over signoff/essquad.toml and its includes."""
    found, todo = {}, [runs.ROOT / "signoff" / "essquad.toml"]
    while todo:
        table = tomllib.loads(todo.pop().read_text())
        todo += [runs.ROOT / table["include"]] if "include" in table else []
        found |= {row["name"]: ", ".join(row.get("corners", ["every"])) for row in table.get("spec", [])}
    return found


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    benches = runs.corners_option(options.benches, BENCHES)

    # Each corner is its own command, so that every row that signoff judges belongs to one corner.
    simulations = [runs.Simulation(f"crossings_{corner}", benches, [corner], samples=0) for corner in corners]
    runs.simulate(simulations, options.jobs)
    report.commands(simulations)

    every, judged, misses, corners_of = [], [], [], own_corners()
    for corner, simulation in zip(corners, simulations):
        try:
            simulation.check()
        except runs.Failure as error:
            report.fail(error)
        for bench in benches:
            try:
                found = simulation.figures(bench, corner)
            except runs.Failure as error:
                report.fail(error)
                continue
            if not found:
                report.fail(f"{bench} at {corner} printed no figure")
            every += [[corner, bench, name, value if math.isfinite(value) else "none"] for name, value in found.items()]
        for name, status, detail in runs.judged_rows(simulation.output):
            judged.append([corner, name, corners_of.get(name, "unknown"), status, detail])
            if not status.startswith(("met", "measured")):
                misses.append(f"{corner}: {name} {status}, {detail}")

    report.table("Every figure at the crossings", ["Corner", "Bench", "Figure", "Value"], every)
    report.table("Project rows at the crossings, as signoff sim judged them", ["Corner", "Row", "Row's own corners", "Status", "Figure and limit"], judged)
    report.text("Rows missed at the crossings:\n\n" + ("\n".join(f"- {miss}" for miss in misses) or "- none"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--benches", default="")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "crossings")


if __name__ == "__main__":
    main()
