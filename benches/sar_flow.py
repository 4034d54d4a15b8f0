import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2") / "cal_sar" / "base"
CORNERS = ("slow", "fast")

# OpenSTA reports this order of slack where no constrained path ends.
UNCONSTRAINED = 1e29


class ReportError(Exception):
    pass


# REPORT READING

def metrics(path):
    """The figures of one JSON metrics file of the flow."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(found, dict):
        raise ReportError(f"{path} holds no table of figures")
    return found


def number(found, key, source):
    if key not in found:
        raise ReportError(f"{source} has no {key}")
    value = found[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value!r}, not a finite number")
    return float(value)


def worst_slack(found, check, source):
    """The least slack of check (setup or hold) over the report's total and every corner it lists."""
    key = f"finish__timing__{check}__ws"
    names = [key] + [name for name in found if name.startswith(key + "__corner:")]
    values = [number(found, name, source) for name in names]
    worst = min(values)
    if max(abs(value) for value in values) >= UNCONSTRAINED:
        raise ReportError(f"{source}: {check} slack {worst:g} means that no constrained path was timed")
    return worst


def corners_timed(path):
    """The corners whose Liberty the final report step read."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return set(re.findall(r"(?m)^read_liberty\s+-corner\s+(\S+)\s", path.read_text(errors="replace")))


def route_errors(found, source):
    value = number(found, "detailedroute__route__drc_errors", source)
    if value < 0 or value != int(value):
        raise ReportError(f"{source}: detailedroute__route__drc_errors is {value:g}, not a count")
    return int(value)


def drc_markers(path):
    """The number of violations in the router's DRC report. Every line must be one of a marker's three."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    count = 0
    for row, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not (text.startswith("srcs:") or re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", text)):
            raise ReportError(f"{path}, line {row}: {text[:60]!r} is no part of a violation")
        elif not count:
            raise ReportError(f"{path}, line {row}: a violation's detail comes before any violation type")
    return count


def figures(work):
    """Setup and hold worst slack over both corners and the routing violations of one flow run."""
    work = Path(work)
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN

    timed = corners_timed(logs / "6_report.log")
    missing = [corner for corner in CORNERS if corner not in timed]
    if missing:
        raise ReportError(f"the final report did not time the corner {', '.join(missing)}")

    final = metrics(logs / "6_report.json")
    route = metrics(logs / "5_2_route.json")
    return {
        "setup_slack_ns": worst_slack(final, "setup", "6_report.json"),
        "hold_slack_ns": worst_slack(final, "hold", "6_report.json"),
        "violations": max(route_errors(route, "5_2_route.json"), drc_markers(reports / "5_route_drc.rpt")),
    }


# FLOW RUN

def run_flow(work):
    # A flow folder left from an earlier run would let make skip every step.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    with log.open("w") as out:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        raise ReportError(f"the flow stopped with exit code {done.returncode}, see {log}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    try:
        # The logic has no transistors; the cells' netlist that signoff hands over is read so
        # that the run belongs to this configuration.
        Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_flow(work)
        found = figures(work)
    except (ReportError, KeyError, OSError) as error:
        sys.exit(f"sar_flow: {error}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")


if __name__ == "__main__":
    main()
