import numpy as np
import pytest

from model import fit
from model.fit import FitError

CODES = list(range(0, 64, 9))

# An ASCII record whose values stop part-way through a point.
GARBLED = """Title: * node records cut short
Date: Thu Jan  1 00:00:00 1970
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 10
Variables:
	0	frequency	frequency grid=3
	1	node1	notype
Values:
 0	2.000000e+06,0.000000e+00
	2.0e-05,4.27e-05
	2.0e-05,3.7
"""


@pytest.fixture
def bad_records(tmp_path):
    """{name: path} of an empty and a garbled raw record, written for the test."""
    (tmp_path / "model_empty.raw").write_text("")
    (tmp_path / "model_garbled.raw").write_text(GARBLED)
    return {name: tmp_path / name for name in ("model_empty.raw", "model_garbled.raw")}


# TRANSCONDUCTOR AND LOADS

@pytest.fixture(scope="module")
def blocks(run_deck):
    folder = run_deck("model_blocks.cir")
    return fit.blocks(folder / "model_input.raw", folder / "model_output.raw", folder / "model_ac.raw", 1.2)


def test_planted_transconductor(blocks):
    assert blocks["g"] == pytest.approx(436e-6, rel=1e-3)
    assert blocks["a2"] == pytest.approx(0.3, rel=1e-2)
    assert blocks["a3"] == pytest.approx(-2.5, rel=1e-2)
    assert blocks["a5"] == pytest.approx(4, rel=1e-2)
    assert blocks["go"] == pytest.approx(8e-6, rel=1e-3)
    assert blocks["ao"] == pytest.approx(1.6, rel=1e-2)
    assert blocks["kg"] == pytest.approx(-12, rel=1e-2)
    assert blocks["kg4"] == pytest.approx(30, rel=1e-2)
    assert blocks["tau_g"] == pytest.approx(0.29e-9, rel=1e-2)
    assert blocks["cin"] == pytest.approx(0.35e-12, rel=1e-3)


def test_planted_loads(blocks):
    planted = {"g1c": 920e-6, "b1c": 0.31, "a1c": -0.18, "g1d": -16e-6, "k1d": 34e-6, "k1d5": 50e-6,
               "g2c": 1150e-6, "b2c": 0.32, "a2c": -0.17, "g2d": 630e-6, "k2d": -6e-6, "k2d5": -20e-6}
    for key, value in planted.items():
        assert blocks[key] == pytest.approx(value, rel=2e-2), key


def test_planted_reference(blocks):
    assert blocks["trip_fraction"] == pytest.approx(0.52 / 1.2, rel=1e-6)
    assert blocks["gref"] == pytest.approx(90e-6, rel=1e-3)
    assert blocks["cref"] == pytest.approx(0.6e-12, rel=1e-3)


def test_differential_load_of_either_sign(run_deck):
    folder = run_deck("model_blocks.cir", d1g="16u", d1k="-34u")
    flipped = fit.blocks(folder / "model_input.raw", folder / "model_output.raw", folder / "model_ac.raw", 1.2)
    assert flipped["g1d"] == pytest.approx(16e-6, rel=1e-3)
    assert flipped["k1d"] == pytest.approx(-34e-6, rel=1e-2)


def test_cubic_sign_and_size():
    v = np.linspace(-0.3, 0.3, 121)
    for a2, a3 in ((0.3, -2.5), (-0.3, 2.5), (0, -0.05)):
        g, found_a2, found_a3 = fit.transconductor(v, 436e-6 * (v + a2 * v**2 + a3 * v**3))
        assert g == pytest.approx(436e-6, rel=1e-6)
        assert found_a2 == pytest.approx(a2, abs=1e-6)
        assert found_a3 == pytest.approx(a3, rel=1e-6)


def test_inverted_transconductor_fails():
    v = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(FitError, match="not positive"):
        fit.transconductor(v, -436e-6 * v)


def test_lag_planted_and_leading_fails():
    f = np.linspace(2e6, 20e6, 10)
    lagging = 436e-6 / (1 + 2j * np.pi * f * 0.29e-9)
    assert fit.lag(f, lagging) == pytest.approx(0.29e-9, rel=1e-3)
    assert fit.lag(f, np.conj(lagging)) == pytest.approx(-0.29e-9, rel=1e-3)
    with pytest.raises(FitError):
        fit.lag(f[:1], lagging[:1])


