import numpy as np

from measure._record import checked, samples_inside

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE = 4           # half width in bins of the window's main lobe
SIDE_BINS = 3           # a line's power is summed over the bins this close to its frequency
SEPARATION = MAIN_LOBE + SIDE_BINS + 1   # bins needed between neighbouring lines and from DC
MIN_POINTS = 4096
MAX_POINTS = 2**22
TONE_SHARE = 0.01       # share of the record's power a tone must hold


def tone_amplitude(time, v, f, start, stop):
    """Peak amplitude of the line at f Hz in the record v over [start, stop] s.

    ValueError if the window is outside the record or the line lies within 8 bins of DC.
    """
    power, norm, _, length = _spectrum(time, v, start, stop, f)
    return float(np.sqrt(_line(power, f * length, f) / norm))


def im3_sides(time, v, f1, f2, start, stop):
    """IM3 in dBc of both products: (2fa - fb against the tone at fa, 2fb - fa against fb), fa < fb the tones."""
    low, high = sorted((float(f1), float(f2)))
    if not high > low > 0:
        raise ValueError(f"tones at {f1:.6g} and {f2:.6g} Hz are not two distinct positive frequencies")
    lower_product, upper_product = 2 * low - high, 2 * high - low
    if lower_product <= 0:
        raise ValueError(f"the product 2f1-f2 of tones at {low:.6g} and {high:.6g} Hz is not above DC")
    power, _, total, length = _spectrum(time, v, start, stop, upper_product)
    apart = (high - low) * length
    if apart < SEPARATION:
        raise ValueError(f"the window is too short to separate the tones: {apart:.2f} bins between them, "
                         f"{SEPARATION} needed; make it {SEPARATION / (high - low):.3g} s or longer")
    if lower_product * length < SEPARATION:
        raise ValueError(f"the product at 2f1-f2 = {lower_product:.6g} Hz lies within {SEPARATION} bins of DC")
    p_low, p_high = (_line(power, f * length, f) for f in (low, high))
    for f, p in ((low, p_low), (high, p_high)):
        if p < TONE_SHARE * total:
            raise ValueError(f"no tone at {f:.6g} Hz: its line holds {p / total:.2%} of the record's power")
    with np.errstate(divide="ignore"):
        return (float(10 * np.log10(_line(power, lower_product * length, lower_product) / p_low)),
                float(10 * np.log10(_line(power, upper_product * length, upper_product) / p_high)))


def im3_dbc(time, v, f1, f2, start, stop):
    """IM3 in dBc, the worse (larger) of the two third-order products; the tones may come in either order.

    ValueError if the window is outside the record, holds fewer than 8 bins between the tones
    (a window of 8/|f2 - f1| s or longer is needed), or lacks one of the tones.
    """
    return max(im3_sides(time, v, f1, f2, start, stop))


# The power of each line is summed over the bins near its exact frequency, so that a
# window holding no whole number of periods still reads right.
def _spectrum(time, v, start, stop, f_top):
    """Power per rfft bin of the windowed record, power of a unit line, total power, window length."""
    t, (y,), start, stop = checked(time, start, stop, v)
    length = stop - start
    if samples_inside(t, start, stop) < 8:
        raise ValueError(f"the record has {samples_inside(t, start, stop)} points in the window, too few for a spectrum")
    points = max(MIN_POINTS, 2 * samples_inside(t, start, stop), int(np.ceil(16 * f_top * length)))
    points = min(points, MAX_POINTS)
    if f_top * length < SEPARATION:
        raise ValueError(f"a line at {f_top:.6g} Hz lies within {SEPARATION} bins of DC in a {length:.6g} s window")
    if f_top * length + SIDE_BINS >= points / 2:
        raise ValueError(f"a line at {f_top:.6g} Hz is too close to the resampled record's Nyquist frequency")
    grid = start + np.arange(points) * (length / points)
    ys = np.interp(grid, t, y)
    ys -= ys.mean()
    phase = 2 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    weight = a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)
    power = np.abs(np.fft.rfft(ys * weight)) ** 2
    norm = points * np.sum(weight**2) / 4
    return power, norm, float(np.sum(power[1:])), length


def _line(power, position, f):
    """Power summed over the bins within SIDE_BINS of the line at bin position (a float)."""
    first, last = int(np.ceil(position - SIDE_BINS)), int(np.floor(position + SIDE_BINS))
    if first < 1 or last >= power.size:
        raise ValueError(f"the line at {f:.6g} Hz falls outside the spectrum")
    return float(np.sum(power[first:last + 1]))


def im3_coherent_dbc(time, v, f1, f2, start, stop):
    """IM3 in dBc, the worse of the two products, from a window holding a whole number of periods
    of both tones and both products, read with a rectangular window one bin per line.

    This reads a 5 us record of tones at 2.0 and 2.2 MHz, where the Blackman-Harris reading needs
    40 us. ValueError if any line is off its bin by more than 1e-3 bin, or the lines share a bin.
    """
    low, high = sorted((float(f1), float(f2)))
    if not high > low > 0 or 2 * low - high <= 0:
        raise ValueError(f"tones at {f1:.6g} and {f2:.6g} Hz give no product above DC")
    t, (y,), start, stop = checked(time, start, stop, v)
    length = stop - start
    lines = (low, high, 2 * low - high, 2 * high - low)
    positions = [f * length for f in lines]
    bins = [int(round(position)) for position in positions]
    if any(abs(position - bin) > 1e-3 for position, bin in zip(positions, bins)):
        raise ValueError(f"a {length:.6g} s window holds no whole number of periods of "
                         + ", ".join(f"{f:.6g}" for f in lines) + " Hz")
    if len(set(bins)) < 4 or min(bins) < 1:
        raise ValueError("the tones and products share a bin or sit at DC")
    points = max(MIN_POINTS, 2 * samples_inside(t, start, stop), 16 * max(bins))
    grid = start + np.arange(points) * (length / points)
    power = np.abs(np.fft.rfft(np.interp(grid, t, y))) ** 2
    p_low, p_high, p_lower, p_upper = (power[bin] for bin in bins)
    total = float(np.sum(power[1:]))
    for f, p in ((low, p_low), (high, p_high)):
        if p < TONE_SHARE * total:
            raise ValueError(f"no tone at {f:.6g} Hz: its line holds {p / total:.2%} of the record's power")
    with np.errstate(divide="ignore"):
        return float(max(10 * np.log10(p_lower / p_low), 10 * np.log10(p_upper / p_high)))
