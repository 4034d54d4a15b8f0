import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tests" / "logic"
sys.path.insert(0, str(LOGIC))

from sar_model import DONE_EDGE, RESET_CODE, code_of, expected_cycles, nearest_codes  # noqa: E402


# NEAREST CODE
def test_nearest_code_known_answers():
    assert nearest_codes(50.3, 30) == (20,)
    assert nearest_codes(50.7, 30) == (21,)
    assert nearest_codes(70.0, 30) == (40,)
    assert nearest_codes(48.2, 45) == (3,)
    assert nearest_codes(12.0, 30) == (0,)
    assert nearest_codes(200.0, 30) == (63,)
    assert nearest_codes(31.0, 30, bits=4) == (1,)
    assert nearest_codes(60.0, 30, bits=4) == (15,)


def test_nearest_code_either_side_of_a_half():
    for code in (0, 7, 31, 32, 62):
        half = 30 + code + 0.5
        assert nearest_codes(half - 1 / 16, 30) == (code,)
        assert nearest_codes(half + 1 / 16, 30) == (code + 1,)
        assert nearest_codes(half, 30) == (code, code + 1)


def test_nearest_code_slack_takes_the_neighbour():
    assert nearest_codes(50.49, 30) == (20,)
    assert nearest_codes(50.49, 30, slack=0.05) == (20, 21)
    assert nearest_codes(50.51, 30, slack=0.05) == (20, 21)
    assert nearest_codes(50.2, 30, slack=0.05) == (20,)


@pytest.mark.parametrize("target, fixed, slack, bits", [
    (float("nan"), 30, 0, 6), (50.0, float("inf"), 0, 6), ("50", 30, 0, 6), (None, 30, 0, 6),
    (50.0, 30, -0.1, 6), (50.0, 30, 0, 0), (50.0, 30, 0, 6.0), (50.0, 30, 0, True),
])
def test_nearest_code_garbled_input(target, fixed, slack, bits):
    with pytest.raises(ValueError):
        nearest_codes(target, fixed, slack, bits)


# SEQUENCE
def test_sequence_all_kept():
    states = expected_cycles([1] * 6, hold=3)
    assert len(states) == DONE_EDGE + 1 + 3
    assert [state["done"] for state in states].index(1) == DONE_EDGE == 20
    assert [edge for edge, state in enumerate(states) if state["window"]] == [3, 6, 9, 12, 15, 18]
    assert [edge for edge, state in enumerate(states) if state["strobe_en"]] == [3, 6, 9, 12, 15, 18]
    assert [edge for edge, state in enumerate(states) if not state["preset"]] == [
        3, 4, 6, 7, 9, 10, 12, 13, 15, 16, 18, 19]
    assert [states[edge]["code"] for edge in (3, 6, 9, 12, 15, 18)] == [32, 48, 56, 60, 62, 63]
    assert all(state["code"] == 63 and state["done"] == 1 for state in states[DONE_EDGE:])


def test_sequence_all_cleared():
    states = expected_cycles([0] * 6)
    assert [states[edge]["code"] for edge in (3, 6, 9, 12, 15, 18)] == [32, 16, 8, 4, 2, 1]
    assert states[0]["code"] == states[2]["code"] == RESET_CODE
    assert states[-1]["code"] == 0


def test_sequence_both_orders():
    assert code_of([1, 0, 1, 0, 1, 0]) == 42
    assert code_of([0, 1, 0, 1, 0, 1]) == 21
    assert code_of([1, 0, 0, 0, 0, 0]) == 32
    assert code_of([0, 0, 0, 0, 0, 1]) == 1


def test_sequence_decisions_are_the_code_bits():
    for code in range(64):
        assert code_of([(code >> bit) & 1 for bit in range(5, -1, -1)]) == code


@pytest.mark.parametrize("decisions, hold", [
    ([1] * 5, 0), ([1] * 7, 0), ([1, 0, 2, 0, 1, 0], 0), (["1"] * 6, 0), ([None] * 6, 0),
    ([0.5] * 6, 0), ([1] * 6, -1), ([1] * 6, 1.5),
])
def test_sequence_garbled_input(decisions, hold):
    with pytest.raises(ValueError):
        expected_cycles(decisions, hold)


# RUNNERS
def run(script, *arguments):
    return subprocess.run([sys.executable, str(LOGIC / script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=600)


def test_gate_reset_passes_a_reset_design(tmp_path):
    done = run("gate_reset.py", ROOT / "rtl" / "cal_sar.sv", "--work", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "unknown_outputs = 0" in done.stdout


def test_gate_reset_counts_an_unreset_output(tmp_path):
    done = run("gate_reset.py", ROOT / "tests" / "cases" / "cal_sar_unreset.v", "--work", tmp_path)
    assert done.returncode == 1, done.stderr
    assert "unknown_outputs = 5" in done.stdout


def test_gate_reset_missing_netlist(tmp_path):
    done = run("gate_reset.py", tmp_path / "absent.v", "--work", tmp_path)
    assert done.returncode == 2
    assert "unknown_outputs" not in done.stdout


def test_bench_garbled_rtl(tmp_path):
    garbled = tmp_path / "cal_sar.sv"
    garbled.write_text((ROOT / "rtl" / "cal_sar.sv").read_text()[:400])
    done = run("run_bench.py", "--rtl", garbled, "--work", tmp_path / "work")
    assert done.returncode == 2
    assert "did not run" in done.stderr
    assert "failures =" not in done.stdout


def test_bench_missing_rtl(tmp_path):
    done = run("run_bench.py", "--rtl", tmp_path / "absent.sv", "--work", tmp_path / "work")
    assert done.returncode == 2
    assert "failures =" not in done.stdout