def test_conductance_slope():
    v = np.linspace(-0.3, 0.3, 121)
    assert fit.conductance(v, 1e-7 + 8e-6 * v + 3e-6 * v**2, 0.2) == pytest.approx(8e-6, rel=1e-6)


@pytest.mark.parametrize("v, i", [
    ([], []),
    (np.linspace(-0.3, 0.3, 5), np.zeros(5)),
    (np.linspace(0, 0.3, 61), np.linspace(0, 0.3, 61)),
    (np.linspace(-0.3, 0.3, 121), np.full(121, np.nan)),
    (np.linspace(-0.3, 0.3, 121), np.zeros(120)),
])
def test_short_or_bad_sweeps_fail(v, i):
    with pytest.raises(FitError):
        fit.transconductor(v, i)


# NODE CAPACITANCE

@pytest.fixture(scope="module")
def nodes(run_deck):
    return fit.nodes(run_deck("model_node.cir") / "model_node.raw", CODES)


def test_planted_node_one(nodes):
    node = nodes[1]
    assert node["c0"] == pytest.approx(3.4e-12, rel=2e-3)
    assert node["cu"] == pytest.approx(120e-15, rel=2e-3)
    assert node["c_fix"] == pytest.approx(1.9e-12, rel=1e-2)
    assert node["tau"] == pytest.approx(0.33e-9, rel=1e-2)
    assert node["g"] == pytest.approx(20e-6, rel=1e-2)
    assert node["worst"] < 1e-16


def test_planted_node_two(nodes):
    node = nodes[2]
    assert node["c0"] == pytest.approx(2.9e-12, rel=2e-3)
    assert node["cu"] == pytest.approx(121e-15, rel=2e-3)
    assert node["c_fix"] == pytest.approx(1.4e-12, rel=1e-2)
    assert node["tau"] == pytest.approx(0.32e-9, rel=1e-2)
    assert node["g"] == pytest.approx(640e-6, rel=1e-2)


def admittance(codes, frequency, c0=3.4e-12, cu=120e-15, extra=None):
    omega = 2 * np.pi * np.asarray(frequency)
    capacitance = c0 + cu * np.asarray(codes, dtype=float)
    if extra:
        capacitance[extra[0]] += extra[1]
    switched = capacitance - 1.9e-12
    return np.array([20e-6 + 1j * omega * 1.9e-12 + 1j * omega * s / (1 + 1j * omega * 0.33e-9) for s in switched])


@pytest.mark.parametrize("where", [0, -1])
def test_worst_code_at_either_end(where):
    frequency = np.linspace(2e6, 20e6, 10)
    node = fit.node(CODES, frequency, admittance(CODES, frequency, extra=(where, 40e-15)))
    assert node["worst_code"] == CODES[where]
    assert node["worst"] == pytest.approx(40e-15 * (1 - 1 / len(CODES)), rel=0.3)


def test_codes_in_either_order():
    frequency = np.linspace(2e6, 20e6, 10)
    backwards = CODES[::-1]
    node = fit.node(backwards, frequency, admittance(backwards, frequency))
    assert node["c0"] == pytest.approx(3.4e-12, rel=2e-3)
    assert node["cu"] == pytest.approx(120e-15, rel=2e-3)


def test_falling_capacitance_fails():
    frequency = np.linspace(2e6, 20e6, 10)
    with pytest.raises(FitError, match="falls with the code"):
        fit.node(CODES, frequency, admittance(CODES, frequency, c0=11e-12, cu=-120e-15))


def test_wrong_count_of_plots_fails(run_deck):
    with pytest.raises(FitError, match="plots for"):
        fit.nodes(run_deck("model_node.cir") / "model_node.raw", CODES[:-1])


