#!/usr/bin/env python3
"""Two-tone spectrum of the Verilog-A model at typical and IM3 against the tone level, with the
transistors' im3 bench beside it, from the files that make model-runs leaves."""
import csv
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def table(path, names):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in names):
        sys.exit(f"{path} lacks one of {', '.join(names)}")
    return rows


if len(sys.argv) != 4:
    sys.exit("usage: two_tone.py build/verify/model/spectrum.csv build/verify/model/levels.csv OUTPUT.png")
spectrum = table(sys.argv[1], ["frequency_mhz", "power_dbc"])
levels = table(sys.argv[2], ["tone_v", "model_im3_dbc", "transistor_im3_dbc"])

figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
left.plot([float(row["frequency_mhz"]) for row in spectrum], [float(row["power_dbc"]) for row in spectrum], lw=0.8)
left.set_xlim(0, 8)
left.set_ylim(-140, 5)
left.set_xlabel("frequency (MHz)")
left.set_ylabel("power (dBc)")
left.set_title("model, 100 mVpp a tone, 40 us record", fontsize=8)
left.grid(True, alpha=0.3)

mvpp = [2000 * float(row["tone_v"]) for row in levels]
right.semilogx(mvpp, [float(row["model_im3_dbc"]) for row in levels], "-o", ms=3, label="model")
measured = [(v, float(row["transistor_im3_dbc"])) for v, row in zip(mvpp, levels) if row["transistor_im3_dbc"]]
if measured:
    right.semilogx(*zip(*measured), "s", ms=5, mfc="none", color="black", label="transistors, im3 bench")
right.axhline(-35, color="tab:red", lw=0.8, ls="--", label="-35 dBc")
right.set_xticks([50, 100, 200, 400, 800], ["50", "100", "200", "400", "800"])
right.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
right.set_xlabel("each tone (mVpp differential)")
right.set_ylabel("IM3 (dBc)")
right.set_title("2.0 and 2.2 MHz, typical", fontsize=8)
right.grid(True, which="both", alpha=0.3)
right.legend(fontsize=7)
figure.tight_layout()
figure.savefig(sys.argv[3])
