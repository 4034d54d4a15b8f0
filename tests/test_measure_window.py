import numpy as np
import pytest

from measure.window import average


def uneven(length, steps, seed=11):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.1, 3.0, steps))))
    return t * (length / t[-1])


def test_linear_record_is_exact():
    t = uneven(1e-6, 300)
    y = 0.3 + 2e5 * t
    start, stop = 0.1234e-6, 0.8765e-6   # between samples
    assert average(t, y, start, stop) == pytest.approx(0.3 + 2e5 * (start + stop) / 2, rel=1e-12)


def test_time_weighted_not_sample_weighted():
    t = np.concatenate((np.linspace(0, 1, 3), np.linspace(1, 2, 1001)[1:]))
    assert average(t, t, 0, 2) == pytest.approx(1.0, rel=1e-12)


def test_smooth_record_against_closed_form():
    t = uneven(2e-6, 20000)
    period = 0.37e-6
    y = np.sin(2 * np.pi * t / period) + (t / 1e-6) ** 2
    start, stop = 0.211e-6, 1.777e-6

    def integral(x):
        return -period / (2 * np.pi) * np.cos(2 * np.pi * x / period) + x**3 / 3e-12

    assert average(t, y, start, stop) == pytest.approx((integral(stop) - integral(start)) / (stop - start), abs=1e-5)


def test_whole_record_and_repeated_times():
    t = np.array([0.0, 1.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 2.0])
    assert average(t, y, 0.0, 3.0) == pytest.approx((1.0 + 4.0) / 3)


def test_complex_record():
    t = uneven(1.0, 100)
    assert average(t, (1 + 2j) * t, 0.0, 1.0) == pytest.approx(0.5 + 1j)


@pytest.mark.parametrize("window", [(-0.1e-6, 0.5e-6), (0.5e-6, 1.1e-6), (2e-6, 3e-6)], ids=["before", "after", "beyond"])
def test_window_outside_record(window):
    t = uneven(1e-6, 50)
    with pytest.raises(ValueError, match="outside the record"):
        average(t, t, *window)


@pytest.mark.parametrize("window", [(0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6)], ids=["empty", "reversed"])
def test_empty_window(window):
    t = uneven(1e-6, 50)
    with pytest.raises(ValueError, match="empty window"):
        average(t, t, *window)


def test_time_going_backwards():
    with pytest.raises(ValueError, match="goes backwards"):
        average([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
