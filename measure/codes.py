import math
import re

LINE = re.compile(r"^(ramp_mv|fc_mhz)_(\d+)\s*=\s*(\S+)\s*$")


def read_table(text):
    """{code: (ramp_mv, fc_mhz)} from the lines ramp_mv_N and fc_mhz_N of a log.

    ValueError if a code lacks either figure, a figure is not a positive finite number, a code is
    given twice with different values, or fewer than two codes are found.
    """
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, code, value = match[1], int(match[2]), match[3]
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name}_{code} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name}_{code} = {number} is not a positive finite number")
        known = figures.setdefault(code, {})
        if name in known and known[name] != number:
            raise ValueError(f"{name}_{code} is given twice, as {known[name]} and {number}")
        known[name] = number
    table = {}
    for code, known in figures.items():
        if set(known) != {"ramp_mv", "fc_mhz"}:
            raise ValueError(f"code {code} has only {', '.join(sorted(known))}")
        table[code] = (known["ramp_mv"], known["fc_mhz"])
    if len(table) < 2:
        raise ValueError(f"the table holds {len(table)} code(s), at least two are needed")
    return table


def _inverse_line(codes, values, code):
    """Index pair whose 1/value line serves a continuous code: the bracketing pair, or the end pair."""
    order = sorted(range(len(codes)), key=lambda index: codes[index])
    for low, high in zip(order, order[1:]):
        if codes[low] <= code <= codes[high]:
            return low, high
    return (order[0], order[1]) if code < codes[order[0]] else (order[-2], order[-1])


def value_at(codes, values, code):
    """Value at a continuous code. Both the ramp and the corner go as 1/(F + code), so 1/value is
    interpolated linearly between neighbouring codes, and extrapolated from the end pair outside."""
    low, high = _inverse_line(codes, values, code)
    slope = (1 / values[high] - 1 / values[low]) / (codes[high] - codes[low])
    return 1 / (1 / values[low] + slope * (code - codes[low]))


def crossing(codes, values, target):
    """Continuous code at which the value reaches target, from 1/value linear in the code.

    ValueError if the values do not fall with the code.
    """
    order = sorted(range(len(codes)), key=lambda index: codes[index])
    inverse = [1 / values[index] for index in order]
    if any(later <= earlier for earlier, later in zip(inverse, inverse[1:])):
        raise ValueError("the values do not fall monotonically with the code")
    goal = 1 / target
    pairs = list(zip(order, order[1:]))
    low, high = next(((a, b) for a, b in pairs if 1 / values[a] <= goal <= 1 / values[b]),
                     pairs[0] if goal < inverse[0] else pairs[-1])
    fraction = (goal - 1 / values[low]) / (1 / values[high] - 1 / values[low])
    return codes[low] + fraction * (codes[high] - codes[low])
