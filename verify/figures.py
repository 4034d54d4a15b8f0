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


def search_code(code, lowest=0, highest=63):
    """The code that the search keeps for a continuous trim code: the largest code whose replica
    ramp still passes the reference, floor(x), inside the bank."""
    return min(max(math.floor(code), lowest), highest)


def threshold_code(table, code, threshold_mv, step_mv):
    """Continuous trim code that a trip threshold found at a fixed code maps to.

    table is the nominal code table {code: (ramp_mv, fc_mhz)}. The decision at code flips at a
    step of threshold_mv, so with the step of step_mv the search aims for the ramp that the
    nominal replica gives at code times threshold_mv / step_mv, and the trim code is where the
    table's ramp reaches that.
    """
    if not (threshold_mv > 0 and step_mv > 0):
        raise ValueError("a threshold or the step is not a positive number")
    known = sorted(table)
    ramps = [table[number][0] for number in known]
    aimed = codes.value_at(known, ramps, code) * threshold_mv / step_mv
    return codes.crossing(known, ramps, aimed)


def tail_budget(table, code, step_mv, nominal_mv, thresholds_mv, corners_mhz):
    """Trimmed corner at 3 sigma of the aimed-for capacitance, from trip thresholds over mismatch.

    table is the nominal code table {code: (ramp_mv, fc_mhz)}, code the fixed code of the
    threshold runs, step_mv the nominal step, nominal_mv the nominal run's threshold,
    thresholds_mv the samples' and corners_mhz the filter's corner at code over mismatch. Each
    threshold maps through the table onto a continuous trim code x, and the aimed-for
    capacitance F + x, with F the fixed capacitance from the table around the nominal x. Its
    relative spread and the filter's own add in quadrature. The 3 sigma points lie about the
    samples' mean, and the search keeps floor(x) of each.
    """
    known = sorted(table)
    lowest, highest = known[0], known[-1]
    corners = [table[number][1] for number in known]
    nominal = threshold_code(table, code, nominal_mv, step_mv)
    fixed = fixed_codes(table, nominal)
    aim = fixed + nominal
    if not aim > 0:
        raise ValueError("the nominal trim point and the fixed capacitance give no positive capacitance")
    trims = [threshold_code(table, code, value, step_mv) for value in _numbers(thresholds_mv)]
    shift = spread([(fixed + trim) / aim - 1 for trim in trims])
    threshold = spread(thresholds_mv)
    filter_ = spread(corners_mhz)
    filter_sigma = filter_["sigma"] / filter_["mean"]
    combined = math.hypot(shift["sigma"], filter_sigma)

    def corner(number):
        return codes.value_at(known, corners, number)

    taken = [search_code(trim, lowest, highest) for trim in trims]
    trimmed = spread([corner(number) for number in taken])
    figures = {
        "nominal_code": nominal,
        "nominal_taken": search_code(nominal, lowest, highest),
        "nominal_fc_mhz": corner(search_code(nominal, lowest, highest)),
        "fixed_codes": fixed,
        "threshold_mean_mv": threshold["mean"],
        "threshold_sigma_mv": threshold["sigma"],
        "trim_mean": statistics.fmean(trims),
        "trim_sigma": statistics.stdev(trims),
        "shift_mean_pct": 100 * shift["mean"],
        "shift_sigma_pct": 100 * shift["sigma"],
        "filter_sigma_pct": 100 * filter_sigma,
        "combined_sigma_pct": 100 * combined,
        "codes_least": min(taken),
        "codes_greatest": max(taken),
        "trimmed_mean_mhz": trimmed["mean"],
        "trimmed_sigma_mhz": trimmed["sigma"],
        "trimmed_least_mhz": trimmed["least"],
        "trimmed_greatest_mhz": trimmed["greatest"],
        "samples": [(value, trim, number, corner(number)) for value, trim, number in zip(thresholds_mv, trims, taken)],
    }
    for sign, name in ((1, "plus"), (-1, "minus")):
        point = aim * (1 + shift["mean"] + sign * 3 * combined) - fixed
        figures[f"{name}_code"] = point
        figures[f"{name}_taken"] = search_code(point, lowest, highest)
        figures[f"{name}_fc_mhz"] = corner(search_code(point, lowest, highest))
    return figures
