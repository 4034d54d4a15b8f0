import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_parallel  # noqa: E402

FINGERS = """* cell, extracted
.subckt cell node plate gate vdd vss
X0 plate gate vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=0.28u l=0.13u pre_layout=0
X1 vss gate plate vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=0.28u l=0.13u pre_layout=0
X2 plate gate vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=0.5u l=0.13u pre_layout=0
X3 node plate cap_cmim l=9u w=9u
X4 node plate cap_cmim l=9u w=9u
X5 node vss cap_cmim l=9u w=9u
C0 node vss 1.5e-15
C1 plate vss 2e-16
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_in_both_orientations_merge_with_their_junctions():
    merged = devices(merge_parallel.merge(FINGERS))
    narrow = [words for words in merged if "w=0.28u" in words]
    assert len(narrow) == 1
    words = narrow[0]
    assert words[1:5] == ["plate", "gate", "vss", "vss"] and "m=2" in words
    values = dict(word.split("=") for word in words[6:])
    # on plate: 0.1p (drain of X0) and 0.4p (source of X1); on vss: 0.3p and 0.2p
    assert float(values["ad"]) == pytest.approx(0.25e-12)
    assert float(values["as"]) == pytest.approx(0.25e-12)
    assert float(values["pd"]) == pytest.approx(2.5e-6)
    assert float(values["ps"]) == pytest.approx(2.5e-6)


def test_unequal_devices_stay_apart_and_capacitors_merge():
    merged = devices(merge_parallel.merge(FINGERS))
    assert sum("w=0.5u" in words for words in merged) == 1
    caps = sorted((words[1], words[2], words[-1]) for words in merged if "cap_cmim" in words)
    assert caps == [("node", "plate", "m=2"), ("node", "vss", "m=1")]


def test_parasitic_capacitors_are_kept():
    text = merge_parallel.merge(FINGERS)
    assert "C0 node vss 1.5e-15" in text and "C1 plate vss 2e-16" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("text, message", [
    (FINGERS.replace("sg13_lv_nmos ad=0.2p", "nokit_nmos ad=0.2p"), "unknown device"),
    (FINGERS.replace(".ends\n", ""), "no .ends"),
    (FINGERS.replace("X5 node vss", "X5 node"), "two nets"),
    (FINGERS.replace("w=0.5u", "w=0.5u m=3"), "already multiplied"),
    (FINGERS.replace("ad=0.1p pd=1u as=0.3p ps=3u w=0.5u", "ad=0.1q pd=1u as=0.3p ps=3u w=0.5u"), "scale"),
    ("", "one subcircuit"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(merge_parallel.MergeError, match=message):
        merge_parallel.merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(Path(merge_parallel.__file__)), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()
