import tomllib

import pytest

from puddle.measure import cmfb_loop, gm_x3
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
RUN = CASES / "gm_cell_x3_run_tt_27.txt"
CMFB_RUN = CASES / "cmfb_x3_run_tt_27.txt"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "puddle.toml").read_text())["spec"]}
FIGURES = {"gain": 210.0, "terminated_gain": 1.98, "terminated_phase_deg": -0.01, "f0_hz": 1e7,
           "phase_bare_deg": -91.5, "phase_lead_deg": -90.03, "gm1_us": 105.0, "gm3_us": 52.5, "out_cm_mv": 2.4,
           "terminated_out_cm_mv": 2.3}
CMFB_FIGURES = {"gain_db": 46.0, "low_phase_deg": -2.0, "ugf_hz": 5.8e6, "ugf_phase_deg": -93.0, "decade_hz": 5.8e5,
                "decade_gain_db": 20.0, "break_gain_db": 37.0, "break_low_phase_deg": 70.0, "break_ugf_hz": 5.9e6,
                "break_ugf_phase_deg": -93.5, "break_decade_gain_db": 20.2, "break_at_ugf_gain_db": 0.2}


def log(**changes):
    values = dict(FIGURES)
    for name, value in changes.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    return "".join(f"gm_cell_x3_{name} = {value}\n" for name, value in values.items())


def cmfb_log(prefix="cmfb_x3", **changes):
    values = {**CMFB_FIGURES, **changes}
    return "".join(f"{prefix}_{name} = {value}\n" for name, value in values.items())


def printed(text):
    return dict(gm_x3.report(text))


def cmfb_printed(text):
    return dict(cmfb_loop.report(text, prefix="cmfb_x3"))


# FIGURES
def test_figures_of_a_log():
    found = printed(log())
    assert found["gm_cell_x3_lag_deg"] == pytest.approx(0.03)
    assert found["gm_cell_x3_lag_bare_deg"] == pytest.approx(1.5)
    assert found["gm_cell_x3_terminated_hand_gain"] == pytest.approx(2.0)
    assert found["gm_cell_x3_terminated_ratio"] == pytest.approx(0.99)
    assert found["cmfb_x3_offset_mv"] == pytest.approx(2.4)


def test_committed_run():
    found = printed(RUN.read_text())
    assert found["gm_cell_x3_terminated_ratio"] == pytest.approx(1.0, abs=0.02)
    assert gm_x3.figures(RUN.read_text())["gm_cell_x3_gain"] > ROWS["gm_cell_x3_gain"]["min"]


# ROWS
@pytest.mark.parametrize("bound", ["min", "max"])
def test_lag_just_past_the_row_is_printed_past_it(bound):
    limit = ROWS["gm_cell_x3_lag"][bound]
    step = 0.001 if bound == "max" else -0.001
    found = printed(log(phase_lead_deg=-90 - limit - step))
    assert found["gm_cell_x3_lag_deg"] == pytest.approx(limit + step)


def test_gain_just_under_the_row_is_read_under_it():
    limit = ROWS["gm_cell_x3_gain"]["min"]
    text = log(gain=limit - 0.001)
    printed(text)
    assert gm_x3.figures(text)["gm_cell_x3_gain"] < limit


@pytest.mark.parametrize("bound", ["min", "max"])
def test_offset_just_past_the_row_is_printed_past_it(bound):
    limit = ROWS["cmfb_x3_offset"][bound]
    step = 0.001 if bound == "max" else -0.001
    found = printed(log(terminated_out_cm_mv=limit + step))
    assert found["cmfb_x3_offset_mv"] == pytest.approx(limit + step)


def test_cmfb_rows_just_past():
    found = cmfb_printed(cmfb_log(ugf_phase_deg=ROWS["cmfb_x3_pm"]["min"] - 180.001,
                                  break_ugf_phase_deg=ROWS["cmfb_x3_pm"]["min"] - 180.001))
    assert found["cmfb_x3_pm_deg"] == pytest.approx(ROWS["cmfb_x3_pm"]["min"] - 0.001)
    found = cmfb_printed(cmfb_log(gain_db=ROWS["cmfb_x3_gain"]["min"] - 0.001))
    assert found["cmfb_x3_gain_db"] < ROWS["cmfb_x3_gain"]["min"]


