import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.deck import flat  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])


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
