import math

import pytest

from verify import runs

LOG = """
Circuit: * run at ss, 1.14 V, 85 C
No. of Data Rows : 1367
t_release           =  1.000050e-06
code = 2.7000000000e+01
idle                =  -1.102702e-03 from=  4.250000e-06 to=  4.500000e-06
code = 2.6000000000e+01
Note: Simulation executed from .control section
"""

OUTPUT = """code_table tt_27c_1v20 code_step=21.0: trim_code=27.411, fc_trim_mhz=9.8999, span_ratio=3.0307
code_table ss_85c_1v14 code_step=21.0: trim_code=5.1687, fc_trim_mhz=9.9257
calibrate ff_0c_1v26 mismatch: code=56..58(sigma 1), c3=1.26, fc_mhz=9.7182..10.047(sigma 0.165)
row bank_step, met on the schematic: 2.8951 % (at most 3) at ss_85c_1v14 code_step=21.0
row span_at_node, missed on the schematic: 2.9 (at least 3) at tt_27c_1v20
Not a sign-off. Schematic of bank; runs in build/signoff/x/spec
"""


def test_folder_names_follow_signoff():
    assert runs.folder_name("tt_27c_1v20") == "tt_27c_1v20"
    assert runs.folder_name("ss_85c_1v14", [("code_step", 21)]) == "ss_85c_1v14_code_step_21.0"
    assert runs.folder_name("ff_0c_1v26", [("vref_cm", -0.05), ("code", 5)], 3) == "ff_0c_1v26_code_5.0_vref_cm_-0.05_sample_3"


def test_figures_of_a_known_log():
    found = runs.read_figures(LOG)
    assert found["code"] == 26.0
    assert found["t_release"] == pytest.approx(1.00005e-6)
    assert found["idle"] == pytest.approx(-1.102702e-3)
    assert "rows" not in found and "circuit" not in found


def test_a_failed_measure_reads_as_nan():
    assert math.isnan(runs.read_figures("strobe_time = failed\n")["strobe_time"])


def test_summaries_and_rows_of_a_known_output():
    assert runs.summary_faults(OUTPUT, ["code_table", "calibrate"]) == []
    rows = runs.judged_rows(OUTPUT)
    assert [(name, status) for name, status, _ in rows] == [("bank_step", "met on the schematic"), ("span_at_node", "missed on the schematic")]


@pytest.mark.parametrize("line", [
    "code_table tt_27c_1v20: ngspice: Timestep too small; see build/signoff/x/run.log",
    "calibrate ss_85c_1v14 mismatch: 1 of 3 runs failed: the measure t_done found nothing",
    "code_table tt_27c_1v20: trim_code=none, fc_trim_mhz=9.9",
])
def test_a_failed_run_is_a_fault(line):
    assert runs.summary_faults(OUTPUT + line + "\n", ["code_table", "calibrate"]) == [line]


def simulation(output, returncode):
    done = runs.Simulation("test", ["code_table"], ["tt_27c_1v20"])
    done.output, done.returncode = output, returncode
    return done


def test_check_takes_a_missed_row_as_a_result():
    simulation(OUTPUT, 1).check()


@pytest.mark.parametrize("output, returncode", [
    (OUTPUT, 2),
    (OUTPUT.replace("missed", "met"), 1),
    (OUTPUT + "code_table ff_0c_1v26: ngspice: no such vector\n", 1),
    ("SIGNOFF ERROR: there is no bench code_table\n", 2),
    (OUTPUT + "row bank_range, not measured: bank has no figure\n", 1),
])
def test_check_fails_a_broken_command(output, returncode):
    with pytest.raises(runs.Failure):
        simulation(output, returncode).check()


def test_check_fails_a_command_not_run():
    with pytest.raises(runs.Failure):
        runs.Simulation("test", ["bank"], ["tt_27c_1v20"]).check()


def test_figures_need_their_log(tmp_path, monkeypatch):
    done = runs.Simulation("test", ["bank"], ["tt_27c_1v20"])
    monkeypatch.setattr(runs.Simulation, "out", property(lambda self: tmp_path))
    with pytest.raises(runs.Failure):
        done.figures("bank", "tt_27c_1v20")
    folder = tmp_path / "spec" / "bank" / "tt_27c_1v20"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("range_ratio = 3.9\nc_full_pf = failed\n")
    assert done.figures("bank", "tt_27c_1v20", needed=["range_ratio"])["range_ratio"] == 3.9
    with pytest.raises(runs.Failure):
        done.figures("bank", "tt_27c_1v20", needed=["c_full_pf"])
    with pytest.raises(runs.Failure):
        done.figures("bank", "tt_27c_1v20", needed=["c_empty_pf"])
