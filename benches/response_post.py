import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw, response

run = Path(os.environ.get("SIGNOFF_DIR", "."))
frequency, transfer = response.differential(raw.read(run / "ac.raw"))
print(f"fc_mhz = {response.corner_hz(frequency, transfer) / 1e6:.5f}")
print(f"q_factor = {response.q_factor(frequency, transfer):.5f}")