@pytest.mark.parametrize("name", ["model_empty.raw", "model_garbled.raw"])
def test_empty_or_garbled_records_fail(name, bad_records):
    record = bad_records[name]
    with pytest.raises(FitError):
        fit.nodes(record, CODES)
    with pytest.raises(FitError):
        fit.blocks(record, record, record, 1.2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        fit.nodes(tmp_path / "model_node.raw", CODES)


# RESPONSE CORNER

def butterworth(f, corner):
    s = 1j * np.asarray(f) / corner
    return 1 / (s * s + np.sqrt(2) * s + 1)


@pytest.mark.parametrize("corner", [7e6, 10e6, 13e6])
def test_butterworth_corner(corner):
    f = np.logspace(5, 8, 601)
    exact = corner * (10**0.3 - 1) ** 0.25  # 3 dB, not 3.01 dB
    assert fit.corner_frequency(f, 0.98 * butterworth(f, corner)) == pytest.approx(exact, rel=2e-4)


def test_first_falling_crossing_after_peaking():
    f = np.logspace(5, 8, 601)
    s = 1j * f / 10e6
    peaked = 1 / (s * s + s / 2 + 1)
    corner = f[np.nonzero(np.abs(peaked) < 10 ** (-3 / 20))[0][0]]
    assert fit.corner_frequency(f, peaked) == pytest.approx(corner, rel=2e-2)


def test_response_that_never_falls_fails():
    f = np.logspace(5, 8, 601)
    with pytest.raises(FitError, match="never falls"):
        fit.corner_frequency(f, np.ones(f.size, dtype=complex))


def test_frequencies_out_of_order_fail():
    f = np.logspace(5, 8, 601)[::-1]
    with pytest.raises(FitError, match="do not rise"):
        fit.corner_frequency(f, butterworth(f, 10e6))


# NOISE
def test_noise_density_planted_white_and_flicker():
    f = np.logspace(4, 8, 21)
    white, flicker = fit.noise_density(f, 3.1e-24 + 2.2e-19 / f)
    assert white == pytest.approx(3.1e-24, rel=1e-6)
    assert flicker == pytest.approx(2.2e-19, rel=1e-6)
    # Either order of the frequencies gives the same terms.
    assert fit.noise_density(f[::-1], (3.1e-24 + 2.2e-19 / f)[::-1]) == pytest.approx((white, flicker), rel=1e-6)


def test_noise_density_white_only():
    f = np.logspace(4, 8, 21)
    white, flicker = fit.noise_density(f, np.full_like(f, 5e-24))
    assert white == pytest.approx(5e-24, rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("f, s", [
    ([1e4, 1e5], [1e-24, 1e-24]),
    ([1e4, 1e5, 1e6], [1e-24, -1e-24, 1e-24]),
    ([1e4, 1e4, 1e6], [1e-24, 1e-24, 1e-24]),
    ([1e4, 1e5, 1e6], [1e-24, float("nan"), 1e-24]),
    ([], []),
])
def test_noise_density_garbled_input(f, s):
    with pytest.raises(FitError):
        fit.noise_density(np.array(f, dtype=float), np.array(s, dtype=float))


def test_noise_density_rising_with_frequency_fails():
    f = np.logspace(4, 8, 21)
    with pytest.raises(FitError):
        fit.noise_density(f, 1e-30 * f)


def test_noise_planted_resistors(run_deck):
    folder = run_deck("model_blocks.cir")
    card = fit.noise([folder / f"model_noise_{name}.raw" for name in ("gm", "load1", "load2")])
    four_kt = 4 * 1.380649e-23 * 300.15
    assert card["nw_g"] == pytest.approx(four_kt / 1e3, rel=1e-3)
    assert card["nw_1"] == pytest.approx(four_kt / 2e3, rel=1e-3)
    assert card["nw_2"] == pytest.approx(four_kt / 500, rel=1e-3)
    assert all(card[f"nf_{key}"] < 1e-6 * card[f"nw_{key}"] * 1e4 for key in ("g", "1", "2"))


def test_noise_garbled_and_missing_records(run_deck, bad_records):
    folder = run_deck("model_blocks.cir")
    with pytest.raises(FitError):
        fit.noise([folder / "model_noise_gm.raw", folder / "model_noise_load1.raw"])
    with pytest.raises(FitError):
        fit.noise([bad_records["model_garbled.raw"], folder / "model_noise_load1.raw", folder / "model_noise_load2.raw"])
    with pytest.raises(FitError):
        fit.noise([bad_records["model_empty.raw"]] * 3)


def test_output_conductance_planted_cubic_and_sign():
    v = np.linspace(-0.3, 0.3, 121)
    go, ao = fit.output_conductance(v, 8e-6 * (v + 1.6 * v**3 / 4))
    assert go == pytest.approx(8e-6, rel=1e-6)
    assert ao == pytest.approx(1.6, rel=1e-6)
    assert fit.output_conductance(v[::-1], (8e-6 * (v - 1.6 * v**3 / 4))[::-1])[1] == pytest.approx(-1.6, rel=1e-6)
    with pytest.raises(FitError, match="not positive"):
        fit.output_conductance(v, -8e-6 * v)
