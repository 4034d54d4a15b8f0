import pytest

from measure import codes

FIXED = 29.4      # fixed capacitance in units
RAMP = 20000.0    # ramp in mV times (F + code)
CORNER = 300.0    # corner in MHz times (F + 0.5 + code)


def log(code_list, ramp=RAMP, corner=CORNER):
    lines = ["some other line", "ramp_mv_x = 3"]
    for code in code_list:
        lines.append(f"ramp_mv_{code} = {ramp / (FIXED + code):.9g}")
        lines.append(f"fc_mhz_{code} = {corner / (FIXED + 0.5 + code):.9g}")
    return "\n".join(lines)


def columns(table):
    known = sorted(table)
    return known, [table[code][0] for code in known], [table[code][1] for code in known]


def test_crossing_and_corner_of_a_known_bank():
    known, ramps, corners = columns(codes.read_table(log(range(0, 64, 9))))
    x = RAMP / 304.0 - FIXED
    assert codes.crossing(known, ramps, 304.0) == pytest.approx(x, abs=1e-6)
    assert codes.value_at(known, corners, x - 0.5) == pytest.approx(CORNER / (FIXED + x), rel=1e-6)
    assert codes.value_at(known, corners, 27) == pytest.approx(CORNER / (FIXED + 27.5), rel=1e-9)


@pytest.mark.parametrize("order", [list(range(64)), list(range(63, -1, -1))])
def test_both_orders_give_the_same_crossing(order):
    text = "\n".join(reversed(log(order).splitlines())) if order[0] else log(order)
    known, ramps, _ = columns(codes.read_table(text))
    assert codes.crossing(known, ramps, 250.0) == pytest.approx(RAMP / 250.0 - FIXED, abs=1e-6)
    assert codes.crossing(known[::-1], ramps[::-1], 250.0) == pytest.approx(RAMP / 250.0 - FIXED, abs=1e-6)


def test_crossing_outside_the_table_is_extrapolated():
    known, ramps, _ = columns(codes.read_table(log([10, 20])))
    assert codes.crossing(known, ramps, RAMP / (FIXED + 2.0)) == pytest.approx(2.0, abs=1e-6)


def test_a_factor_of_two_in_the_ramp_moves_the_crossing():
    one = codes.crossing(*columns(codes.read_table(log(range(0, 64, 7))))[:2], 304.0)
    two = codes.crossing(*columns(codes.read_table(log(range(0, 64, 7), ramp=2 * RAMP)))[:2], 304.0)
    assert two - one == pytest.approx(RAMP / 304.0, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("", "at least two"),
    ("ramp_mv_3 = 300\nfc_mhz_3 = 10", "at least two"),
    ("ramp_mv_3 = 300\nfc_mhz_3 = 10\nramp_mv_4 = 290", "only ramp_mv"),
    ("ramp_mv_3 = 300\nfc_mhz_3 = 10\nramp_mv_4 = nan\nfc_mhz_4 = 9", "positive finite"),
    ("ramp_mv_3 = 300\nfc_mhz_3 = 10\nramp_mv_4 = 2x9\nfc_mhz_4 = 9", "not a number"),
    ("ramp_mv_3 = 300\nfc_mhz_3 = 10\nramp_mv_3 = 301\nramp_mv_4 = 290\nfc_mhz_4 = 9", "twice"),
])
def test_garbled_tables_fail(text, message):
    with pytest.raises(ValueError, match=message):
        codes.read_table(text)


def test_a_ramp_that_rises_with_the_code_fails():
    with pytest.raises(ValueError, match="monotonically"):
        codes.crossing([3, 4], [280.0, 290.0], 285.0)