# FARTHEST COMMON MODE
def test_farthest_in_both_orders():
    assert gm_x3.farthest({"free": 3.0, "terminated": -5.0}) == ("terminated", -5.0)
    assert gm_x3.farthest({"free": -5.0, "terminated": 3.0}) == ("free", -5.0)
    assert gm_x3.farthest({"free": 4.0, "terminated": -4.0}) == ("free", 4.0)


def test_report_takes_the_farther_output_common_mode_in_both_orders():
    assert printed(log(out_cm_mv=3.0, terminated_out_cm_mv=-5.0))["cmfb_x3_offset_mv"] == -5.0
    assert printed(log(out_cm_mv=-5.0, terminated_out_cm_mv=3.0))["cmfb_x3_offset_mv"] == -5.0


def test_farthest_of_nothing_fails():
    with pytest.raises(gm_x3.StackError):
        gm_x3.farthest({})


# TERMINATION
@pytest.mark.parametrize("changes", [{"terminated_phase_deg": 179.9}, {"terminated_phase_deg": -90.0},
                                     {"terminated_gain": 210.0}, {"terminated_gain": 400.0}])
def test_termination_that_does_not_load_fails(changes):
    with pytest.raises(gm_x3.StackError, match="does not load"):
        printed(log(**changes))


@pytest.mark.parametrize("gain", [1.799, 2.201])
def test_termination_off_the_hand_value_fails(gain):
    with pytest.raises(gm_x3.StackError, match="gm1/gm3"):
        printed(log(terminated_gain=gain))


@pytest.mark.parametrize("gain", [1.801, 2.199])
def test_termination_near_the_hand_value_passes(gain):
    printed(log(terminated_gain=gain))


# BAD LOGS
CUT = log()[:log().index("gm_cell_x3_gm3_us")]


@pytest.mark.parametrize("text, complaint", [
    ("", "gives no"),
    (CUT, "gm_cell_x3_gm3_us"),
    (log(out_cm_mv=None), "gm_cell_x3_out_cm_mv"),
    (log(gain="2.1e+0z"), "not a number"),
    (log(phase_lead_deg="nan"), "finite"),
    (log(gm3_us=0), "not positive"),
    (log(gain=-210.0), "not positive"),
])
def test_bad_logs_fail(text, complaint):
    with pytest.raises(gm_x3.StackError, match=complaint):
        printed(text)


@pytest.mark.parametrize("text, complaint", [
    (cmfb_log(prefix="cmfb"), "gives no cmfb_x3_gain_db"),
    (cmfb_log(ugf_phase_deg="-9.3e+0l"), "not a number"),
    (cmfb_log(ugf_hz=0), "cmfb_x3_ugf_hz = 0 is not positive"),
])
def test_bad_cmfb_logs_fail(text, complaint):
    with pytest.raises(cmfb_loop.LoopError, match=complaint):
        cmfb_printed(text)


# COMMAND LINE
def test_command_line(tmp_path, capsys):
    run = tmp_path / "run.log"
    assert gm_x3.main([str(run)]) == 1
    assert "missing" in capsys.readouterr().err
    run.write_text(CUT)
    assert gm_x3.main([str(run)]) == 1
    assert "gm_x3 failed" in capsys.readouterr().err
    run.write_text(RUN.read_text())
    assert gm_x3.main([str(run)]) == 0
    assert "gm_cell_x3_lag_deg = " in capsys.readouterr().out


def test_cmfb_command_line(tmp_path, capsys):
    run = tmp_path / "run.log"
    run.write_text(cmfb_log(prefix="cmfb"))
    assert cmfb_loop.main(["--prefix", "cmfb_x3", str(run)]) == 1
    assert "cmfb_loop failed" in capsys.readouterr().err
    run.write_text(CMFB_RUN.read_text())
    assert cmfb_loop.main(["--prefix", "cmfb_x3", str(run)]) == 0
    out = capsys.readouterr().out
    assert "cmfb_x3_pm_deg = " in out
    assert "cmfb_gain_db" not in out
