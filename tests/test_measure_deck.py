import pytest

from measure import deck


@pytest.mark.parametrize("text, expected", [
    ("400n", 400e-9), ("3.5u", 3.5e-6), ("1meg", 1e6), ("2MEG", 2e6), ("5m", 5e-3),
    ("1e-9", 1e-9), (".5p", 0.5e-12), ("10", 10.0), ("-3k", -3e3), ("100nS", 100e-9),
])
def test_values_with_suffixes(text, expected):
    assert deck.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["{t_rise+1n}", "abc", "", "1..2n"])
def test_values_that_are_no_number_fail(text):
    with pytest.raises(ValueError):
        deck.value(text)


def test_parameters_from_a_deck():
    text = "title\n.param vin_step=0.04 t_release=1u\n* .param t_fall=9u\n.PARAM t_fall=3.5u t_rise = 400n\n"
    assert deck.parameters(text, ["t_rise", "t_fall"]) == pytest.approx({"t_rise": 400e-9, "t_fall": 3.5e-6})


def test_missing_and_repeated_parameters_fail():
    with pytest.raises(ValueError, match="no .param t_fall"):
        deck.parameters(".param t_rise=1n", ["t_rise", "t_fall"])
    with pytest.raises(ValueError, match="twice"):
        deck.parameters(".param t_rise=1n\n.param t_rise=2n", ["t_rise"])
    with pytest.raises(ValueError, match="not a SPICE number"):
        deck.parameters(".param t_rise={2*period}", ["t_rise"])


# FLAT DECKS
def test_flat_reads_includes_and_drops_the_title(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("* inner title kept\nr1 a b 1k\n")
    (tmp_path / "outer.spice").write_text(".include sub/inner.spice\nc1 a 0 1p\n")
    (tmp_path / "bench.sp").write_text("Bench title\n.include outer.spice\nad [a] [b] cosim\n"
                                       ".model cosim d_cosim sim_args=[\"$ROOT/build/rtl/cal_sar.vvp\"]\n")
    assert deck.flat(tmp_path / "bench.sp") == [
        "* inner title kept", "r1 a b 1k", "c1 a 0 1p", "ad [a] [b] cosim",
        ".model cosim d_cosim sim_args=[\"cal_sar.vvp\"]"]


def test_flat_missing_include_fails(tmp_path):
    (tmp_path / "bench.sp").write_text("Bench title\n.include nowhere.spice\n")
    with pytest.raises(FileNotFoundError):
        deck.flat(tmp_path / "bench.sp")
