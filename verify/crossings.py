import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from verify import runs

CORNERS = "ss_0c_1v26,ff_85c_1v14,ss_85c_1v14_bcs,ff_0c_1v26_wcs"
BENCHES = "comparator,bank,cm_loop,dc_gain,startup,code_table,calibrate"


def own_rows():
    """{row: (its label in table.md, the corners that its configuration names, or 'every')} over
    the long runs' configuration and its includes."""
    found, todo = {}, [runs.ROOT / runs.CONFIG]
    while todo:
        table = tomllib.loads(todo.pop().read_text())
        todo += [runs.ROOT / table["include"]] if "include" in table else []
        found |= {row["name"]: (row.get("about", row["name"]), ", ".join(row.get("corners", ["every"]))) for row in table.get("spec", [])}
    return found


def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    benches = runs.corners_option(options.benches, BENCHES)

    # Each corner is its own command, so that every row that signoff judges belongs to one corner.
    simulations = [runs.Simulation(f"crossings_{corner}", benches, [corner], samples=0) for corner in corners]
    runs.simulate(simulations, options.jobs)

    # The start-up bench's ramps once more at the code that each crossing calibrates to, where
    # the search takes its last ramps. Its own code lies next to the trim point at typical only.
    trimmed = []
    if "startup" in benches and "calibrate" in benches:
        for corner, simulation in zip(corners, simulations):
            try:
                simulation.check()
                code = round(simulation.figures("calibrate", corner, needed=["code"])["code"])
            except runs.Failure as error:
                report.fail(error)
                continue
            trimmed.append((corner, runs.Simulation(f"crossings_{corner}_trim_code", ["startup"], [corner], samples=0, at={"code": code})))
        runs.simulate([simulation for _, simulation in trimmed], options.jobs)
    report.commands(simulations + [simulation for _, simulation in trimmed])

    every, judged, misses, rows = [], [], [], own_rows()
    labels = {label: name for name, (label, _) in rows.items()}
    passes = [(corner, simulation, benches, "") for corner, simulation in zip(corners, simulations)]
    passes += [(corner, simulation, ["startup"], f" at code {simulation.at['code']}") for corner, simulation in trimmed]
    for corner, simulation, names, where in passes:
        try:
            simulation.check()
            statuses = simulation.statuses()
        except runs.Failure as error:
            report.fail(error)
            continue
        for bench in names:
            found = simulation.figures(bench, corner)
            if not found:
                report.fail(f"{bench} at {corner}{where} left no value in {runs.shown(simulation.out / 'spec' / 'values.csv')}; "
                            f"see {runs.shown(simulation.log)}")
            every += [[corner + where, bench, name, value] for name, value in sorted(found.items())]
        for label, status in statuses.items():
            name = labels.get(label, label)
            value = next((value.value for value in simulation.values() if value.row == name), "none")
            judged.append([corner + where, name, rows.get(name, ("", "unknown"))[1], status, value])
            if not status.startswith(("met", "measured")):
                misses.append(f"{corner}{where}: {name} {status}, {value}")

    report.table("Every figure that a row reads, at the crossings", ["Corner", "Bench", "Figure", "Value"], every)
    report.table("Project rows at the crossings, as signoff sim judged them", ["Corner", "Row", "Row's own corners", "Status", "Value"], judged)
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
