import math
import statistics

import pytest

from verify import figures

FIXED = 20.0       # fixed capacitance in bank units
RAMP = 10000.0     # ramp in mV times (F + code)
CORNER = 300.0     # corner in MHz times (F + 0.5 + code)


def table(code_list=range(64)):
    return {code: (RAMP / (FIXED + code), CORNER / (FIXED + 0.5 + code)) for code in code_list}


# SPREAD

def test_spread_of_known_samples():
    found = figures.spread([9.0, 10.0, 11.0, 10.5], low=9.4, high=10.6)
    assert found["count"] == 4
    assert found["mean"] == pytest.approx(10.125)
    assert found["sigma"] == pytest.approx(statistics.stdev([9.0, 10.0, 11.0, 10.5]))
    assert (found["least"], found["greatest"]) == (9.0, 11.0)
    assert found["outside"] == 2


@pytest.mark.parametrize("values", [[9.3, 10.0, 10.7], [10.7, 10.0, 9.3]])
def test_spread_in_both_orders(values):
    found = figures.spread(values, low=9.4, high=10.6)
    assert (found["least"], found["greatest"], found["outside"]) == (9.3, 10.7, 2)


@pytest.mark.parametrize("values", [[], [10.0], [10.0, math.nan], [10.0, math.inf]])
def test_spread_refuses_garbled_samples(values):
    with pytest.raises(ValueError):
        figures.spread(values)


def test_window_sigmas_of_known_windows():
    first = [0.0, 2.0] * 15
    second = [0.0, 4.0] * 15
    found = figures.window_sigmas(first + second, size=30)
    assert found["windows"] == pytest.approx([statistics.stdev(first), statistics.stdev(second)])
    assert found["least"] < found["greatest"]
    assert found["greatest"] == pytest.approx(2 * found["least"])
    assert found["expected_spread_pct"] == pytest.approx(100 / math.sqrt(58))


def test_window_sigmas_need_two_windows():
    with pytest.raises(ValueError):
        figures.window_sigmas([1.0, 2.0] * 20, size=30)


# TRIM SHIFTS

def test_fixed_codes_of_a_known_bank():
    assert figures.fixed_codes(table(range(0, 64, 9)), 31.3) == pytest.approx(FIXED, rel=1e-9)
    assert figures.fixed_codes(table([30, 40]), 75.0) == pytest.approx(FIXED, rel=1e-9)


def test_fixed_codes_refuses_a_rising_ramp():
    rising = {code: (100.0 + code, 10.0) for code in (0, 9)}
    with pytest.raises(ValueError):
        figures.fixed_codes(rising, 4)


def test_capacitance_shift_follows_one_over_the_threshold():
    assert figures.capacitance_shift_pct(50.0, 50.5) == pytest.approx(100 * (50 / 50.5 - 1))
    assert figures.capacitance_shift_pct(50.5, 50.0) > 0 > figures.capacitance_shift_pct(50.0, 50.5)
    with pytest.raises(ValueError):
        figures.capacitance_shift_pct(0.0, 50.0)


# TRIM BUDGET

def budget(trim_codes, offsets, corners, bank=None):
    return figures.trim_budget(bank or table(), 30.0, FIXED, trim_codes, offsets, corners, 160.0)


def test_budget_of_a_known_spread():
    # Replica: +-0.5 codes on 50 codes of capacitance is 1% sigma (two samples, stdev = 0.707 x 1.414).
    # Comparator: +-3.2 mV over 320 mV is 1% as well. Filter: none.
    found = budget([29.5, 30.5], [-3.2, 3.2], [10.0, 10.0])
    assert found["replica_sigma_pct"] == pytest.approx(100 * math.sqrt(2) * 0.5 / 50)
    assert found["comparator_sigma_pct"] == pytest.approx(100 * math.sqrt(2) * 3.2 / 320)
    assert found["filter_sigma_pct"] == 0
    combined = math.hypot(found["replica_sigma_pct"], found["comparator_sigma_pct"]) / 100
    assert found["combined_sigma_pct"] == pytest.approx(100 * combined)
    plus = 50 * (1 + 3 * combined) - FIXED
    minus = 50 * (1 - 3 * combined) - FIXED
    assert found["plus_code"] == pytest.approx(plus)
    assert found["minus_code"] == pytest.approx(minus)
    assert found["plus_taken"] == math.floor(plus) and found["minus_taken"] == math.floor(minus)
    assert found["plus_fc_mhz"] == pytest.approx(CORNER / (FIXED + 0.5 + math.floor(plus)))
    assert found["minus_fc_mhz"] == pytest.approx(CORNER / (FIXED + 0.5 + math.floor(minus)))
    assert found["plus_fc_mhz"] < found["nominal_fc_mhz"] < found["minus_fc_mhz"]
    assert found["nominal_taken"] == 30


def test_budget_adds_the_filter_spread():
    quiet = budget([30.0, 30.0], [0.0, 0.0], [9.9, 10.1])
    assert quiet["combined_sigma_pct"] == pytest.approx(quiet["filter_sigma_pct"])
    assert quiet["filter_sigma_pct"] == pytest.approx(100 * statistics.stdev([9.9, 10.1]) / 10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_in_both_orders(order):
    codes, offsets, corners = [29.0, 30.0, 31.5][::order], [-1.0, 0.5, 2.0][::order], [9.8, 10.0, 10.3][::order]
    bank = table(range(0, 64)[::order])
    found = budget(codes, offsets, corners, bank)
    reference = budget([29.0, 30.0, 31.5], [-1.0, 0.5, 2.0], [9.8, 10.0, 10.3])
    assert found == pytest.approx(reference)


def test_budget_holds_the_code_inside_the_bank():
    found = figures.trim_budget(table(), 61.0, FIXED, [55.0, 67.0], [0.0, 0.0], [10.0, 10.0], 160.0)
    assert found["plus_taken"] == 63
    assert found["plus_fc_mhz"] == pytest.approx(CORNER / (FIXED + 63.5))


def test_budget_refuses_garbled_samples():
    with pytest.raises(ValueError):
        budget([30.0, math.nan], [0.0, 1.0], [10.0, 10.1])
    with pytest.raises(ValueError):
        budget([30.0], [0.0, 1.0], [10.0, 10.1])
