import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ["SIGNOFF_DIR"])
SEQUENCER = ROOT / "spice" / "sequencer.spice"

# EXTRA DELAY PER PATH
# Two sg13g2_buf_1 go in series on the named node, ahead of the cells listed, which then
# take the late copy. The product file is never touched; each variant is a copy in the run folder.
PATHS = {
    "strobe": ("strobe13", ["xbstb"]),
    "preset": ("preseta", ["xbpre", "xipre"]),
    "window": ("windowa", ["xdw1"]),
}


def delayed_sequencer(path):
    node, cells = PATHS[path]
    lines = SEQUENCER.read_text().splitlines()
    late = f"{node}_late"
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in cells:
            inputs = [position for position, word in enumerate(words[1:-3], 1) if word == node]
            if len(inputs) != 1:
                sys.exit(f"{words[0]} in {SEQUENCER.name} does not take {node} exactly once")
            words[inputs[0]] = late
            lines[index] = " ".join(words)
            changed += 1
    if changed != len(cells):
        sys.exit(f"{SEQUENCER.name} lacks one of {', '.join(cells)}")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        sys.exit(f"{SEQUENCER.name} does not hold exactly one subcircuit")
    extra = [f"xlate1 {node}_mid {node} vdd vss sg13g2_buf_1", f"xlate2 {late} {node}_mid vdd vss sg13g2_buf_1"]
    lines[ends[0]:ends[0]] = extra
    copy = RUN / f"sequencer_{path}.spice"
    copy.write_text(f"* Copy of the sequencer with two extra sg13g2_buf_1 on {node}, for the path-delay run\n" + "\n".join(lines) + "\n")
    return copy


def flat(path, sequencer, title=True):
    """The deck's text, less its title line, with the project's own .include files read in."""
    lines = []
    for line in path.read_text().splitlines()[int(title):]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
        elif Path(match[1]).name == SEQUENCER.name:
            lines += flat(sequencer, sequencer, title=False)
        else:
            lines += flat((path.parent / match[1]).resolve(), sequencer, title=False)
    return lines


def threshold(name, sequencer):
    """The step at which the second decision flips, from the reference common-mode bench."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text = [f"* {name}", header, f".include {os.environ['SIGNOFF_NETLIST']}"]
    text += flat(ROOT / "benches" / "long_reference_cm.sp", sequencer)
    # The deck's own defaults come after the header, so the corner's parameters are given again.
    text += [line for line in header.splitlines() if line.lower().startswith(".param")] + [".end"]
    (RUN / f"{name}.sp").write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|^error:|Timestep too small", log):
        sys.exit(f"{name}: ngspice failed, see {RUN / (name + '.log')}")
    found = re.findall(r"(?m)^threshold_mv = (\S+)\s*$", log)
    flips = re.findall(r"(?m)^latch_flips = (\S+)\s*$", log)
    if len(found) != 1 or len(flips) != 1:
        sys.exit(f"{name}: the run printed no threshold_mv or latch_flips, see {RUN / (name + '.log')}")
    return float(found[0]), round(float(flips[0]))


baseline, flips = threshold("baseline", SEQUENCER)
print(f"threshold_mv = {baseline:.6f}")
for path in PATHS:
    moved, more = threshold(f"late_{path}", delayed_sequencer(path))
    flips += more
    print(f"threshold_{path}_mv = {moved:.6f}")
    # The aimed-for capacitance goes as 1 / threshold.
    print(f"move_{path}_pct = {100 * (baseline / moved - 1):.5f}")
print(f"latch_flips = {flips}")
