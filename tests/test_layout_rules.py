import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load_module("layout_rules", SCRIPT)
cases = load_module("rule_layouts", ROOT / "tests" / "cases" / "rule_layouts.py")

SPACE_PREFIXES = ["m1_wide", "m1_10um", "m2_wide", "m2_10um", "m3_wide", "m3_10um",
                  "m4_wide", "m4_10um", "m5_wide", "m5_10um", "tm2_wide"]
FIGURES = ["lu_b_max_um", "lu_b_violations"] + [
    f"{prefix}_space_{kind}" for prefix in SPACE_PREFIXES for kind in ("violations", "min_um")]
TOLERANCE_UM = 0.01


def run_script(gds, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), *options],
                            capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    figures = {}
    for line in lines[:-1]:
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    return result.returncode, lines[-1] if lines else "", figures, result.stderr


def write(tmp_path, builder, *args, **kwargs):
    return builder(tmp_path / "case.gds", *args, **kwargs)


def assert_only(figures, failing):
    """Every violation count is zero except the ones named in failing."""
    for name in FIGURES:
        if name.endswith("_violations") and name not in failing:
            assert figures[name] == 0, name


# CLEAN LAYOUT
def test_clean_layout_passes(tmp_path):
    code, verdict, figures, stderr = run_script(write(tmp_path, cases.clean))
    assert (code, verdict) == (0, "rules: pass"), stderr
    assert list(figures) == FIGURES
    assert_only(figures, [])
    assert figures["lu_b_max_um"] == pytest.approx(6.0, abs=TOLERANCE_UM)
    assert figures["m1_wide_space_min_um"] == pytest.approx(0.25, abs=1e-6)
    assert figures["m3_wide_space_min_um"] == pytest.approx(0.26, abs=1e-6)
    assert figures["m2_wide_space_min_um"] == pytest.approx(0.70, abs=1e-6)
    assert figures["m2_10um_space_min_um"] == pytest.approx(0.70, abs=1e-6)
    assert figures["tm2_wide_space_min_um"] == pytest.approx(5.5, abs=1e-6)
    for name in ["m1_10um", "m3_10um", "m4_wide", "m4_10um", "m5_wide", "m5_10um"]:
        assert math.isinf(figures[f"{name}_space_min_um"]), name


# LU.B
@pytest.mark.parametrize("builder, args, kwargs, farthest, violations", [
    (cases.lu_tie_at, (25,), {}, 25.0, 1),
    (cases.lu_tie_at, (19,), {}, 19.0, 0),
    (cases.lu_tie_at, (15, 15), {}, 15 * math.sqrt(2), 1),
    (cases.lu_long_area, (), {}, 31.0, 1),
    (cases.lu_well_pplus, (), {}, 30.0, 1),
    (cases.lu_two_areas, (), {"swap": False}, 15.0, 0),
    (cases.lu_two_areas, (), {"swap": True}, 15.0, 0),
], ids=["tie_25um", "tie_19um", "tie_diagonal", "long_area", "pplus_in_well", "two_areas", "two_areas_swapped"])
def test_latchup_distance(tmp_path, builder, args, kwargs, farthest, violations):
    figures = rules.measure(write(tmp_path, builder, *args, **kwargs))
    assert figures["lu_b_max_um"] == pytest.approx(farthest, abs=TOLERANCE_UM)
    assert figures["lu_b_violations"] == violations
    assert rules.failed(figures) == (violations > 0)
    assert_only(figures, ["lu_b_violations"])


def test_latchup_failure_exits_nonzero(tmp_path):
    code, verdict, figures, _ = run_script(write(tmp_path, cases.lu_tie_at, 25))
    assert (code, verdict) == (1, "rules: fail")
    assert figures["lu_b_violations"] == 1


def test_nplus_without_any_tie_fails(tmp_path):
    drawing = cases.Drawing()
    drawing.n_area(0, 0, 1, 1)
    figures = rules.measure(drawing.write(tmp_path / "case.gds"))
    assert math.isinf(figures["lu_b_max_um"])
    assert figures["lu_b_violations"] == 1


