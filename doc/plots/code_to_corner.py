#!/usr/bin/env python3
"""Code-to-corner curves of the Verilog-A model at the five corners, from the files that make
model-runs leaves, beside the transistors' every-code sweep of make sweep. Prints the largest
difference between the two at each corner."""
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import codes  # noqa: E402

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt_27c_1v20", "ss_0c_1v14", "ss_85c_1v14", "ff_0c_1v26", "ff_85c_1v26"]


def curves(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    missing = [corner for corner in CORNERS if not rows or corner not in rows[0]]
    if len(rows) != 64 or missing:
        sys.exit(f"{path}: {len(rows)} codes, corners missing: {', '.join(missing) or 'none'}")
    return {corner: [float(row[corner]) for row in rows] for corner in CORNERS}


def calibrated(folder, corner):
    """(code, transistors' corner in MHz) from the bench model's log at a corner."""
    log = Path(folder) / corner / "command.log"
    if not log.is_file():
        sys.exit(f"missing {log}")
    text = log.read_text()
    found = [re.search(rf"(?m)^{name} = (\S+)$", text) for name in ("model_code", "fc_transistors_mhz")]
    if not all(found):
        sys.exit(f"{log} lacks model_code or fc_transistors_mhz")
    return int(float(found[0][1])), float(found[1][1])


def transistors(folder, corner):
    """The transistors' corner at every code from the code-table logs of make sweep."""
    log = Path(folder) / f"{corner}_code_step_1.0" / "run.log"
    if not log.is_file():
        sys.exit(f"missing {log}")
    table = codes.read_table(log.read_text())
    if sorted(table) != list(range(64)):
        sys.exit(f"{log} lacks some of the 64 codes")
    return [table[code][1] for code in range(64)]


if len(sys.argv) != 5:
    sys.exit("usage: code_to_corner.py build/verify/model/codes.csv build/signoff/verify_model/spec/model "
             "build/signoff/verify_sweep/spec/code_table OUTPUT.png")
model = curves(sys.argv[1])
figure, axes = plt.subplots(figsize=(7.2, 3.4), dpi=100)
for corner, colour in zip(CORNERS, ["black", "tab:blue", "tab:purple", "tab:red", "tab:orange"]):
    axes.plot(range(64), model[corner], color=colour, lw=1.2, label=corner)
    measured = transistors(sys.argv[3], corner)
    axes.plot(range(0, 64, 3), measured[::3], ".", ms=4, color=colour)
    errors = [100 * (m / t - 1) for m, t in zip(model[corner], measured)]
    worst = max(range(64), key=lambda code: abs(errors[code]))
    code, fc = calibrated(sys.argv[2], corner)
    print(f"{corner}: model against transistors {min(errors):+.2f} to {max(errors):+.2f}% over the codes "
          f"(largest at code {worst}); calibrated code {code}, transistors {fc:.3f} MHz")
axes.axhspan(9.4, 10.6, color="tab:green", alpha=0.12)
axes.set_xlabel("code")
axes.set_ylabel("-3 dB corner (MHz)")
axes.set_yscale("log")
axes.set_yticks([4, 5, 7, 10, 14, 20, 28], ["4", "5", "7", "10", "14", "20", "28"])
axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
axes.set_xlim(0, 63)
axes.grid(True, alpha=0.3)
axes.legend(fontsize=7, title="lines: model\ndots: transistors,\nevery third code", title_fontsize=7,
            loc="upper left", bbox_to_anchor=(1.01, 1))
figure.tight_layout()
figure.savefig(sys.argv[4])
