import numpy as np
import pytest

from measure import raw, response
from measure.raw import RawFileError

GM, C = 1e-3, 15.915494e-12      # the deck's defaults, w0 = GM / C
F0 = GM / (2 * np.pi * C)        # 10.0 MHz
TOLERANCE = 1e-3


def biquad_corner(f0, q):
    """Half-power frequency of 1 / (s^2/w0^2 + s/(q w0) + 1)."""
    b = 2 - 1 / q**2
    return f0 * np.sqrt((b + np.sqrt(b * b + 4)) / 2)


def record(folder, name="ac.raw"):
    return response.differential(raw.read(folder / name))


def assert_near(measured, exact, tolerance=TOLERANCE):
    assert abs(measured / exact - 1) < tolerance, f"{measured:.6g} against {exact:.6g}"


# KNOWN ANSWERS

@pytest.mark.parametrize("q", [0.5, 1 / np.sqrt(2), 1.0, 1.5])
def test_planted_q_and_corner(run_deck, q):
    f, h = record(run_deck("biquad_ac.cir", q=q))
    assert_near(response.q_factor(f, h), q)
    assert_near(response.corner_hz(f, h), biquad_corner(F0, q))
    assert_near(response.quarter_phase_hz(f, h), F0)


def test_dc_gain_divides_out(run_deck):
    f, h = record(run_deck("biquad_ac.cir", q=0.68, g=0.8))
    assert_near(response.q_factor(f, h), 0.68)


def test_a_factor_of_two_in_q_shows(run_deck):
    low = response.q_factor(*record(run_deck("biquad_ac.cir", q=0.5)))
    high = response.q_factor(*record(run_deck("biquad_ac.cir", q=1.0)))
    assert_near(high / low, 2.0)


@pytest.mark.parametrize("name", ["ac.raw", "ac_reversed.raw", "ac_ascii.raw"])
def test_vector_order_and_format_do_not_matter(run_deck, name):
    f, h = record(run_deck("biquad_ac.cir", q=0.9), name)
    assert_near(response.q_factor(f, h), 0.9)
    assert_near(response.corner_hz(f, h), biquad_corner(F0, 0.9))


def test_falling_frequencies_read_the_same(run_deck):
    f, h = record(run_deck("biquad_ac.cir", q=0.8))
    assert response.q_factor(f[::-1], h[::-1]) == response.q_factor(f, h)
    assert response.corner_hz(f[::-1], h[::-1]) == response.corner_hz(f, h)


def test_swapped_outputs_read_the_same_q(run_deck):
    f, h = record(run_deck("biquad_ac.cir", q=0.8))
    assert_near(response.q_factor(f, -h), 0.8)


# FIGURES AT THE CALIBRATED CODE

def test_code_figures_of_known_banks(run_deck):
    # The corner goes as 1 / C, so each record is the biquad with a scaled capacitance.
    unit = C / 40
    records = {code: record(run_deck("biquad_ac.cir", c=f"{40 * unit + code * unit:.8g}", q=0.7))
               for code in (0, 17, 18, 63)}
    found = response.code_figures(records[17], records[18], records[0], records[63])
    assert_near(found["step_pct"], 100 * (58 / 57 - 1), 2e-3)
    assert_near(found["span_ratio"], 103 / 40)
    assert_near(found["fc_mhz"], biquad_corner(F0 * 40 / 57, 0.7) / 1e6)
    assert_near(found["q_factor"], 0.7)


def test_code_figures_in_the_wrong_order_show_a_negative_step(run_deck):
    first, second = (record(run_deck("biquad_ac.cir", c=f"{c:.8g}")) for c in (C, 1.02 * C))
    assert response.code_figures(first, second, first, second)["step_pct"] > 0
    assert response.code_figures(second, first, first, second)["step_pct"] < 0


# BAD RECORDS

def test_a_truncated_record_fails(run_deck, tmp_path):
    data = (run_deck("biquad_ac.cir") / "ac.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        raw.read(path)


def test_an_empty_record_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        raw.read(path)
    with pytest.raises(ValueError):
        response.q_factor(np.array([]), np.array([], dtype=complex))


def test_a_record_without_the_pins_fails(run_deck):
    plot = raw.read(run_deck("raw_formats.cir") / "ac.raw")
    with pytest.raises(RawFileError, match="no vector"):
        response.differential(plot)


@pytest.mark.parametrize("change, message", [
    (lambda f, h: (f, np.abs(h)), "real"),
    (lambda f, h: (f[:5], h[:5]), "at least"),
    (lambda f, h: (f, h[:-1]), "one length"),
    (lambda f, h: (np.concatenate([f[:1], f]), np.concatenate([h[:1], h])), "twice"),
    (lambda f, h: (f - f[0], h), "not above zero"),
    (lambda f, h: (f, np.where(np.arange(h.size) == 9, np.nan, h)), "NaN"),
    (lambda f, h: (f, 1 / h), "not a low-pass"),
    (lambda f, h: (f[f < 2e6], h[f < 2e6]), "never falls"),
    (lambda f, h: (f[f > 2e6], h[f > 2e6]), "decade"),
], ids=["real", "short", "lengths", "repeat", "zero", "nan", "high-pass", "no fall", "no flat"])
def test_garbled_records_fail(run_deck, change, message):
    f, h = change(*record(run_deck("biquad_ac.cir")))
    with pytest.raises(ValueError, match=message):
        response.q_factor(f, h)
