import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw, step

# STEP WINDOWS
# The untrimmed step rises at 400 ns with the reset code, the trimmed one falls
# at 3.5 us after the code froze and the clock stopped.
UNTRIMMED = (395e-9, 995e-9)
TRIMMED = (3.495e-6, 4.195e-6)

record = raw.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "calibrate.raw")
time, vin, vout = record.vector("time"), record.vector("vin"), record.vector("vout")

print(f"fc_untrimmed_mhz = {step.corner_hz(time, vin, vout, *UNTRIMMED) / 1e6:.4f}")
print(f"fc_mhz = {step.corner_hz(time, vin, vout, *TRIMMED) / 1e6:.4f}")
