import numpy as np
import pytest

from measure import raw
from measure.tones import im3_coherent_dbc, im3_dbc, im3_sides, tone_amplitude

F1, F2 = 2.0e6, 2.2e6
AMPLITUDE = 50e-3
WINDOW = (1.37e-6, 1.37e-6 + 43.3e-6)   # holds no whole number of periods of anything
TOLERANCE_DB = 0.5


def two_tone(lower_dbc, upper_dbc, seed=5, length=50e-6):
    """Tones at F1 and F2 with products at 2F1-F2 and 2F2-F1 planted lower_dbc and upper_dbc below them,
    plus harmonics, IM5 products, an offset and a little noise, on random time steps of 1 to 4 ns."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-9, 4e-9, int(length / 2.5e-9)))))
    t = t[t <= length]
    lines = [(F1, AMPLITUDE), (F2, AMPLITUDE),
             (2 * F1 - F2, AMPLITUDE * 10 ** (lower_dbc / 20)), (2 * F2 - F1, AMPLITUDE * 10 ** (upper_dbc / 20)),
             (3 * F1 - 2 * F2, AMPLITUDE * 1e-3), (3 * F2 - 2 * F1, AMPLITUDE * 2e-3),
             (3 * F1, AMPLITUDE * 1e-2), (F1 + F2, AMPLITUDE * 1e-2)]
    v = 0.6 + 1e-6 * rng.standard_normal(t.size)
    for f, a in lines:
        v += a * np.sin(2 * np.pi * f * t + rng.uniform(0, 2 * np.pi))
    return t, v


@pytest.mark.parametrize("lower, upper", [(-40, -50), (-50, -40), (-45, -45), (-62, -38)])
def test_planted_levels(lower, upper):
    t, v = two_tone(lower, upper)
    read_lower, read_upper = im3_sides(t, v, F1, F2, *WINDOW)
    assert abs(read_lower - lower) < TOLERANCE_DB, read_lower
    assert abs(read_upper - upper) < TOLERANCE_DB, read_upper
    assert abs(im3_dbc(t, v, F1, F2, *WINDOW) - max(lower, upper)) < TOLERANCE_DB


@pytest.mark.parametrize("lower, upper", [(-40, -50), (-50, -40)])
def test_worse_product_in_either_place(lower, upper):
    t, v = two_tone(lower, upper)
    assert abs(im3_dbc(t, v, F1, F2, *WINDOW) - (-40)) < TOLERANCE_DB


@pytest.mark.parametrize("lower, upper", [(-40, -50), (-50, -40)])
def test_tones_in_either_order(lower, upper):
    t, v = two_tone(lower, upper)
    assert im3_dbc(t, v, F2, F1, *WINDOW) == im3_dbc(t, v, F1, F2, *WINDOW)
    assert im3_sides(t, v, F2, F1, *WINDOW) == im3_sides(t, v, F1, F2, *WINDOW)


@pytest.mark.parametrize("window", [WINDOW, (0.0, 40e-6), (3.1e-6, 49.9e-6)], ids=["odd", "coherent", "long"])
def test_window_placement_does_not_matter(window):
    t, v = two_tone(-40, -50)
    assert abs(im3_dbc(t, v, F1, F2, *window) - (-40)) < TOLERANCE_DB


def test_tone_amplitude():
    t, v = two_tone(-40, -50)
    assert abs(tone_amplitude(t, v, F1, *WINDOW) / AMPLITUDE - 1) < 1e-3
    assert abs(tone_amplitude(t, v, 2 * F2 - F1, *WINDOW) / (AMPLITUDE * 10 ** (-50 / 20)) - 1) < 0.01


def test_record_too_short_to_separate_the_tones():
    t, v = two_tone(-40, -50)
    with pytest.raises(ValueError, match="too short to separate the tones"):
        im3_dbc(t, v, F1, F2, 1e-6, 30e-6)


@pytest.mark.parametrize("window", [(-1e-6, 45e-6), (5e-6, 60e-6), (10e-6, 10e-6)], ids=["before", "after", "empty"])
def test_window_outside_record(window):
    t, v = two_tone(-40, -50)
    with pytest.raises(ValueError, match="outside the record|empty window"):
        im3_dbc(t, v, F1, F2, *window)


def test_missing_tone():
    t, v = two_tone(-40, -50)
    with pytest.raises(ValueError, match="no tone at 3e\\+06 Hz"):
        im3_dbc(t, v, F1, 3.0e6, *WINDOW)


def test_equal_tones():
    t, v = two_tone(-40, -50)
    with pytest.raises(ValueError, match="not two distinct"):
        im3_dbc(t, v, F1, F1, *WINDOW)


# A REAL RECORD

@pytest.fixture(scope="module")
def ngspice_record(run_deck):
    return raw.read(run_deck("two_tone.cir") / "two_tone.raw")


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)], ids=["f1_f2", "f2_f1"])
def test_ngspice_planted_record(ngspice_record, tones):
    t, v = ngspice_record.vector("time"), ngspice_record.vector("v(planted)")
    lower, upper = im3_sides(t, v, *tones, 1e-6, 51e-6)
    assert abs(lower - (-40)) < TOLERANCE_DB and abs(upper - (-50)) < TOLERANCE_DB
    assert abs(im3_dbc(t, v, *tones, *WINDOW) - (-40)) < TOLERANCE_DB


def test_ngspice_cubic_record(ngspice_record):
    k, a = 5.3333333, AMPLITUDE
    exact = 20 * np.log10(0.75 * k * a**3 / (a + 2.25 * k * a**3))
    t, v = ngspice_record.vector("time"), ngspice_record.vector("v(cubic)")
    for side in im3_sides(t, v, F1, F2, *WINDOW):
        assert abs(side - exact) < TOLERANCE_DB, side


# COHERENT RECORDS
COHERENT_WINDOW = (3.8e-6, 8.8e-6)   # 5 us, a whole number of periods of every line


def coherent_two_tone(lower_dbc, upper_dbc, seed=9):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-9, 2e-9, 8000))))
    t = t[t <= 9e-6]
    v = 0.52 + np.zeros_like(t)
    for f, a in ((F1, AMPLITUDE), (F2, AMPLITUDE), (2 * F1 - F2, AMPLITUDE * 10 ** (lower_dbc / 20)),
                 (2 * F2 - F1, AMPLITUDE * 10 ** (upper_dbc / 20)), (3 * F1, AMPLITUDE * 1e-2)):
        v += a * np.sin(2 * np.pi * f * t + rng.uniform(0, 2 * np.pi))
    return t, v


@pytest.mark.parametrize("lower, upper", [(-40, -50), (-50, -40), (-55, -55)])
def test_coherent_planted_levels_in_both_orders(lower, upper):
    t, v = coherent_two_tone(lower, upper)
    assert abs(im3_coherent_dbc(t, v, F1, F2, *COHERENT_WINDOW) - max(lower, upper)) < 0.2
    assert abs(im3_coherent_dbc(t, v, F2, F1, *COHERENT_WINDOW) - max(lower, upper)) < 0.2


def test_coherent_reading_catches_a_twice_larger_product():
    t, v = coherent_two_tone(-40 + 20 * np.log10(2), -60)
    assert abs(im3_coherent_dbc(t, v, F1, F2, *COHERENT_WINDOW) - (-40 + 6.02)) < 0.2


def test_coherent_reading_refuses_a_broken_window():
    t, v = coherent_two_tone(-40, -50)
    with pytest.raises(ValueError, match="whole number of periods"):
        im3_coherent_dbc(t, v, F1, F2, 3.8e-6, 8.6e-6)


def test_coherent_reading_refuses_a_missing_tone():
    t, v = coherent_two_tone(-40, -50)
    with pytest.raises(ValueError, match="no tone at 2.4e"):
        im3_coherent_dbc(t, v, F1, 2.4e6, *COHERENT_WINDOW)


# COHERENT READING OF A REAL RECORD
# 5 us from 1 us holds 10, 11, 9 and 12 periods of the tones and products.

@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)], ids=["f1_f2", "f2_f1"])
@pytest.mark.parametrize("low, high, worse", [("0.5m", "0.158114m", -40), ("0.158114m", "0.5m", -40), ("0.158114m", "0.05m", -50)],
                         ids=["lower_worse", "upper_worse", "lower_at_-50"])
def test_ngspice_coherent_planted_record(run_deck, tones, low, high, worse):
    record = raw.read(run_deck("two_tone.cir", alow=low, ahigh=high) / "two_tone.raw")
    t, v = record.vector("time"), record.vector("v(planted)")
    for window in ((1e-6, 6e-6), (3.8e-6, 8.8e-6), (1e-6, 51e-6)):
        assert abs(im3_coherent_dbc(t, v, *tones, *window) - worse) < 0.2


def test_ngspice_coherent_cubic_record(ngspice_record):
    k, a = 5.3333333, AMPLITUDE
    exact = 20 * np.log10(0.75 * k * a**3 / (a + 2.25 * k * a**3))
    t, v = ngspice_record.vector("time"), ngspice_record.vector("v(cubic)")
    assert abs(im3_coherent_dbc(t, v, F1, F2, 3.8e-6, 8.8e-6) - exact) < 0.2
    assert abs(im3_coherent_dbc(t, v, F2, F1, 3.8e-6, 8.8e-6) - exact) < 0.2


def test_ngspice_coherent_record_refuses_a_broken_window(ngspice_record):
    t, v = ngspice_record.vector("time"), ngspice_record.vector("v(planted)")
    with pytest.raises(ValueError, match="whole number of periods"):
        im3_coherent_dbc(t, v, F1, F2, 1e-6, 5.7e-6)
