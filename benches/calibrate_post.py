import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import deck, raw, step

run = Path(os.environ.get("SIGNOFF_DIR", "."))
times = deck.parameters((run / "run.sp").read_text(), ["t_rise", "t_fall", "t_lead", "t_untrimmed", "t_trimmed"])
untrimmed = (times["t_rise"] - times["t_lead"], times["t_rise"] - times["t_lead"] + times["t_untrimmed"])
trimmed = (times["t_fall"] - times["t_lead"], times["t_fall"] - times["t_lead"] + times["t_trimmed"])

record = raw.read(run / "calibrate.raw")
time, vin, vout = record.vector("time"), record.vector("vin"), record.vector("vout")
print(f"fc_untrimmed_mhz = {step.corner_hz(time, vin, vout, *untrimmed) / 1e6:.4f}")
print(f"fc_mhz = {step.corner_hz(time, vin, vout, *trimmed) / 1e6:.4f}")
