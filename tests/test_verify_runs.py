import pytest

from verify import runs

# A values.csv and a table.md as signoff sim left them (build/sim/verify_try*, a comparator run
# and a code_table run), with a row of --at values added.
VALUES = """row,where,value,unit,netlist
comparator_offset,"tt_27c_1v20, sigma of 2 samples",1.8299145679648545,mV,schematic
long_comparator_offset,tt_27c_1v20,-0.012207,mV,schematic
long_comparator_offset_samples,tt_27c_1v20 sample 1,1.01318,mV,schematic
long_comparator_offset_samples,tt_27c_1v20 sample 2,-1.57471,mV,schematic
long_comparator_offset_samples,ss_0c_1v14 sample 1,0.720215,mV,schematic
bank_step,tt_27c_1v20,1.7705,%,schematic
long_threshold,ff_0c_1v26 code=59.0 ref_cm=-0.05,49.7,mV,schematic
long_threshold,ff_0c_1v26 code=59.0 ref_cm=0.05,49.9,mV,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Corner step between the calibrated code and the next, .ac of the filter | at most 3 | 1.7705 | % | tt_27c_1v20 | 1.7705 | 1.7705 | met on the schematic |
| long_offset | no limit | 0.012207 | mV | tt_27c_1v20 vdd=1.1 | -0.012207 | 0.012207 | measured on the schematic (stretch) |
| probe_x | no limit |  |  |  |  |  | not measured (stretch) |
"""


def test_folder_names_follow_signoff():
    assert runs.folder_name("tt_27c_1v20") == "tt_27c_1v20"
    assert runs.folder_name("ss_85c_1v14", [("code_step", 21)]) == "ss_85c_1v14_code_step_21.0"
    assert runs.folder_name("ff_0c_1v26", [("ref_cm", -0.05), ("code", 5)], 3) == "ff_0c_1v26_code_5.0_ref_cm_-0.05_sample_3"


@pytest.mark.parametrize("text, expected", [
    ("tt_27c_1v20", ("tt_27c_1v20", (), None, "")),
    ("tt_27c_1v20 sample 12", ("tt_27c_1v20", (), 12, "")),
    ("ff_0c_1v26 ref_cm=-0.05 code=59.0 sample 3", ("ff_0c_1v26", (("code", 59.0), ("ref_cm", -0.05)), 3, "")),
    ("tt_27c_1v20 vdd=1.1, sigma of 2 samples", ("tt_27c_1v20", (("vdd", 1.1),), None, "sigma of 2 samples")),
])
def test_where_of_known_forms(text, expected):
    assert runs.where_of(text) == expected


@pytest.mark.parametrize("text", ["", "code=3.0 tt_27c_1v20", "tt_27c_1v20 code", "tt_27c_1v20 code=x", "tt_27c_1v20 sample x"])
def test_where_of_garbled_forms(text):
    with pytest.raises(ValueError):
        runs.where_of(text)


def simulation(tmp_path, monkeypatch, values=VALUES, table=TABLE, returncode=1):
    monkeypatch.setattr(runs.Simulation, "out", property(lambda self: tmp_path))
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    if values is not None:
        (folder / "values.csv").write_text(values)
    if table is not None:
        (folder / "table.md").write_text(table)
    done = runs.Simulation("test", ["comparator"], ["tt_27c_1v20"])
    done.returncode = returncode
    return done


def test_figures_of_known_values(tmp_path, monkeypatch):
    done = simulation(tmp_path, monkeypatch)
    done.check()
    assert done.figures("comparator", "tt_27c_1v20", needed=["offset_mv"]) == {"offset_mv": -0.012207}
    assert done.figures("comparator", "tt_27c_1v20", sample=2)["offset_mv"] == -1.57471
    assert done.figures("comparator", "ss_0c_1v14", sample=1)["offset_mv"] == 0.720215
    assert done.figures("code_table", "tt_27c_1v20") == {"step_pct": 1.7705}


def test_figures_match_the_at_values_in_any_order(tmp_path, monkeypatch):
    done = simulation(tmp_path, monkeypatch)
    found = done.figures("long_reference_cm", "ff_0c_1v26", [("ref_cm", 0.05), ("code", 59)], needed=["threshold_mv"])
    assert found["threshold_mv"] == 49.9
    assert done.figures("long_reference_cm", "ff_0c_1v26", [("code", 59), ("ref_cm", -0.05)])["threshold_mv"] == 49.7


