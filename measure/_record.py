import numpy as np

# A window edge this close to the record's end, relative to the record's length, is on it.
EDGE_SLACK = 1e-9


def checked(time, start, stop, *signals, allow_complex=False):
    """The record as float arrays with zero-length steps dropped, and the window clipped to it.

    Raises ValueError for a malformed record, an empty window, or a window outside the record.
    """
    t = np.asarray(time)
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"time must be a 1-D record of two points or more, got shape {t.shape}")
    if np.iscomplexobj(t):
        raise ValueError("time is complex: pass the scale of a transient plot")
    t = t.astype(float)
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds NaN or infinite values")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise ValueError(f"time goes backwards at point {int(np.argmax(steps < 0)) + 1}")
    ys = []
    for number, signal in enumerate(signals, 1):
        y = np.asarray(signal)
        if y.shape != t.shape:
            raise ValueError(f"signal {number} has shape {y.shape}, time has {t.shape}")
        if np.iscomplexobj(y) and not allow_complex:
            raise ValueError(f"signal {number} is complex; this measurement takes a real record")
        y = y.astype(complex if np.iscomplexobj(y) else float)
        if not np.all(np.isfinite(y)):
            raise ValueError(f"signal {number} holds NaN or infinite values")
        ys.append(y)
    # Keep the last sample of each run of equal times, so that interpolation is well defined.
    keep = np.append(steps > 0, True)
    t = t[keep]
    ys = [y[keep] for y in ys]
    if t.size < 2:
        raise ValueError("the record spans no time")
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise ValueError(f"window [{start}, {stop}] s is not finite")
    if not stop > start:
        raise ValueError(f"empty window: start {start:.6g} s is not before stop {stop:.6g} s")
    slack = EDGE_SLACK * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    return t, ys, max(start, t[0]), min(stop, t[-1])


def samples_inside(t, start, stop):
    """How many record points lie inside the window, ends included."""
    return int(np.count_nonzero((t >= start) & (t <= stop)))
