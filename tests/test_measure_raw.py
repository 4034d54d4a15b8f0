import numpy as np
import pytest

from measure import raw
from measure.raw import RawFileError

TAU = 1e3 * 10e-12  # R1 * C1 of the deck


@pytest.fixture(scope="module")
def folder(run_deck):
    return run_deck("raw_formats.cir")


def damaged(tmp_path, data, name="damaged.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# GOOD FILES

def test_binary_and_ascii_read_the_same(folder):
    binary, ascii = raw.read(folder / "tran.raw"), raw.read(folder / "tran_ascii.raw")
    assert list(binary.vectors) == list(ascii.vectors) == ["time", "v(a)", "v(in)", "vd"]
    assert binary.plotname == ascii.plotname == "Transient Analysis"
    assert binary.scale == ascii.scale == "time"
    for name in binary.vectors:
        assert binary.vector(name).dtype == np.float64
        np.testing.assert_allclose(binary.vector(name), ascii.vector(name), rtol=1e-14, atol=1e-300)


def test_rc_charges_as_expected(folder):
    plot = raw.read(folder / "tran.raw")
    t, a = plot.vector("time"), plot.vector("v(a)")
    late = (t > 15e-9) & (t < 100e-9)
    # after the 1 ns edge at 10 ns the capacitor approaches 1 V with time constant TAU
    expected = 1 - (TAU / 1e-9) * (np.exp(1e-9 / TAU) - 1) * np.exp(-(t[late] - 10e-9) / TAU)
    np.testing.assert_allclose(a[late], expected, atol=1e-3)


@pytest.mark.parametrize("kind", ["", "_ascii"])
def test_vectors_in_another_order_read_the_same(folder, kind):
    forward, reversed_ = raw.read(folder / f"tran{kind}.raw"), raw.read(folder / f"tran_reversed{kind}.raw")
    assert list(reversed_.vectors) == ["time", "vd", "v(in)", "v(a)"]
    assert set(forward.vectors) == set(reversed_.vectors)
    for name in forward.vectors:
        np.testing.assert_array_equal(forward.vector(name), reversed_.vector(name))


def test_let_vector_by_its_plain_name(folder):
    plot = raw.read(folder / "tran.raw")
    np.testing.assert_allclose(plot.vector("vd"), plot.vector("v(in)") - plot.vector("v(a)"), atol=1e-15)


def test_names_in_any_case(folder):
    plot = raw.read(folder / "tran.raw")
    np.testing.assert_array_equal(plot.vector("V(A)"), plot.vector("v(a)"))


def test_scalar_keeps_its_own_length(folder):
    plot = raw.read(folder / "scalar.raw")
    np.testing.assert_array_equal(plot.vector("gain"), [2.5])
    assert plot.vector("v(a)").size == plot.vector("time").size


@pytest.mark.parametrize("kind", ["", "_ascii"])
def test_ac_plot_is_complex(folder, kind):
    plot = raw.read(folder / f"ac{kind}.raw")
    assert plot.plotname == "AC Analysis" and plot.scale == "frequency"
    f, a = plot.vector("frequency"), plot.vector("v(a)")
    assert f.dtype == np.float64 and a.dtype == np.complex128
    np.testing.assert_allclose(a, 1 / (1 + 2j * np.pi * f * TAU), rtol=1e-9)


@pytest.mark.parametrize("kind", ["", "_ascii"])
def test_file_of_two_plots(folder, kind):
    path = folder / f"two_plots{kind}.raw"
    plots = raw.read_all(path)
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert raw.read(path).plotname == "AC Analysis"
    assert raw.read(path, plot="transient analysis").scale == "time"
    assert raw.read(path, plot=0).scale == "time"
    np.testing.assert_array_equal(raw.read(path, plot=0).vector("v(tran1.v(a))"),
                                  raw.read(folder / f"tran{kind}.raw").vector("v(a)"))
    with pytest.raises(RawFileError, match="no plot named 'noise analysis'"):
        raw.read(path, plot="noise analysis")
    with pytest.raises(RawFileError, match="no plot 2"):
        raw.read(path, plot=2)


# MISSING THINGS

def test_missing_vector(folder):
    plot = raw.read(folder / "tran.raw")
    with pytest.raises(RawFileError, match=r"no vector 'v\(out\)'; it has time, v\(a\), v\(in\), vd"):
        plot.vector("v(out)")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("data", [b"", b"\n\n  \n"], ids=["zero_bytes", "blank_lines"])
def test_empty_file(tmp_path, data):
    with pytest.raises(RawFileError, match="empty file"):
        raw.read(damaged(tmp_path, data))


# TRUNCATED FILES

def cuts(data, marker):
    """Byte counts to keep: inside the header, at the data marker, inside and at the end of the data."""
    body = data.index(marker) + len(marker)
    return sorted({1, 7, 40, body - len(marker) - 3, body - 1, body, body + 1, body + 8, body + 101,
                   (body + len(data)) // 2, len(data) - 9, len(data) - 8, len(data) - 3})


@pytest.mark.parametrize("name", ["tran.raw", "ac.raw", "two_plots.raw"])
def test_truncated_binary(folder, tmp_path, name):
    data = (folder / name).read_bytes()
    for keep in cuts(data, b"Binary:\n") + [len(data) - 1]:
        with pytest.raises(RawFileError, match="truncated") as caught:
            raw.read(damaged(tmp_path, data[:keep]))
        assert str(tmp_path) in str(caught.value), keep


@pytest.mark.parametrize("name", ["tran_ascii.raw", "ac_ascii.raw", "two_plots_ascii.raw"])
def test_truncated_ascii(folder, tmp_path, name):
    data = (folder / name).read_bytes()
    assert data.endswith(b"\n\n")
    # the last two bytes end the last number's line and the file; dropping both leaves the last number unended
    for keep in cuts(data, b"Values:\n") + [len(data) - 2]:
        with pytest.raises(RawFileError, match="truncated"):
            raw.read(damaged(tmp_path, data[:keep]))


def test_truncated_second_plot(folder, tmp_path):
    data = (folder / "two_plots.raw").read_bytes()
    second = data.index(b"Title:", 10)
    for keep in (second + 3, second + 60, len(data) - 16):
        with pytest.raises(RawFileError, match="truncated"):
            raw.read(damaged(tmp_path, data[:keep]))


def test_ascii_without_final_blank_line_is_whole(folder, tmp_path):
    data = (folder / "tran_ascii.raw").read_bytes()
    plot = raw.read(damaged(tmp_path, data[:-1]))
    np.testing.assert_array_equal(plot.vector("v(a)"), raw.read(folder / "tran_ascii.raw").vector("v(a)"))


# GARBLED FILES

def replace_once(data, old, new):
    assert data.count(old) == 1, old
    return data.replace(old, new)


def points_line(data):
    start = data.index(b"No. Points:")
    return data[start:data.index(b"\n", start)]


GARBLES = {
    "points_not_a_count": (lambda d: replace_once(d, points_line(d), b"No. Points: many"), "is not a count"),
    "no_points_line": (lambda d: replace_once(d, points_line(d) + b"\n", b""), "lacks 'No. Points:'"),
    "too_many_variables": (lambda d: replace_once(d, b"No. Variables: 4", b"No. Variables: 5"), "but the list names 4"),
    "variable_index": (lambda d: replace_once(d, b"\t2\tv(in)", b"\t7\tv(in)"), "has index 7, expected 2"),
    "variable_line": (lambda d: replace_once(d, b"\t2\tv(in)\tvoltage", b"\t2"), "is not 'index name type'"),
    "marker_misspelt": (lambda d: replace_once(d, b"Binary:", b"Binery:"), "interrupts the 'Variables:' list"),
    "flags": (lambda d: replace_once(d, b"Flags: real", b"Flags: weird"), "neither real nor complex"),
    "no_variables_list": (lambda d: replace_once(d, b"Variables:\n", b""), "neither 'Key: value'"),
    "zero_points": (lambda d: replace_once(d, points_line(d), b"No. Points: 0"), "holds no points"),
    "fewer_points_than_data": (lambda d: replace_once(d, points_line(d), points_line(d)[:-1]), "do not start another plot"),
    "leading_junk": (lambda d: b"\x00\xff\x13junk\n" + d, "is not text"),
    "not_a_raw_file": (lambda d: b"Circuit: rc\nDoing analysis at TEMP = 27\nNo. of Data Rows : 216\n", "neither 'Key: value'"),
    "random_bytes": (lambda d: bytes(np.random.default_rng(7).integers(0, 256, 4000, dtype=np.uint8)), "garbled"),
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_garbled_binary(folder, tmp_path, garble):
    change, message = GARBLES[garble]
    with pytest.raises(RawFileError, match="garbled|holds no points|truncated") as caught:
        raw.read(damaged(tmp_path, change((folder / "tran.raw").read_bytes())))
    assert message in str(caught.value)


def test_garbled_ascii_value(folder, tmp_path):
    data = (folder / "tran_ascii.raw").read_bytes()
    at = data.index(b"\t", data.index(b"Values:\n") + 12) + 1
    with pytest.raises(RawFileError, match="not a number"):
        raw.read(damaged(tmp_path, data[:at] + b"x" + data[at + 1:]))


def test_garbled_ascii_numbering(folder, tmp_path):
    data = (folder / "tran_ascii.raw").read_bytes()
    with pytest.raises(RawFileError, match="point 3 of the Values block is numbered '9'"):
        raw.read(damaged(tmp_path, replace_once(data, b"\n 3\t", b"\n 9\t")))


def test_garbled_ascii_complex(folder, tmp_path):
    data = (folder / "ac_ascii.raw").read_bytes()
    at = data.index(b",", data.index(b"Values:\n"))
    with pytest.raises(RawFileError, match="not 're,im'"):
        raw.read(damaged(tmp_path, data[:at] + b";" + data[at + 1:]))
