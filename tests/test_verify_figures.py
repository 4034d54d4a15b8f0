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


# TAIL BUDGET
# The replica's ramp goes as 1 / (F + code) and with the step, so a sample whose decision at the
# fixed code flips at step * (F + code) / (F + x) trims to x exactly.
STEP = 50.0
CODE = 30


def threshold_at(trim):
    return STEP * (FIXED + CODE) / (FIXED + trim)


def tail(trims, corners, bank=None, nominal=30.4):
    return figures.tail_budget(bank or table(), CODE, STEP, threshold_at(nominal), [threshold_at(x) for x in trims], corners)


def test_search_code_is_the_floor_inside_the_bank():
    assert [figures.search_code(x) for x in (-0.2, 0.0, 29.97, 30.0, 62.9, 63.0, 64.5)] == [0, 0, 29, 30, 62, 63, 63]


@pytest.mark.parametrize("trim", [0.3, 17.0, 30.4, 61.9])
def test_threshold_maps_onto_its_trim_code(trim):
    assert figures.threshold_code(table(), CODE, threshold_at(trim), STEP) == pytest.approx(trim, abs=1e-9)


def test_a_higher_threshold_aims_for_less_capacitance():
    low = figures.threshold_code(table(), CODE, 0.99 * STEP, STEP)
    high = figures.threshold_code(table(), CODE, 1.01 * STEP, STEP)
    assert high < low
    assert (FIXED + low) / (FIXED + high) == pytest.approx(1.01 / 0.99)


def test_tail_of_a_known_spread():
    # +-1 code on 50.4 codes of capacitance, two samples: sigma sqrt(2) / 50.4; no filter spread.
    found = tail([29.4, 31.4], [10.0, 10.0])
    sigma = math.sqrt(2) / (FIXED + 30.4)
    assert found["nominal_code"] == pytest.approx(30.4)
    assert found["fixed_codes"] == pytest.approx(FIXED)
    assert found["shift_sigma_pct"] == pytest.approx(100 * sigma)
    assert found["shift_mean_pct"] == pytest.approx(0, abs=1e-9)
    assert found["trim_mean"] == pytest.approx(30.4)
    assert found["filter_sigma_pct"] == 0
    assert found["combined_sigma_pct"] == pytest.approx(100 * sigma)
    plus = (FIXED + 30.4) * (1 + 3 * sigma) - FIXED
    minus = (FIXED + 30.4) * (1 - 3 * sigma) - FIXED
    assert found["plus_code"] == pytest.approx(plus)
    assert found["minus_code"] == pytest.approx(minus)
    assert (found["plus_taken"], found["minus_taken"]) == (math.floor(plus), math.floor(minus))
    assert found["plus_fc_mhz"] == pytest.approx(CORNER / (FIXED + 0.5 + math.floor(plus)))
    assert found["minus_fc_mhz"] == pytest.approx(CORNER / (FIXED + 0.5 + math.floor(minus)))
    assert found["plus_fc_mhz"] < found["nominal_fc_mhz"] < found["minus_fc_mhz"]
    assert (found["nominal_taken"], found["codes_least"], found["codes_greatest"]) == (30, 29, 31)
    assert [sample[2] for sample in found["samples"]] == [29, 31]


def test_tail_moves_with_the_samples_mean():
    centred = tail([29.4, 31.4], [10.0, 10.0])
    shifted = tail([30.4, 32.4], [10.0, 10.0])
    assert shifted["shift_mean_pct"] == pytest.approx(100 / (FIXED + 30.4))
    assert shifted["plus_code"] - centred["plus_code"] == pytest.approx(1.0)


def test_tail_adds_the_filter_spread():
    quiet = tail([30.4, 30.4], [9.9, 10.1])
    assert quiet["combined_sigma_pct"] == pytest.approx(quiet["filter_sigma_pct"])
    assert quiet["filter_sigma_pct"] == pytest.approx(100 * statistics.stdev([9.9, 10.1]) / 10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_tail_in_both_orders(order):
    trims, corners = [29.0, 30.0, 31.5][::order], [9.8, 10.0, 10.3][::order]
    found = tail(trims, corners, table(range(0, 64)[::order]))
    reference = tail([29.0, 30.0, 31.5], [9.8, 10.0, 10.3])
    found.pop("samples"), reference.pop("samples")
    assert found == pytest.approx(reference)


def test_tail_holds_the_code_inside_the_bank():
    found = tail([55.0, 67.0], [10.0, 10.0], nominal=61.0)
    assert found["plus_taken"] == 63 and found["codes_greatest"] == 63
    assert found["plus_fc_mhz"] == pytest.approx(CORNER / (FIXED + 63.5))


def test_tail_refuses_garbled_samples():
    with pytest.raises(ValueError):
        tail([30.0, math.nan], [10.0, 10.1])
    with pytest.raises(ValueError):
        tail([30.0], [10.0, 10.1])
    with pytest.raises(ValueError):
        figures.tail_budget(table(), CODE, STEP, -1.0, [50.0, 50.1], [10.0, 10.1])
