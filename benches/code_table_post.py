import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import codes, deck

run = Path(os.environ.get("SIGNOFF_DIR", "."))
reference = deck.parameters((run / "run.sp").read_text(), ["vref"])["vref"]
table = codes.read_table((run / "run.log").read_text())

# The ramp runs from the preset at -vref to the comparator's threshold at +vref.
for name, number in codes.trim_point(table, 2000 * reference).items():
    print(f"{name} = {number:.4f}")