# WIDE-METAL SPACING
INF = math.inf
SPACING_CASES = {
    "m1_wide_pair": (cases.wide_pair, ("m1", 0.5, 0.20, 2), "m1_wide", 1, 0.20),
    "m1_narrow_beside_wide": (cases.narrow_beside_wide, ("m1", 2), "m1_wide", 1, 0.20),
    "m1_narrow_short_run": (cases.narrow_beside_wide, ("m1", 0.8), "m1_wide", 0, INF),
    "m1_wide_short_run": (cases.wide_pair, ("m1", 0.5, 0.20, 0.8), "m1_wide", 0, INF),
    "m1_lines_0u25": (cases.wide_pair, ("m1", 0.25, 0.20, 2), "m1_wide", 0, INF),
    "m1_lines_0u30": (cases.wide_pair, ("m1", 0.30, 0.20, 2), "m1_wide", 0, INF),
    "m1_lines_0u31": (cases.wide_pair, ("m1", 0.31, 0.20, 2), "m1_wide", 1, 0.20),
    "m1_at_0u22": (cases.wide_pair, ("m1", 0.5, 0.22, 2), "m1_wide", 0, 0.22),
    "m2_wide_pair": (cases.wide_pair, ("m2", 0.5, 0.22, 2), "m2_wide", 1, 0.22),
    "m3_wide_pair": (cases.wide_pair, ("m3", 0.5, 0.22, 2), "m3_wide", 1, 0.22),
    "m4_wide_pair": (cases.wide_pair, ("m4", 0.5, 0.22, 2), "m4_wide", 1, 0.22),
    "m5_wide_pair": (cases.wide_pair, ("m5", 0.5, 0.22, 2), "m5_wide", 1, 0.22),
    "m3_narrow_beside_wide": (cases.narrow_beside_wide, ("m3", 2), "m3_wide", 1, 0.20),
    "m3_lines_0u38": (cases.wide_pair, ("m3", 0.38, 0.22, 2), "m3_wide", 0, INF),
    "m3_at_0u24": (cases.wide_pair, ("m3", 0.5, 0.24, 2), "m3_wide", 0, 0.24),
    "m1_10um_pair": (cases.wide_pair, ("m1", 12, 0.5, 12), "m1_10um", 1, 0.5),
    "m2_10um_pair": (cases.wide_pair, ("m2", 12, 0.5, 12), "m2_10um", 1, 0.5),
    "m3_10um_pair": (cases.wide_pair, ("m3", 12, 0.5, 12), "m3_10um", 1, 0.5),
    "m4_10um_pair": (cases.wide_pair, ("m4", 12, 0.5, 12), "m4_10um", 1, 0.5),
    "m5_10um_pair": (cases.wide_pair, ("m5", 12, 0.5, 12), "m5_10um", 1, 0.5),
    "m2_10um_short_run": (cases.wide_short_block, ("m2",), "m2_10um", 0, INF),
    "m2_lines_9um": (cases.wide_pair, ("m2", 9, 0.5, 20), "m2_10um", 0, INF),
    "tm2_pair": (cases.wide_pair, ("tm2", 6, 4, 60), "tm2_wide", 1, 4.0),
    "tm2_short_run": (cases.wide_pair, ("tm2", 6, 4, 45), "tm2_wide", 0, INF),
    "tm2_lines_4u5": (cases.wide_pair, ("tm2", 4.5, 4, 60), "tm2_wide", 0, INF),
    "tm2_in_inductor": (cases.tm2_in_inductor, (), "tm2_wide", 0, INF),
}


@pytest.mark.parametrize("name", list(SPACING_CASES))
def test_wide_metal_spacing(tmp_path, name):
    builder, args, prefix, violations, smallest = SPACING_CASES[name]
    figures = rules.measure(write(tmp_path, builder, *args))
    assert figures[f"{prefix}_space_violations"] == violations
    if math.isinf(smallest):
        assert math.isinf(figures[f"{prefix}_space_min_um"])
    else:
        assert figures[f"{prefix}_space_min_um"] == pytest.approx(smallest, abs=1e-6)
    assert_only(figures, [f"{prefix}_space_violations"])
    assert rules.failed(figures) == (violations > 0)


def test_10um_pair_also_meets_wide_rule(tmp_path):
    figures = rules.measure(write(tmp_path, cases.wide_pair, "m2", 12, 0.5, 12))
    assert figures["m2_wide_space_violations"] == 0
    assert figures["m2_wide_space_min_um"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_smallest_space_in_both_orders(tmp_path, swap):
    figures = rules.measure(write(tmp_path, cases.two_m1_pairs, swap=swap))
    assert figures["m1_wide_space_violations"] == 2
    assert figures["m1_wide_space_min_um"] == pytest.approx(0.20, abs=1e-6)


def test_spacing_failure_exits_nonzero(tmp_path):
    code, verdict, figures, _ = run_script(write(tmp_path, cases.wide_pair, "m3", 0.5, 0.22, 2))
    assert (code, verdict) == (1, "rules: fail")
    assert figures["m3_wide_space_violations"] == 1
    assert figures["m1_wide_space_violations"] == 0


# INPUTS THAT CANNOT BE CHECKED
def test_missing_file_fails(tmp_path):
    code, verdict, figures, stderr = run_script(tmp_path / "absent.gds")
    assert (code, verdict, figures) == (2, "rules: fail", {})
    assert "cannot read" in stderr


@pytest.mark.parametrize("keep", [0.5, 0.99, 0.0])
def test_truncated_gds_fails(tmp_path, keep):
    gds = cases.clean(tmp_path / "whole.gds")
    data = gds.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:int(len(data) * keep)])
    code, verdict, figures, _ = run_script(cut)
    assert (code, verdict, figures) == (2, "rules: fail", {})


def test_text_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n" * 20)
    code, verdict, _, _ = run_script(garbled)
    assert (code, verdict) == (2, "rules: fail")


@pytest.mark.parametrize("builder", [cases.empty, cases.wrong_layers], ids=["empty", "wrong_layers"])
def test_layout_without_needed_layers_fails(tmp_path, builder):
    code, verdict, figures, stderr = run_script(write(tmp_path, builder))
    assert (code, verdict, figures) == (2, "rules: fail", {})
    assert "no shapes" in stderr


def test_top_cell_choice(tmp_path):
    gds = write(tmp_path, cases.two_tops)
    assert run_script(gds)[:2] == (2, "rules: fail")
    assert run_script(gds, "--top", "missing_cell")[:2] == (2, "rules: fail")
    code, verdict, figures, _ = run_script(gds, "--top", cases.TOP)
    assert (code, verdict) == (0, "rules: pass")
    assert figures["lu_b_max_um"] == pytest.approx(5.0, abs=TOLERANCE_UM)
