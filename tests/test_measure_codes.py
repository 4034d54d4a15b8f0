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


def test_trim_point_of_a_known_bank():
    table = codes.read_table(log(range(0, 64, 9)))
    figures = codes.trim_point(table, 304.0)
    x = RAMP / 304.0 - FIXED
    assert figures["trim_code"] == pytest.approx(x, abs=1e-6)
    assert figures["fc_trim_mhz"] == pytest.approx(CORNER / (FIXED + x), rel=1e-6)
    nominal = int(x)
    assert figures["step_pct"] == pytest.approx(100 / (FIXED + 0.5 + nominal), rel=1e-6)
    assert figures["span_ratio"] == pytest.approx((FIXED + 63.5) / (FIXED + 0.5), rel=1e-6)


@pytest.mark.parametrize("order", [list(range(64)), list(range(63, -1, -1))])
def test_both_orders_give_the_same_crossing(order):
    text = "\n".join(reversed(log(order).splitlines())) if order[0] else log(order)
    figures = codes.trim_point(codes.read_table(text), 250.0)
    assert figures["trim_code"] == pytest.approx(RAMP / 250.0 - FIXED, abs=1e-6)


def test_crossing_outside_the_table_is_extrapolated():
    table = codes.read_table(log([10, 20]))
    target = RAMP / (FIXED + 2.0)
    assert codes.trim_point(table, target)["trim_code"] == pytest.approx(2.0, abs=1e-6)


def test_a_factor_of_two_in_the_ramp_moves_the_trim():
    one = codes.trim_point(codes.read_table(log(range(0, 64, 7))), 304.0)["trim_code"]
    two = codes.trim_point(codes.read_table(log(range(0, 64, 7), ramp=2 * RAMP)), 304.0)["trim_code"]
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
    table = codes.read_table("ramp_mv_3 = 280\nfc_mhz_3 = 10\nramp_mv_4 = 290\nfc_mhz_4 = 9")
    with pytest.raises(ValueError, match="monotonically"):
        codes.trim_point(table, 285.0)