@pytest.mark.parametrize("corner, sample, changes", [
    ("ss_0c_1v14", None, ()),
    ("tt_27c_1v20", 3, ()),
    ("tt_27c_1v20", None, (("vdd", 1.1),)),
])
def test_a_figure_that_no_run_left_fails(tmp_path, monkeypatch, corner, sample, changes):
    done = simulation(tmp_path, monkeypatch)
    with pytest.raises(runs.Failure, match="no value for offset_mv"):
        done.figures("comparator", corner, changes, sample, needed=["offset_mv"])


def test_a_statistic_is_not_a_sample(tmp_path, monkeypatch):
    done = simulation(tmp_path, monkeypatch, values="row,where,value,unit,netlist\n"
                      'comparator_offset,"tt_27c_1v20, sigma of 2 samples",1.83,mV,schematic\n')
    with pytest.raises(runs.Failure):
        done.figures("comparator", "tt_27c_1v20", sample=1, needed=["offset_mv"])


@pytest.mark.parametrize("values, message", [
    (None, "missing"),
    ("", "header"),
    ("row,where,value\nbank_step,tt_27c_1v20,1.7\n", "header"),
    ("row,where,value,unit,netlist\nbank_step,tt_27c_1v20,1.7,%\n", "4 fields"),
    ("row,where,value,unit,netlist\nbank_step,tt_27c_1v20,none,%,schematic\n", "line 2"),
    ("row,where,value,unit,netlist\nbank_step,tt_27c_1v20,nan,%,schematic\n", "finite"),
    ("row,where,value,unit,netlist\nbank_step,tt_27c_1v20 code,1.7,%,schematic\n", "NAME=VALUE"),
])
def test_garbled_values_fail(tmp_path, monkeypatch, values, message):
    done = simulation(tmp_path, monkeypatch, values=values)
    with pytest.raises(runs.Failure, match=message):
        done.check()


def test_statuses_of_a_known_table(tmp_path, monkeypatch):
    statuses = simulation(tmp_path, monkeypatch).statuses()
    assert statuses["long_offset"] == "measured on the schematic (stretch)"
    assert statuses["probe_x"] == "not measured (stretch)"
    assert len(statuses) == 3


@pytest.mark.parametrize("table", [None, "", "| Row | Limit |\n|---|---|\n", TABLE + "| short | row |\n"])
def test_garbled_tables_fail(tmp_path, monkeypatch, table):
    with pytest.raises(runs.Failure):
        simulation(tmp_path, monkeypatch, table=table).statuses()


@pytest.mark.parametrize("returncode", [None, 2, -9])
def test_check_fails_a_command_that_did_not_finish(tmp_path, monkeypatch, returncode):
    with pytest.raises(runs.Failure):
        simulation(tmp_path, monkeypatch, returncode=returncode).check()


def test_check_takes_a_missed_row_as_a_result(tmp_path, monkeypatch):
    simulation(tmp_path, monkeypatch, returncode=1).check()
    simulation(tmp_path, monkeypatch, returncode=0).check()


def test_every_long_figure_has_a_row():
    # (figure, whether the row holds samples) that the long runs read
    needed = {("calibrate.code", False), ("calibrate.code", True), ("calibrate.fc_mhz", False), ("calibrate.fc_mhz", True),
              ("calibrate.fc_untrimmed_mhz", False), ("calibrate.fc_untrimmed_mhz", True), ("code_table.code", False),
              ("code_table.trim_code", False), ("long_reference_cm.threshold_mv", False), ("long_reference_cm.threshold_mv", True),
              ("long_reference_cm.latch_flips", True), ("long_filter_mc.fc_mhz", True), ("long_code_point.ramp_mv", False),
              ("long_code_point.step_mv", False), ("comparator.offset_mv", True), ("replica_offset.offset_mv", True)}
    held = {(figure, "samples" in row) for figure, rows in runs.config_rows(runs.CONFIG).items() for row in rows
            if "statistic" not in row}
    assert needed <= held, needed - held
