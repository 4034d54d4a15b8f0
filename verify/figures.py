import math
import statistics

from measure import codes


def _numbers(values, least=2):
    values = [float(value) for value in values]
    if len(values) < least:
        raise ValueError(f"{len(values)} value(s), at least {least} are needed")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not a finite number")
    return values


def spread(values, low=None, high=None):
    """Mean, sample standard deviation, extremes and the count outside [low, high] of a set of samples."""
    values = _numbers(values)
    figures = {
        "count": len(values),
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "least": min(values),
        "greatest": max(values),
    }
    if low is not None or high is not None:
        figures["outside"] = sum((low is not None and value < low) or (high is not None and value > high) for value in values)
    return figures


def window_sigmas(values, size=30):
    """Standard deviation of each run of size consecutive samples, in sample order, and their spread.

    The expected relative spread of one such estimate is 1 / sqrt(2 (size - 1)) for a normal draw.
    """
    values = _numbers(values, least=2 * size)
    sigmas = [statistics.stdev(values[start:start + size]) for start in range(0, len(values) - size + 1, size)]
    return {
        "windows": sigmas,
        "least": min(sigmas),
        "greatest": max(sigmas),
        "spread_pct": 100 * statistics.stdev(sigmas) / statistics.fmean(sigmas),
        "expected_spread_pct": 100 / math.sqrt(2 * (size - 1)),
    }


def fixed_codes(table, code):
    """The capacitance that does not switch, in bank units, from the 1/ramp line around code.

    The ramp goes as 1 / (F + code), so 1/ramp = (F + code) / k and F = intercept / slope.
    """
    known = sorted(table)
    if len(known) < 2:
        raise ValueError("the table holds fewer than two codes")
    pairs = list(zip(known, known[1:]))
    low, high = next(((a, b) for a, b in pairs if a <= code <= b), pairs[0] if code < known[0] else pairs[-1])
    slope = (1 / table[high][0] - 1 / table[low][0]) / (high - low)
    if slope <= 0:
        raise ValueError(f"the ramp does not fall from code {low} to code {high}")
    return (1 / table[low][0]) / slope - low


def capacitance_shift_pct(reference_threshold, threshold):
    """Shift of the capacitance that the search aims for when its trip threshold moves.

    The ramp goes as 1/C, so the aimed-for capacitance goes as 1 / threshold.
    """
    if not (reference_threshold > 0 and threshold > 0):
        raise ValueError("a threshold is not a positive number")
    return 100 * (reference_threshold / threshold - 1)


def trim_budget(table, nominal_code, fixed, trim_codes, offsets_mv, corners_mhz, reference_mv, replica_nominal=None):
    """Filter corner at 3 sigma of the aimed-for capacitance on both sides of the nominal trim point.

    table is the nominal code table {code: (ramp_mv, fc_mhz)}, nominal_code its continuous trim code
    and fixed its fixed capacitance in bank units. trim_codes are the replica's continuous trim codes
    over mismatch, offsets_mv the comparator's offsets and corners_mhz the filter's corner at one fixed
    code over mismatch. The ramp runs over 2 V_ref (reference_mv is V_ref), so an offset moves the
    aimed-for capacitance by offset / (2 V_ref). The three relative spreads add in quadrature.
    The search keeps the largest code whose replica ramp still passes the reference, floor(x).
    The replica's samples are taken against replica_nominal, the same bench's nominal run, where
    there is one.
    """
    if not nominal_code + fixed > 0:
        raise ValueError("the nominal trim point and the fixed capacitance give no positive capacitance")
    aim = nominal_code + fixed
    centre = nominal_code if replica_nominal is None else replica_nominal
    replica = spread([(code - centre) / aim for code in trim_codes])
    comparator = spread([offset / (2 * reference_mv) for offset in offsets_mv])
    filter_ = spread(corners_mhz)
    parts = {"replica": replica["sigma"], "comparator": comparator["sigma"], "filter": filter_["sigma"] / filter_["mean"]}
    combined = math.sqrt(sum(part ** 2 for part in parts.values()))
    lowest, highest = min(table), max(table)
    corners = [table[code][1] for code in sorted(table)]

    def taken(code):
        return min(max(math.floor(code), lowest), highest)

    def corner(code):
        return codes.value_at(sorted(table), corners, code)

    figures = {
        "replica_sigma_pct": 100 * parts["replica"],
        "replica_mean_pct": 100 * replica["mean"],
        "comparator_sigma_pct": 100 * parts["comparator"],
        "comparator_mean_pct": 100 * comparator["mean"],
        "filter_sigma_pct": 100 * parts["filter"],
        "combined_sigma_pct": 100 * combined,
        "nominal_code": nominal_code,
        "nominal_taken": taken(nominal_code),
        "nominal_fc_mhz": corner(taken(nominal_code)),
    }
    for sign, name in ((1, "plus"), (-1, "minus")):
        code = aim * (1 + sign * 3 * combined) - fixed
        figures[f"{name}_code"] = code
        figures[f"{name}_taken"] = taken(code)
        figures[f"{name}_fc_mhz"] = corner(taken(code))
    return figures
