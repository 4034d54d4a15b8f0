#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import deck, raw

SPAN = 400e-9

if len(sys.argv) != 3:
    sys.exit("usage: step_response.py CALIBRATE_RUN_FOLDER OUTPUT.png")
folder, output = Path(sys.argv[1]), Path(sys.argv[2])
edges = deck.parameters((folder / "run.sp").read_text(), ["t_rise", "t_fall"])
record = raw.read(folder / "calibrate.raw")
time, vin, vout = record.vector("time"), record.vector("vin"), record.vector("vout")

figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
for edge, label in ((edges["t_rise"], "reset code"), (edges["t_fall"], "after calibration")):
    grid = edge - 10e-9 + np.linspace(0, SPAN, 800)
    before = np.interp(edge - 5e-9, time, vout)
    step = np.interp(edge + 50e-9, time, vin) - np.interp(edge - 5e-9, time, vin)
    axes.plot((grid - edge) * 1e9, (np.interp(grid, time, vout) - before) / step, label=label)
axes.set_xlabel("time after the input edge (ns)")
axes.set_ylabel("output / input step")
axes.grid(True, alpha=0.3)
axes.legend()
figure.tight_layout()
figure.savefig(output)
