import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw

GM_SPAN = 0.2        # V, differential input range of the transconductor's fit
OUTPUT_SPAN = 0.2    # V, differential output range of the output conductance's fit
LOAD_SPAN = 0.2      # V, one-sided range of the loads' fit
WIDE_SPAN = 0.45     # V, differential range of the fifth-power terms, as far as node 1 swings
MIN_POINTS = 3       # points beyond the polynomial's degree


class FitError(ValueError):
    """A block-bench record that is empty, garbled or gives no physical parameter."""


# POLYNOMIALS

def polynomial(x, y, span, degree):
    """Coefficients, lowest order first, of the least-squares polynomial of y(x) over |x| <= span."""
    x, y = _pair(x, y)
    inside = np.abs(x) <= span
    if inside.sum() < degree + MIN_POINTS:
        raise FitError(f"{inside.sum()} points lie within {span:g} of zero, {degree + MIN_POINTS} needed")
    if x[inside].min() > -0.5 * span or x[inside].max() < 0.5 * span:
        raise FitError(f"the sweep does not cover -{span:g} to {span:g} about zero")
    return np.polynomial.polynomial.polyfit(x[inside], y[inside], degree)


def transconductor(v, current, span=GM_SPAN):
    """(g, a2, a3) of a current g (v + a2 v^2 + a3 v^3), from a degree-5 fit over |v| <= span."""
    coefficients = polynomial(v, current, span, 5)
    g = coefficients[1]
    if not g > 0:
        raise FitError(f"the transconductance is {g:.4g} S, not positive")
    return float(g), float(coefficients[2] / g), float(coefficients[3] / g)


def fifth(v, current, c1, c3, span=WIDE_SPAN):
    """The fifth-power coefficient that, beside the small-signal c1 v + c3 v^3, best fits
    current(v) over |v| <= span. Even terms and an offset are fitted beside it and dropped.

    The small-signal terms come from the narrow fits, so that the model keeps the specified
    level's IM3, and this term carries the rest of the curve out to node 1's largest swing.
    """
    v, current = _pair(v, current)
    inside = np.abs(v) <= span
    if inside.sum() < 4 + MIN_POINTS or v[inside].min() > -0.9 * span or v[inside].max() < 0.9 * span:
        raise FitError(f"the sweep does not cover -{span:g} to {span:g} about zero")
    x = v[inside]
    rest = current[inside] - c1 * x - c3 * x**3
    basis = np.column_stack((np.ones_like(x), x**2, x**4, x**5))
    return float(np.linalg.lstsq(basis, rest, rcond=None)[0][3])


def odd_terms(v, current, narrow=GM_SPAN, wide=WIDE_SPAN):
    """(c1, c3, c5): c1 and c3 from a degree-5 fit over |v| <= narrow, c5 from fifth()."""
    coefficients = polynomial(v, current, narrow, 5)
    c1, c3 = float(coefficients[1]), float(coefficients[3])
    return c1, c3, fifth(v, current, c1, c3, wide)


def wide_transconductor(v, current):
    """(g, a3, a5) of a differential current g (v + a3 v^3 + a5 v^5)."""
    c1, c3, c5 = odd_terms(v, current)
    if not c1 > 0:
        raise FitError(f"the transconductance is {c1:.4g} S, not positive")
    return c1, c3 / c1, c5 / c1


def conductance(v, current, span):
    """Slope at zero of current(v), from a cubic fit over |v| <= span."""
    return float(polynomial(v, current, span, 3)[1])


def output_conductance(v, current, span=OUTPUT_SPAN):
    """(go, ao) of each side's output current go (u + ao u^3), from the differential current
    against the differential output voltage v = 2 u, which is go (v + ao v^3 / 4).
    """
    coefficients = polynomial(v, current, span, 5)
    go = coefficients[1]
    if not go > 0:
        raise FitError(f"the output conductance is {go:.4g} S, not positive")
    return float(go), float(4 * coefficients[3] / go)


