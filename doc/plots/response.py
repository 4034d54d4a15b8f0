#!/usr/bin/env python3
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "plots"
CORNERS = ["tt_27c_1v20", "ss_0c_1v14", "ss_85c_1v14", "ff_0c_1v26", "ff_85c_1v26"]
RESET_CODE = 32


def calibrated_codes(values):
    """{corner: code} from a sign-off run's values.csv, where the slow-end headroom is the code itself."""
    codes = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "trim_headroom_slow" and row["where"] in CORNERS:
                codes[row["where"]] = int(round(float(row["value"])))
    missing = [corner for corner in CORNERS if corner not in codes]
    if missing:
        sys.exit(f"{values} has no calibrated code at {', '.join(missing)}")
    return codes


def response(corner, code):
    """(frequency, gain in dB) of the filter with the extracted core, from one signoff sim run."""
    out = WORK / f"{corner}_code_{code}"
    done = subprocess.run(["signoff", "sim", str(WORK / "plots.toml"), "response", "--corner", corner,
                           "--at", f"code={code}", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    found = sorted(out.glob("spec/response/*/response.txt"))
    if done.returncode or len(found) != 1:
        sys.exit(f"response run at {corner}, code {code} failed:\n{done.stdout}{done.stderr}")
    data = np.loadtxt(found[0])
    if data.ndim != 2 or data.shape[0] < 100:
        sys.exit(f"{found[0]} holds no response")
    return data[:, 0], data[:, 1]


if len(sys.argv) != 3:
    sys.exit("usage: response.py SIGNOFF_RUN/spec/values.csv OUTPUT.png")
codes = calibrated_codes(sys.argv[1])
WORK.mkdir(parents=True, exist_ok=True)
(WORK / "plots.toml").write_text('include = "signoff/essquad.toml"\n\n[[bench]]\nname = "response"\n'
                                 'deck = "doc/plots/response.sp"\n')

figure, (before, after) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
for corner in CORNERS:
    for axes, code in ((before, RESET_CODE), (after, codes[corner])):
        frequency, gain = response(corner, code)
        axes.semilogx(frequency / 1e6, gain, label=f"{corner}, code {code}")
for axes, title in ((before, "reset code"), (after, "after calibration")):
    axes.set_title(title, fontsize=10)
    axes.set_xlim(0.5, 50)
    axes.set_ylim(-30, 3)
    axes.axvline(10, color="grey", lw=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.grid(True, which="both", alpha=0.3)
before.set_ylabel("gain (dB)")
after.legend(fontsize=7)
figure.tight_layout()
figure.savefig(sys.argv[2])
