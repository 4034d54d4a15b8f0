import numpy as np

HALF_POWER_DB = 20 * np.log10(1 / np.sqrt(2))
FLAT_DECADES = 1.0      # the lowest frequency must lie this far under the -90 degree point
LEAST_POINTS = 8


def _record(frequency, response):
    """Frequency and complex response as arrays, sorted by rising frequency.

    ValueError for a malformed record: not 1-D, unequal lengths, too short, a real response,
    values that are not finite, frequencies that are not positive or repeat.
    """
    f = np.asarray(frequency)
    h = np.asarray(response)
    if f.ndim != 1 or h.ndim != 1 or f.shape != h.shape:
        raise ValueError(f"frequency and response must be 1-D records of one length, got {f.shape} and {h.shape}")
    if f.size < LEAST_POINTS:
        raise ValueError(f"the record has {f.size} points, at least {LEAST_POINTS} are needed")
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise ValueError("the frequencies are complex: pass the scale of an .ac plot")
        f = f.real
    if not np.iscomplexobj(h):
        raise ValueError("the response is real: an .ac record's complex response is needed for its phase")
    f = f.astype(float)
    h = h.astype(complex)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ValueError("the record holds NaN or infinite values")
    if np.any(f <= 0):
        raise ValueError("a frequency is not above zero")
    order = np.argsort(f, kind="stable")
    f, h = f[order], h[order]
    if np.any(np.diff(f) == 0):
        raise ValueError("a frequency appears twice")
    if np.any(h == 0):
        raise ValueError("the response is zero at some frequency")
    return f, h


def _cross(f, y, level, name):
    """Frequency of the first fall of y through level, interpolated on log frequency."""
    below = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    if below.size == 0:
        raise ValueError(f"the response's {name} never falls through {level:.4g} between "
                         f"{f[0]:.4g} and {f[-1]:.4g} Hz")
    k = below[0]
    share = (y[k] - level) / (y[k] - y[k + 1])
    return float(np.exp(np.log(f[k]) + share * (np.log(f[k + 1]) - np.log(f[k]))))


def _low_pass(f, h):
    """Gain in dB against the lowest frequency, and phase in degrees against the DC phase.

    The DC gain is real, so the DC phase is the multiple of 180 degrees nearest the lowest
    frequency's phase.
    """
    gain = 20 * np.log10(np.abs(h))
    if gain[-1] >= gain[0]:
        raise ValueError("the gain does not fall from the lowest to the highest frequency: not a low-pass record")
    phase = np.unwrap(np.angle(h))
    phase -= np.pi * np.round(phase[0] / np.pi)
    return gain - gain[0], np.degrees(phase)


def corner_hz(frequency, response):
    """Half-power (-3 dB) frequency in Hz of a low-pass .ac response, against its gain at the lowest frequency.

    The frequencies may come in either order. ValueError for a malformed record or one that
    never falls 3 dB.
    """
    f, h = _record(frequency, response)
    gain, _ = _low_pass(f, h)
    return _cross(f, gain, HALF_POWER_DB, "gain")


def quarter_phase_hz(frequency, response):
    """Frequency in Hz where the phase has fallen 90 degrees from the DC phase."""
    f, h = _record(frequency, response)
    _, phase = _low_pass(f, h)
    return _cross(f, phase, -90.0, "phase")


def q_factor(frequency, response):
    """Gain where the phase has fallen 90 degrees from DC, over the gain at the lowest frequency.

    For a second-order low-pass this is Q, read at its natural frequency. The lowest frequency
    stands for DC, so it must lie a decade or more under that point and its phase within
    5 degrees of the real axis. ValueError otherwise, or for a malformed record.
    """
    f, h = _record(frequency, response)
    gain, phase = _low_pass(f, h)
    natural = _cross(f, phase, -90.0, "phase")
    if np.log10(natural / f[0]) < FLAT_DECADES:
        raise ValueError(f"the lowest frequency {f[0]:.4g} Hz is less than a decade under the -90 degree point "
                         f"at {natural:.4g} Hz, so it does not stand for DC")
    if abs(phase[0]) > 5:
        raise ValueError(f"the phase at the lowest frequency is {phase[0]:.2f} degrees off the real axis, not flat")
    at = np.interp(np.log(natural), np.log(f), gain)
    return float(10 ** (at / 20))


def differential(plot):
    """Frequency and (v(outp) - v(outn)) / (v(inp) - v(inn)) from an .ac plot of a raw file."""
    frequency = plot.vector("frequency")
    drive = plot.vector("v(inp)") - plot.vector("v(inn)")
    if np.any(drive == 0):
        raise ValueError(f"{plot.path}: the differential input is zero at some frequency")
    return frequency, (plot.vector("v(outp)") - plot.vector("v(outn)")) / drive


def code_figures(calibrated, following, empty, full):
    """Figures of the filter at the calibrated code, each argument a (frequency, response) record.

    following is the code after the calibrated one, empty and full are codes 0 and 63. The bank
    step is the corner's fall from the calibrated code to the next, in % of the latter.
    """
    corners = [corner_hz(*record) for record in (calibrated, following, empty, full)]
    return {
        "fc_mhz": corners[0] / 1e6,
        "step_pct": 100 * (corners[0] / corners[1] - 1),
        "span_ratio": corners[2] / corners[3],
        "q_factor": q_factor(*calibrated),
    }