def modulated_conductance(v, level, current, span=OUTPUT_SPAN):
    """(go, ao, kg, kg4) of each side's output current go (1 + kg w^2 + kg4 w^4) (u + ao u^3),
    where u is half the differential output v and w half the differential input level.

    The record holds the output sweep at several input levels. At each level the slope at zero
    output gives go (1 + kg level^2 / 4 + kg4 level^4 / 16); go and ao come from the level
    nearest zero.
    """
    v, level = _pair(v, level)
    _, current = _pair(v, current)
    levels = np.unique(level)
    if levels.size < 5:
        raise FitError(f"{levels.size} input levels, 5 needed for the conductance's change with the input")
    slopes = np.array([output_conductance(v[level == value], current[level == value], span)[0] for value in levels])
    middle = level == levels[np.argmin(np.abs(levels))]
    go, ao = output_conductance(v[middle], current[middle], span)
    # kg from the levels within the narrow span, kg4 from all of them beside it.
    near = np.abs(levels) <= GM_SPAN + 1e-9
    if near.sum() < 5:
        raise FitError(f"{near.sum()} input levels within {GM_SPAN:g} V, 5 needed")
    even = np.polynomial.polynomial.polyfit(levels[near], slopes[near], 4)
    rest = slopes - even[0] - even[2] * levels**2
    quartic = float(np.linalg.lstsq(np.column_stack((np.ones_like(levels), levels**4)), rest, rcond=None)[0][1])
    return go, ao, float(4 * even[2] / even[0]), float(16 * quartic / even[0])


def differential(v, current):
    """(gd, kd, kd5) of a differential current gd v + kd v^3 + kd5 v^5, of either sign."""
    return odd_terms(v, current, LOAD_SPAN, WIDE_SPAN)


# NODE CAPACITANCE

def line(x, y):
    """(intercept, slope, worst) of the straight-line fit of y(x); worst is the x of the largest residual."""
    x, y = _pair(x, y)
    if x.size < 3:
        raise FitError(f"{x.size} points, 3 needed for a line and its residual")
    if np.unique(x).size < 2:
        raise FitError("every point has the same x")
    slope, intercept = np.polyfit(x, y, 1)
    residual = np.abs(y - (intercept + slope * x))
    return float(intercept), float(slope), float(x[int(np.argmax(residual))])


def node(codes, frequency, admittance):
    """Capacitance of a node against its bank code, from its admittance at a few frequencies a code.

    admittance[k, j] is the node's admittance at codes[k] and frequency[j]. The bank behind its
    switches appears as C_b / (1 + j w tau), so the real part rises as w^2 C_b tau over the
    node's conductance G while the imaginary part gives C. Returns c0 and cu of C = c0 + code cu,
    c_fix (the part with no switch in series), tau, the conductance at the middle code, the
    largest deviation from the line (F) and the code where it lies.
    """
    codes = np.asarray(codes, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance)
    if codes.ndim != 1 or frequency.ndim != 1 or admittance.shape != (codes.size, frequency.size):
        raise FitError(f"admittance has shape {admittance.shape}, expected ({codes.size}, {frequency.size})")
    if frequency.size < 2 or not np.all(frequency > 0) or np.unique(frequency).size != frequency.size:
        raise FitError("two or more distinct positive frequencies are needed")
    if not np.all(np.isfinite(admittance)):
        raise FitError("the admittance holds NaN or infinite values")
    omega = 2 * np.pi * frequency
    capacitance = np.mean(admittance.imag / omega, axis=1)
    loss = np.array([np.polyfit(omega**2, row.real, 1) for row in admittance])
    c0, cu, _ = line(codes, capacitance)
    worst = np.abs(capacitance - (c0 + cu * codes))
    switched0, switched_slope, _ = line(codes, loss[:, 0])
    if not cu > 0:
        raise FitError(f"the capacitance falls with the code ({cu:.4g} F a code)")
    if not switched_slope > 0:
        raise FitError(f"the switch loss falls with the code ({switched_slope:.4g} F s a code)")
    tau = switched_slope / cu
    c_fix = c0 - switched0 / tau
    if not 0 <= c_fix < c0:
        raise FitError(f"the part of C0 with no switch in series is {c_fix:.4g} F, outside 0 to C0 = {c0:.4g} F")
    middle = int(np.argmin(np.abs(codes - codes.mean())))
    return {"c0": c0, "cu": cu, "c_fix": float(c_fix), "tau": float(tau),
            "g": float(loss[middle, 1]), "worst": float(worst.max()), "worst_code": float(codes[int(np.argmax(worst))])}


