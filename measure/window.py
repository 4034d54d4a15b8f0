import numpy as np

from measure._record import checked


def average(time, y, start, stop):
    """Trapezoidal time-weighted mean of y over [start, stop] s, the ends interpolated linearly.

    ValueError if the window is empty or outside the record.
    """
    t, (v,), start, stop = checked(time, start, stop, y, allow_complex=True)
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    mean = np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / (2 * (stop - start))
    return complex(mean) if np.iscomplexobj(mean) else float(mean)
