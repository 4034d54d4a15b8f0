import numpy as np
import pytest

from measure import raw
from measure.step import corner_hz

GM, C = 1e-3, 15.915494e-12      # the biquad decks' defaults, w0 = GM / C
F0 = GM / (2 * np.pi * C)        # 10.0 MHz
WINDOW = (15e-9, 415e-9)         # 400 ns, starting 5 ns before the edge at 20 ns
TOLERANCE = 0.005


def biquad_corner(f0, q):
    """-3 dB frequency of 1 / (s^2/w0^2 + s/(q w0) + 1)."""
    b = 2 - 1 / q**2
    return f0 * np.sqrt((b + np.sqrt(b * b + 4)) / 2)


def ladder_corner(r1, c1, r2, c2):
    """-3 dB frequency of the passive RC ladder r1-c1-r2-c2."""
    a, b = r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2
    w2 = (-(b * b - 2 * a) + np.sqrt((b * b - 2 * a) ** 2 + 4 * a * a)) / (2 * a * a)
    return np.sqrt(w2) / (2 * np.pi)


def record(folder, name="step.raw", vin="v(in)", vout="v(out)"):
    plot = raw.read(folder / name)
    return plot.vector("time"), plot.vector(vin), plot.vector(vout)


def assert_near(measured, exact, tolerance=TOLERANCE):
    assert abs(measured / exact - 1) < tolerance, f"{measured:.6g} Hz against {exact:.6g} Hz"


# KNOWN CORNERS

@pytest.mark.parametrize("q", [0.5, 1 / np.sqrt(2), 1.0, 1.5])
def test_biquad_corner(run_deck, q):
    t, vin, vout = record(run_deck("biquad_step.cir", q=q))
    assert_near(corner_hz(t, vin, vout, *WINDOW), biquad_corner(F0, q))


def test_biquad_corner_one_microsecond_window(run_deck):
    t, vin, vout = record(run_deck("biquad_step.cir"))
    assert_near(corner_hz(t, vin, vout, 17e-9, 1017e-9), biquad_corner(F0, 1.0))


def test_rc_ladder_corner(run_deck):
    t, vin, vout = record(run_deck("rc_ladder_step.cir"))
    assert_near(corner_hz(t, vin, vout, *WINDOW), ladder_corner(1e3, 10e-12, 2e3, 2e-12))


@pytest.mark.parametrize("window", [WINDOW, (17e-9, 1017e-9)], ids=["400ns", "1us"])
def test_butterworth4_differential(run_deck, window):
    plot = raw.read(run_deck("butter4_step.cir") / "step.raw")
    vin = plot.vector("v(inp)") - plot.vector("v(inn)")
    vout = plot.vector("v(outp)") - plot.vector("v(outn)")
    assert_near(corner_hz(plot.vector("time"), vin, vout, *window), F0)


def test_twice_the_corner_reads_twice(run_deck):
    t, vin, vout = record(run_deck("biquad_step.cir"))
    t2, vin2, vout2 = record(run_deck("biquad_step.cir", c=f"{C / 2:.8g}"))
    single, double = corner_hz(t, vin, vout, *WINDOW), corner_hz(t2, vin2, vout2, *WINDOW)
    assert_near(double, 2 * biquad_corner(F0, 1.0))
    assert_near(double / single, 2.0)


def test_falling_step_reads_the_same(run_deck):
    rising = corner_hz(*record(run_deck("biquad_step.cir")), *WINDOW)
    falling = corner_hz(*record(run_deck("biquad_step.cir", v0="50m", v1=0)), *WINDOW)
    assert_near(falling, biquad_corner(F0, 1.0))
    assert_near(falling, rising, 0.001)


def test_small_step_reads_the_same(run_deck):
    t, vin, vout = record(run_deck("biquad_step.cir", v0="0.6", v1="0.62"))
    assert_near(corner_hz(t, vin, vout, *WINDOW), biquad_corner(F0, 1.0))


def test_vectors_written_in_another_order_read_the_same(run_deck):
    folder = run_deck("biquad_step.cir")
    assert corner_hz(*record(folder, "step_reversed.raw"), *WINDOW) == corner_hz(*record(folder), *WINDOW)


def test_ascii_record_reads_the_same(run_deck):
    folder = run_deck("biquad_step.cir")
    assert_near(corner_hz(*record(folder, "step_ascii.raw"), *WINDOW), corner_hz(*record(folder), *WINDOW), 1e-6)


def test_first_order_on_uneven_steps():
    """A 1 ns ramp into a single pole at 10 MHz, written in closed form on random time steps."""
    tau, t0, rise = 1 / (2 * np.pi * 10e6), 20e-9, 1e-9
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.02e-9, 0.3e-9, 6000))))
    ramp = np.clip((t - t0) / rise, 0, 1)
    u = np.clip(t - t0, 0, rise)  # time spent on the ramp so far
    vout = (u - tau * (1 - np.exp(-u / tau))) / rise * np.exp(-(t - t0 - u) / tau) \
        + (1 - np.exp(-(t - t0 - u) / tau)) * (t > t0 + rise)
    vin = 0.05 * ramp
    assert_near(corner_hz(t, vin, 0.05 * vout, 15e-9, 800e-9), 10e6)


# WRONG RECORDS AND WINDOWS

def test_swapped_input_and_output_do_not_read_the_corner(run_deck):
    t, vin, vout = record(run_deck("biquad_step.cir"))
    try:
        swapped = corner_hz(t, vout, vin, *WINDOW)
    except ValueError as error:
        assert "does not fall 3 dB" in str(error)
    else:
        assert abs(swapped / biquad_corner(F0, 1.0) - 1) > 0.5, f"swapped record reads {swapped:.6g} Hz"


def test_output_that_never_falls(run_deck):
    t, vin, _ = record(run_deck("biquad_step.cir"))
    with pytest.raises(ValueError, match="does not fall 3 dB"):
        corner_hz(t, vin, 2 * vin, *WINDOW)


def test_window_without_step(run_deck):
    t, vin, vout = record(run_deck("biquad_step.cir"))
    with pytest.raises(ValueError, match="no step in the window"):
        corner_hz(t, vin, vout, 500e-9, 1100e-9)


@pytest.mark.parametrize("window", [(-5e-9, 395e-9), (900e-9, 1300e-9), (15e-9, 15e-9), (415e-9, 15e-9)],
                         ids=["before", "after", "empty", "reversed"])
def test_window_outside_record(run_deck, window):
    t, vin, vout = record(run_deck("biquad_step.cir"))
    with pytest.raises(ValueError, match="outside the record|empty window"):
        corner_hz(t, vin, vout, *window)


def test_window_starting_on_the_edge(run_deck):
    t, vin, vout = record(run_deck("biquad_step.cir"))
    with pytest.raises(ValueError, match="already moves at the window's start"):
        corner_hz(t, vin, vout, 20.5e-9, 420e-9)


def test_window_too_short_to_settle(run_deck):
    t, vin, vout = record(run_deck("biquad_step.cir"))
    with pytest.raises(ValueError, match="output still moves"):
        corner_hz(t, vin, vout, 15e-9, 80e-9)


def test_mismatched_lengths():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError, match="shape"):
        corner_hz(t, t[:-1], t, 0, 1e-6)
