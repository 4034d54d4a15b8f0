import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def value(text):
    """A SPICE number with its scale suffix (4.5u, 1meg, 3e-9). ValueError for anything else."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def parameters(text, names):
    """{name: value} of the numeric .param assignments named, from a deck's text.

    ValueError if a name is missing, assigned twice, or not a plain number.
    """
    found = {}
    for line in text.splitlines():
        if not re.match(r"\s*\.param\s", line, re.I):
            continue
        for name, assigned in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name in names:
                if name in found:
                    raise ValueError(f".param {name} is assigned twice")
                found[name] = value(assigned)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the deck has no .param {', '.join(missing)}")
    return found


def flat(path, title=True):
    """A bench deck's lines, less its title line, with the project's own .include files read in,
    and the search logic's image named as the run folder's link to it."""
    lines = []
    path = Path(path)
    for line in path.read_text().splitlines()[int(title):]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            lines += flat((path.parent / match[1]).resolve(), title=False)
        else:
            lines.append(line.replace("$ROOT/build/rtl/cal_sar.vvp", "cal_sar.vvp"))
    return lines
