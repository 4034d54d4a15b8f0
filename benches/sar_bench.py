import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ["SIGNOFF_DIR"])
FIGURE = r"(?m)^{} = (\d+)$"


def run(name, command, figure, passing=(0,)):
    """Runs one step in the bench's folder and returns the figure that it prints."""
    try:
        done = subprocess.run(command, cwd=RUN, capture_output=True, text=True)
    except OSError as error:
        sys.exit(f"{name}: {error}")
    log = RUN / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    found = re.findall(FIGURE.format(figure), done.stdout) if figure else [""]
    if done.returncode not in passing or len(found) != 1:
        sys.exit(f"{name}: exit {done.returncode}, {len(found)} lines of {figure}; see {log}")

    # Only this bench's own lines may carry figures, so the steps' summaries lose theirs.
    if figure:
        print(re.sub(FIGURE.format(figure) + r"\n?", "", done.stdout), end="")
    return found[0]


# NETLIST
# The logic has no transistors; the cells' netlist that signoff hands over is read so that the
# run belongs to this configuration, and a missing one stops the bench.
try:
    Path(os.environ["SIGNOFF_NETLIST"]).read_text()
except (KeyError, OSError) as error:
    sys.exit(f"no netlist from signoff: {error}")

# COCOTB BENCH
failures = run("cocotb", [sys.executable, str(ROOT / "tests/logic/run_bench.py"), "--rtl",
                          str(ROOT / "rtl/cal_sar.sv"), "--work", str(RUN / "cocotb")], "failures")

# SYNTHESIS
# The stock flow's synthesis step, into the bench's own work folder.
flow_home = os.environ.get("FLOW_HOME")
if not flow_home:
    sys.exit("FLOW_HOME is not set")
config = ROOT / "flow/cal_sar/config.mk"
if not config.is_file():
    sys.exit(f"missing {config}")
run("synthesis", ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={RUN / 'flow'}",
                  "NUM_CORES=1", "synth"], None)
results = RUN / "flow/results/ihp-sg13g2/cal_sar/base"
netlists = [path for path in (results / "1_synth.v", results / "1_2_yosys.v") if path.is_file()]
if not netlists:
    sys.exit(f"synthesis wrote no netlist under {results}")

# GATE-LEVEL RESET TEST
unknown = run("reset", [sys.executable, str(ROOT / "tests/logic/gate_reset.py"), str(netlists[0]),
                        "--work", str(RUN / "reset")], "unknown_outputs", passing=(0, 1))

print(f"failures = {failures}")
print(f"unknown_outputs = {unknown}")