# RESPONSE

def corner_frequency(frequency, response):
    """The -3 dB frequency of a low-pass response, against its gain at the lowest frequency."""
    f, h = _pair(frequency, response, complex_y=True)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("the frequencies do not rise from above zero")
    gain = 20 * np.log10(np.abs(h))
    below = gain - gain[0] + 3
    crossing = np.nonzero((below[:-1] > 0) & (below[1:] <= 0))[0]
    if crossing.size == 0:
        raise FitError("the response never falls 3 dB below its low-frequency gain")
    k = crossing[0]
    fraction = below[k] / (below[k] - below[k + 1])
    return float(np.exp(np.log(f[k]) + fraction * (np.log(f[k + 1]) - np.log(f[k]))))


# BLOCK BENCHES

def lag(frequency, transadmittance):
    """Time constant tau of a transadmittance g / (1 + j w tau), from the slope of Im(1 / y) over w."""
    f, y = _pair(frequency, transadmittance, complex_y=True)
    if f.size < 2 or not np.all(f > 0) or np.unique(f).size != f.size:
        raise FitError("two or more distinct positive frequencies are needed")
    if not np.all(y.real > 0):
        raise FitError("the transadmittance's real part is not positive at every frequency")
    impedance = 1 / y
    slope = np.polyfit(2 * np.pi * f, impedance.imag, 1)[0]
    return float(slope / impedance.real.mean())


def blocks(input_sweep, output_sweep, ac_record, vdd):
    """Transconductor, loads and vcm port from the raw files of the block bench."""
    swept, held, speed = (_read(path) for path in (input_sweep, output_sweep, ac_record))
    v = vector(swept, "input").real
    g, a3, a5 = wide_transconductor(v, vector(swept, "gm_diff").real)
    # Each side's square law leaves g a2 v^2 / 2 in the sum of the two sides' currents.
    a2 = float(2 * polynomial(v, vector(swept, "gm_sum").real, GM_SPAN, 4)[2] / g)
    go, ao, kg, kg4 = modulated_conductance(vector(held, "output").real, vector(held, "level").real,
                                       vector(held, "go_diff").real)
    loads = {}
    for number in (1, 2):
        common = transconductor(v, vector(swept, f"load{number}_common").real, LOAD_SPAN)
        loads[f"g{number}c"], loads[f"b{number}c"], loads[f"a{number}c"] = common
        terms = differential(v, vector(swept, f"load{number}_diff").real)
        loads[f"g{number}d"], loads[f"k{number}d"], loads[f"k{number}d5"] = terms
    trip = float(np.mean(vector(swept, "trip_v").real))
    if not 0 < trip < vdd:
        raise FitError(f"the trip point {trip:.4g} V lies outside the supply {vdd:g} V")
    frequency = vector(speed, "frequency").real
    omega = 2 * np.pi * frequency
    tau_g = lag(frequency, vector(speed, "gm_ac"))
    cin = float(np.mean(vector(speed, "gate_ac").imag / omega))
    port = 1 / vector(speed, "vcm_z")
    gref = float(port.real[0])
    cref = float(np.mean(port.imag / omega))
    if not tau_g >= 0 or not cin > 0 or not gref > 0 or not cref > 0:
        raise FitError(f"the AC run reads tau_g = {tau_g:.4g} s, cin = {cin:.4g} F, "
                       f"and {gref:.4g} S beside {cref:.4g} F at the vcm port")
    card = {"g": g, "a2": a2, "a3": a3, "a5": a5, "go": go, "ao": ao, "kg": kg, "kg4": kg4, "tau_g": tau_g, "cin": cin}
    card |= loads
    return card | {"trip_fraction": trip / vdd, "gref": gref, "cref": cref}


