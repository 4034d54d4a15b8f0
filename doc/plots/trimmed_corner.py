#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt_27c_1v20", "ss_0c_1v14", "ss_85c_1v14", "ff_0c_1v26", "ff_85c_1v26"]


def read(values):
    """{corner: [trimmed corner of each sample]} and {corner: untrimmed corner} from a values.csv."""
    trimmed, untrimmed = {corner: [] for corner in CORNERS}, {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split(" sample")[0]
            if corner not in trimmed:
                continue
            if row["row"] == "corner_trimmed" and " sample" in row["where"]:
                trimmed[corner].append(float(row["value"]))
            elif row["row"] == "corner_untrimmed":
                untrimmed[corner] = float(row["value"])
    empty = [corner for corner in CORNERS if not trimmed[corner] or corner not in untrimmed]
    if empty:
        sys.exit(f"{values} lacks the trimmed or untrimmed corner at {', '.join(empty)}")
    return trimmed, untrimmed


if len(sys.argv) != 3:
    sys.exit("usage: trimmed_corner.py SIGNOFF_RUN/spec/values.csv OUTPUT.png")
trimmed, untrimmed = read(sys.argv[1])
figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
for place, corner in enumerate(CORNERS):
    axes.plot([place] * len(trimmed[corner]), trimmed[corner], "o", ms=4, alpha=0.6, color="tab:blue",
              label="after calibration, each sample" if place == 0 else None)
    axes.plot(place, untrimmed[corner], "x", ms=7, color="tab:red", label="reset code, nominal" if place == 0 else None)
axes.axhspan(9.4, 10.6, color="tab:green", alpha=0.12, label="10 MHz +-6%")
axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
axes.set_ylabel("-3 dB corner (MHz)")
axes.grid(True, axis="y", alpha=0.3)
axes.legend(fontsize=7, loc="upper left")
figure.tight_layout()
figure.savefig(sys.argv[2])
