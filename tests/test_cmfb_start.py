import tomllib

import pytest

from puddle.measure import cmfb_start
from tests.conftest import ROOT

RUN = ROOT / "tests" / "cases" / "cmfb_start_run_tt_27.txt"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "puddle.toml").read_text())["spec"]}
FIGURES = {"stop_ns": 5000.0, "vdd_v": 1.2, "vcm_v": 0.593, "band_mv": 5.0, "begin_low_v": 0.0, "begin_high_v": 1.2,
           "final_low_v": 0.595, "final_high_v": 0.596, "ns_low_p": 270.0, "ns_low_n": 268.0, "ns_high_p": 218.0,
           "ns_high_n": 219.0}


def log(**changes):
    values = dict(FIGURES)
    for name, value in changes.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    return "".join(f"cmfb_start_{name} = {value}\n" for name, value in values.items())


def printed(text):
    return dict(cmfb_start.report(text))


# FIGURES
def test_figures_of_a_log():
    found = printed(log())
    assert found["cmfb_start_ns"] == 270.0
    assert found["cmfb_start_ns_low"] == 270.0
    assert found["cmfb_start_ns_high"] == 219.0
    assert found["cmfb_start_cm_mv"] == pytest.approx(3.0)
    assert found["cmfb_start_cm_mv_low"] == pytest.approx(2.0)
    assert found["cmfb_start_cm_mv_high"] == pytest.approx(3.0)


@pytest.mark.parametrize("changes, latest", [({"ns_low_p": 300.0, "ns_high_n": 400.0}, 400.0),
                                             ({"ns_low_p": 400.0, "ns_high_n": 300.0}, 400.0),
                                             ({"ns_low_n": 450.0}, 450.0), ({"ns_high_p": 450.0}, 450.0)])
def test_latest_settling_in_both_orders(changes, latest):
    assert printed(log(**changes))["cmfb_start_ns"] == latest


def test_latest_of_names_in_both_orders():
    assert cmfb_start.latest({"p": 1.0, "n": 2.0}) == ("n", 2.0)
    assert cmfb_start.latest({"p": 2.0, "n": 1.0}) == ("p", 2.0)
    assert cmfb_start.latest({"n": 2.0, "p": 2.0}) == ("n", 2.0)


@pytest.mark.parametrize("low, high, farthest", [(0.585, 0.598, -8.0), (0.598, 0.585, -8.0), (0.601, 0.588, 8.0),
                                                 (0.588, 0.601, 8.0)])
def test_farthest_offset_in_both_orders(low, high, farthest):
    found = printed(log(final_low_v=low, final_high_v=high))
    assert found["cmfb_start_cm_mv"] == pytest.approx(farthest)


def test_empty_picks_fail():
    with pytest.raises(cmfb_start.StartError):
        cmfb_start.latest({})
    with pytest.raises(cmfb_start.StartError):
        cmfb_start.farthest({})


# ROWS
def test_settling_just_past_the_row_is_printed_past_it():
    limit = ROWS["cmfb_start"]["max"]
    found = printed(log(ns_high_p=limit + 0.001))
    assert found["cmfb_start_ns"] > limit


@pytest.mark.parametrize("bound", ["min", "max"])
def test_offset_just_past_the_row_is_printed_past_it(bound):
    limit = ROWS["cmfb_start_final"][bound]
    past = limit + (0.001 if bound == "max" else -0.001)
    found = printed(log(final_low_v=0.593 + past / 1e3, final_high_v=0.593))
    assert found["cmfb_start_cm_mv"] == pytest.approx(past, abs=1e-6)
    assert (found["cmfb_start_cm_mv"] > limit) if bound == "max" else (found["cmfb_start_cm_mv"] < limit)


# SIMULATION AGAINST THE HAND VALUE
def test_start_against_the_cmfb_slewing_its_load():
    # The CMFB can add at most one sense pair's tail, 1.086 uA at the nominal tail, to a side, and that current
    # charges the 303.2 fF common-mode load from 0 V to vcm. This leaves out the sinks being off at the start and
    # the loop's settling into the band, so it holds to an order of magnitude only.
    hand_ns = 303.2e-15 * 0.593 / 1.086e-6 * 1e9
    found = printed(RUN.read_text())
    assert hand_ns == pytest.approx(165.6, abs=0.1)
    assert 0.1 < found["cmfb_start_ns_low"] / hand_ns < 10
    assert found["cmfb_start_ns"] == pytest.approx(269.21, abs=0.01)


# BAD LOGS
CUT = log()[:log().index("cmfb_start_ns_high_n")]


@pytest.mark.parametrize("text, complaint", [
    ("", "gives no"),
    (CUT, "cmfb_start_ns_high_n"),
    (log(final_high_v=None), "cmfb_start_final_high_v"),
    (log(ns_low_p="2.69e+0z"), "not a number"),
    (log(final_low_v="inf"), "finite"),
    (log(stop_ns=0), "not positive"),
    (log(vcm_v=-0.593), "not positive"),
    (log(ns_low_n=0), "outside the run"),
    (log(ns_high_p=5000.1), "outside the run"),
    (log(begin_low_v=0.0011), "begin at 0.0011 V, not 0 V"),
    (log(begin_high_v=1.1989), "begin at 1.1989 V, not 1.2 V"),
])
def test_bad_logs_fail(text, complaint):
    with pytest.raises(cmfb_start.StartError, match=complaint):
        printed(text)


def test_start_just_within_tolerance_passes():
    printed(log(begin_low_v=0.0009, begin_high_v=1.1991))


# COMMAND LINE
def test_command_line(tmp_path, capsys):
    run = tmp_path / "run.log"
    assert cmfb_start.main([str(run)]) == 1
    assert "missing" in capsys.readouterr().err
    run.write_text(CUT)
    assert cmfb_start.main([str(run)]) == 1
    assert "cmfb_start failed" in capsys.readouterr().err
    run.write_text(RUN.read_text())
    assert cmfb_start.main([str(run)]) == 0
    assert "cmfb_start_ns = 269.21\n" in capsys.readouterr().out