def noise_density(frequency, density):
    """(white, flicker) of a current noise density white + flicker / f in A^2/Hz, fitted in
    relative terms so that every decade counts alike."""
    f, s = _pair(frequency, density)
    if f.size < 3 or not np.all(f > 0) or np.unique(f).size != f.size:
        raise FitError("three or more distinct positive frequencies are needed")
    if not np.all(s > 0):
        raise FitError("the noise density is not positive at every frequency")
    rows = np.column_stack((1 / s, 1 / (f * s)))
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    # A flat density leaves a flicker term of rounding size, of either sign.
    if abs(flicker) < 1e-9 * white * f.min():
        flicker = 0.0
    if not white > 0 or flicker < 0:
        raise FitError(f"the noise density gives white {white:.4g} A^2/Hz and flicker {flicker:.4g} A^2")
    return float(white), float(flicker)


def noise(paths):
    """White and flicker terms of the differential output current noise of gm_cell and both
    loads, from their .noise records in that order."""
    card = {}
    if len(paths) != 3:
        raise FitError(f"{len(paths)} noise records, 3 needed (gm_cell, load 1, load 2)")
    for key, path in zip(("g", "1", "2"), paths):
        record = _read(path)
        card[f"nw_{key}"], card[f"nf_{key}"] = noise_density(vector(record, "frequency").real,
                                                             vector(record, "density").real)
    return card


def nodes(path, codes):
    """Node 1 and node 2 from the appended AC plots of the node bench, one plot a code."""
    plots = _read(path, every=True)
    if len(plots) != len(codes):
        raise FitError(f"{path}: {len(plots)} plots for {len(codes)} codes")
    frequency = plots[0].vector("frequency").real
    fits = {}
    for number in (1, 2):
        rows = []
        for plot in plots:
            if not np.array_equal(vector(plot, "frequency").real, frequency):
                raise FitError(f"{path}: the plots do not share their frequencies")
            rows.append(vector(plot, f"node{number}"))
        fits[number] = node(codes, frequency, np.array(rows))
    return fits


def parameters(block, node_fits):
    """The model card's parameters, in SI units."""
    card = dict(block)
    for number, fit in node_fits.items():
        card[f"c{number}_0"] = fit["c0"]
        card[f"c{number}_u"] = fit["cu"]
        card[f"c{number}_fix"] = fit["c_fix"]
        card[f"tau{number}"] = fit["tau"]
    return card


def model_card(name, card):
    return f".model {name} essquad\n" + "".join(f"+ {key}={value:.6e}\n" for key, value in card.items())


# INPUT CHECKS

def _read(path, every=False):
    try:
        return raw.read_all(path) if every else raw.read(path)
    except raw.RawFileError as error:
        raise FitError(str(error)) from None


def vector(plot, name):
    """A vector of a raw plot, also when ngspice has written it as v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in plot.vectors:
            return plot.vectors[key]
    try:
        return plot.vector(name)
    except raw.RawFileError as error:
        raise FitError(str(error)) from None


def _pair(x, y, complex_y=False):
    x = np.asarray(x)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"x has shape {x.shape} and y {y.shape}; two records of one length are needed")
    if x.size == 0:
        raise FitError("the record is empty")
    if np.iscomplexobj(x) or (np.iscomplexobj(y) and not complex_y):
        raise FitError("a real record is needed")
    try:
        x = x.astype(float)
        y = y.astype(complex if complex_y else float)
    except (TypeError, ValueError) as error:
        raise FitError(f"the record holds a value that is not a number ({error})") from None
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the record holds NaN or infinite values")
    return x, y
