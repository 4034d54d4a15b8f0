import numpy as np

from measure._record import checked, samples_inside

POINTS = 2**15          # uniform grid across the window
PAD = 8                 # zero padding: FFT bins this many times finer than the window's own resolution
STEP_SHARE = 0.05       # a step moves the input by at least this share of its range over the whole record
AT_REST = 0.01          # slope, against the peak slope, under which a waveform counts as at rest
TAIL = 0.05             # last share of the window where input and output must be at rest
BAND_FLOOR = 0.05       # input spectrum, against its DC value, under which the ratio is not trusted
HALF_POWER = 1 / np.sqrt(2)


def corner_hz(time, vin, vout, start, stop):
    """-3 dB frequency in Hz of the transfer from vin to vout, read from a step inside [start, stop] s.

    Both waveforms are resampled on a uniform grid and differentiated; the output spectrum over the
    input spectrum (zero-padded FFTs), normalised by its DC value, is searched for its first fall to
    1/sqrt(2), interpolating linearly between bins. The step may rise or fall.

    ValueError if the window is outside the record or holds no step, if input or output still moves
    at the window's start or in its last 5 %, or if the response does not fall 3 dB below the highest
    frequency where the input step holds 5 % of its DC spectrum.
    """
    t, (x, y), start, stop = checked(time, start, stop, vin, vout)
    if samples_inside(t, start, stop) < 4:
        raise ValueError(f"the record has {samples_inside(t, start, stop)} points in the window, too few for a step")
    x_start, x_stop = np.interp([start, stop], t, x)
    span = np.ptp(x)
    if span == 0 or abs(x_stop - x_start) < STEP_SHARE * span:
        raise ValueError(f"no step in the window: the input moves {x_stop - x_start:.3g} across it, "
                         f"under {STEP_SHARE:.0%} of its range {span:.3g} over the record")
    grid = np.linspace(start, stop, POINTS)
    xs, ys = np.interp(grid, t, x), np.interp(grid, t, y)
    dx, dy = np.diff(xs), np.diff(ys)
    peak_x, peak_y = np.max(np.abs(dx)), np.max(np.abs(dy))
    if peak_y == 0:
        raise ValueError("the output does not move in the window")
    if abs(ys[-1] - ys[0]) < STEP_SHARE * np.ptp(ys):
        raise ValueError(f"the output has no settled step: it ends {ys[-1] - ys[0]:.3g} from where it starts "
                         f"but moves over {np.ptp(ys):.3g} in the window")
    tail = max(1, int(TAIL * dx.size))
    for name, d, peak in (("input", dx, peak_x), ("output", dy, peak_y)):
        if abs(d[0]) > AT_REST * peak:
            raise ValueError(f"the {name} already moves at the window's start {start:.6g} s: start the window before the edge")
        if np.max(np.abs(d[-tail:])) > AT_REST * peak:
            raise ValueError(f"the {name} still moves in the last {TAIL:.0%} of the window: lengthen the window "
                             f"past {stop:.6g} s or move it off other edges")
    size = PAD * 2 ** int(np.ceil(np.log2(dx.size)))
    spectrum_x = np.fft.rfft(dx, size)
    spectrum_y = np.fft.rfft(dy, size)
    freq = np.fft.rfftfreq(size, grid[1] - grid[0])
    weak = np.nonzero(np.abs(spectrum_x) < BAND_FLOOR * abs(spectrum_x[0]))[0]
    band = min(weak[0] if weak.size else freq.size, int(np.searchsorted(freq, freq[-1] / 2)))
    gain = np.abs(spectrum_y[:band] / spectrum_x[:band])
    gain /= gain[0]
    below = np.nonzero(gain[1:] <= HALF_POWER)[0]
    if not below.size:
        raise ValueError(f"the response does not fall 3 dB below {freq[band - 1]:.4g} Hz, "
                         f"the highest frequency the input step resolves")
    k = below[0] + 1
    share = (gain[k - 1] - HALF_POWER) / (gain[k - 1] - gain[k])
    return float(freq[k - 1] + share * (freq[k] - freq[k - 1]))
