import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw, tones

record = raw.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "im3.raw")
dbc = tones.im3_coherent_dbc(record.vector("time"), record.vector("vout"), 2.0e6, 2.2e6, 3.8e-6, 8.8e-6)
print(f"im3_dbc = {dbc:.2f}")
