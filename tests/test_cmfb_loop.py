import tomllib

import pytest

from puddle.measure import cmfb_loop
from tests.conftest import ROOT

RUN = ROOT / "tests" / "cases" / "cmfb_run_tt_27.txt"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "puddle.toml").read_text())["spec"]}
FIGURES = {"gain_db": 46.0, "low_phase_deg": -2.0, "ugf_hz": 5.8e6, "ugf_phase_deg": -93.0, "decade_hz": 5.8e5,
           "decade_gain_db": 20.0, "break_gain_db": 37.0, "break_low_phase_deg": 70.0, "break_ugf_hz": 5.9e6,
           "break_ugf_phase_deg": -93.5, "break_decade_gain_db": 20.2, "break_at_ugf_gain_db": 0.2}


def log(**changes):
    values = dict(FIGURES)
    for name, value in changes.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    return "".join(f"cmfb_{name} = {value}\n" for name, value in values.items())


def printed(text):
    return dict(cmfb_loop.report(text))


# FIGURES
def test_figures_of_a_log():
    found = printed(log())
    assert found["cmfb_gain_db"] == 46.0
    assert found["cmfb_ugf_mhz"] == pytest.approx(5.8)
    assert found["cmfb_pm_deg"] == pytest.approx(87.0)
    assert found["cmfb_break_gain_db"] == 37.0
    assert found["cmfb_break_ugf_mhz"] == pytest.approx(5.9)
    assert found["cmfb_break_pm_deg"] == pytest.approx(86.5)
    assert found["cmfb_probe_gain_error_db"] == pytest.approx(0.2)
    assert found["cmfb_probe_pm_error_deg"] == pytest.approx(-0.5)


@pytest.mark.parametrize("low, unity, margin", [(-2.0, -93.0, 87.0), (358.0, 267.0, 87.0), (-362.0, -453.0, 87.0),
                                                (-2.0, -200.0, -20.0)])
def test_margin_counts_from_the_low_frequency_turn(low, unity, margin):
    assert cmfb_loop.margin_deg(low, unity) == pytest.approx(margin)


def test_positive_feedback_fails():
    with pytest.raises(cmfb_loop.LoopError, match="positive"):
        printed(log(low_phase_deg=178.0, ugf_phase_deg=90.0))


# ROWS
def test_margin_just_under_the_row_is_printed_under_it():
    limit = ROWS["cmfb_pm"]["min"]
    found = printed(log(ugf_phase_deg=limit - 180.001, break_ugf_phase_deg=limit - 180.001))
    assert found["cmfb_pm_deg"] < limit
    assert found["cmfb_pm_deg"] == pytest.approx(limit - 0.001)


def test_gain_just_under_the_row_is_printed_under_it():
    limit = ROWS["cmfb_gain"]["min"]
    found = printed(log(gain_db=limit - 0.001))
    assert found["cmfb_gain_db"] < limit


# PROBE AGAINST THE BROKEN LINES
def test_probe_agrees_with_the_broken_lines():
    # the committed tt_27 run at the nominal tail: the probe from its two injections, the lines broken by 1e3 H and
    # injected through 1e-3 F
    found = printed(RUN.read_text())
    assert abs(found["cmfb_probe_gain_error_db"]) < 0.5
    assert abs(found["cmfb_probe_pm_error_deg"]) < 1.0
    assert found["cmfb_ugf_mhz"] == pytest.approx(found["cmfb_break_ugf_mhz"], rel=0.05)
    assert found["cmfb_pm_deg"] == pytest.approx(86.75, abs=0.01)
    assert found["cmfb_gain_db"] == pytest.approx(46.11, abs=0.01)


@pytest.mark.parametrize("changes", [{"break_decade_gain_db": 20.999}, {"break_decade_gain_db": 19.001},
                                     {"break_at_ugf_gain_db": 0.999}, {"break_at_ugf_gain_db": -0.999},
                                     {"break_ugf_phase_deg": -97.999}, {"break_ugf_phase_deg": -88.001}])
def test_agreement_just_inside_passes(changes):
    printed(log(**changes))


@pytest.mark.parametrize("changes, complaint", [
    ({"break_decade_gain_db": 21.001}, "at 0.58 MHz"),
    ({"break_decade_gain_db": 18.999}, "at 0.58 MHz"),
    ({"break_at_ugf_gain_db": 1.001}, "at the unity-gain frequency"),
    ({"break_at_ugf_gain_db": -1.001}, "at the unity-gain frequency"),
    ({"break_ugf_phase_deg": -98.001}, "phase margin"),
    ({"break_ugf_phase_deg": -87.999}, "phase margin"),
])
def test_agreement_just_past_fails(changes, complaint):
    with pytest.raises(cmfb_loop.LoopError, match=complaint):
        printed(log(**changes))


def test_worst_error_in_both_orders():
    assert cmfb_loop.worst({"decade": 0.3, "unity": -0.5}) == ("unity", -0.5)
    assert cmfb_loop.worst({"decade": -0.5, "unity": 0.3}) == ("decade", -0.5)
    assert cmfb_loop.worst({"decade": 0.4, "unity": -0.4}) == ("decade", 0.4)


def test_report_gives_the_worse_gain_error_in_both_orders():
    assert printed(log(break_decade_gain_db=20.3, break_at_ugf_gain_db=-0.6))["cmfb_probe_gain_error_db"] == pytest.approx(-0.6)
    assert printed(log(break_decade_gain_db=19.4, break_at_ugf_gain_db=0.3))["cmfb_probe_gain_error_db"] == pytest.approx(-0.6)


def test_worst_of_nothing_fails():
    with pytest.raises(cmfb_loop.LoopError):
        cmfb_loop.worst({})


# BAD LOGS
CUT = log()[:log().index("cmfb_break_ugf_phase_deg")]


@pytest.mark.parametrize("text, complaint", [
    ("", "gives no"),
    (CUT, "cmfb_break_ugf_phase_deg"),
    (log(decade_gain_db=None), "cmfb_decade_gain_db"),
    (log(gain_db="4.61e+0l"), "not a number"),
    (log(ugf_phase_deg="nan"), "finite"),
    (log(ugf_hz=0), "not positive"),
    (log(break_ugf_hz=-5.9e6), "not positive"),
])
def test_bad_logs_fail(text, complaint):
    with pytest.raises(cmfb_loop.LoopError, match=complaint):
        printed(text)


# COMMAND LINE
def test_command_line(tmp_path, capsys):
    run = tmp_path / "run.log"
    assert cmfb_loop.main([str(run)]) == 1
    assert "missing" in capsys.readouterr().err
    run.write_text(CUT)
    assert cmfb_loop.main([str(run)]) == 1
    assert "cmfb_loop failed" in capsys.readouterr().err
    run.write_text(log(break_at_ugf_gain_db=1.5))
    assert cmfb_loop.main([str(run)]) == 1
    assert "1 dB" in capsys.readouterr().err
    run.write_text(RUN.read_text())
    assert cmfb_loop.main([str(run)]) == 0
    assert "cmfb_pm_deg = 86.75" in capsys.readouterr().out
