import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw, response

run = Path(os.environ.get("SIGNOFF_DIR", "."))
records = [response.differential(raw.read(run / f"ac_{role}.raw")) for role in ("code", "next", "empty", "full")]
for name, number in response.code_figures(*records).items():
    print(f"{name} = {number:.5f}")
