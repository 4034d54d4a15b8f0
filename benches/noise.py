import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ["SIGNOFF_DIR"])


def flat(path, title=True):
    """The deck's text, less its title line, with the project's own .include files read in."""
    lines = []
    for line in path.read_text().splitlines()[int(title):]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            lines += flat((path.parent / match[1]).resolve(), title=False)
        else:
            lines.append(line.replace("$ROOT/build/rtl/cal_sar.vvp", "cal_sar.vvp"))
    return lines


def simulate(name, deck, **params):
    text = [f"* {name}", Path(os.environ["SIGNOFF_HEADER"]).read_text(), f".include {os.environ['SIGNOFF_NETLIST']}"]
    text += flat(ROOT / "benches" / deck)
    text += [f".param {key}={value}" for key, value in params.items()] + [".end"]
    (RUN / f"{name}.sp").write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", done.stdout + done.stderr):
        sys.exit(f"{name}: ngspice failed, see {RUN / (name + '.log')}")
    return done.stdout


# CALIBRATION
# The code comes from a whole-circuit calibration at this corner and sample.
link = RUN / "cal_sar.vvp"
if not link.exists():
    link.symlink_to(ROOT / "build/rtl/cal_sar.vvp")
found = re.search(r"(?m)^code = (\S+)", simulate("calibration", "calibrate.sp"))
if not found:
    sys.exit("calibration printed no code")
code = int(round(float(found[1])))
print(f"noise_code = {code}")

# NOISE AT THAT CODE
found = re.search(r"(?m)^in_uvrms = (\S+)", simulate("noise", "noise.sp", code=code))
if not found:
    sys.exit("the noise run printed no in_uvrms")
print(f"in_uvrms = {float(found[1]):.3f}")
