import pytest

from puddle.measure import cap_ratio
from tests import helpers
from tests.conftest import ROOT

CELLS = ROOT / "cells"
RUN = ROOT / "tests" / "cases" / "cap_run_tt_27.txt"
LOG = """
cap_ff_c3_c3a = 304.0
cap_ff_c3_c3b = 300.0
cap_plate_ff_c3_c3ap = 30.4
cap_plate_ff_c3_c3an = 45.6
cap_plate_ff_c3_c3bp = 15.0
cap_plate_ff_c3_c3bn = 60.0
cap_cross_ff_c3_c3a_c3b = 3.0
"""


def printed(text):
    return dict(cap_ratio.report(text, CELLS, lambda side: 151.6))


# RATIO AGAINST UNIT COUNTS
def test_ratio_error_of_unequal_counts():
    errors = cap_ratio.ratio_errors({"c1": 3300.0, "cintg": 1000.0}, [("c1", 22), ("cintg", 7)])
    assert errors == pytest.approx({"cintg": 100 * (3.3 / (22 / 7) - 1)})


def test_ratio_error_takes_the_first_over_the_second_in_both_orders():
    assert cap_ratio.ratio_errors({"a": 101.0, "c": 100.0}, [("a", 1), ("c", 1)]) == pytest.approx({"c": 1.0})
    assert cap_ratio.ratio_errors({"a": 100.0, "c": 101.0}, [("a", 1), ("c", 1)]) == pytest.approx({"c": 100 / 101 * 100 - 100})


def test_figures_of_one_array():
    found = printed(LOG)
    assert found["cap_ratio_error_pct_c3"] == pytest.approx(100 * (304 / 300 - 1))
    assert found["cap_unit_ff_c3_c3a"] == pytest.approx(152.0)
    assert found["cap_plate_pct_c3_c3ap"] == pytest.approx(10.0)
    assert found["cap_plate_pct_c3_c3bn"] == pytest.approx(20.0)
    assert found["cap_cross_pct_c3_c3a_c3b"] == pytest.approx(1.0)
    assert "cap_ratio_error_pct_c1_cintg" not in found


def test_arrays_of_the_same_capacitors_are_told_apart_by_cell():
    # cap_c1_cintg and cap_c1_cintg_half both hold c1 and cintg
    text = "".join(f"cap_ff_{tag}_c1 = {c1}\ncap_ff_{tag}_cintg = 100\ncap_plate_ff_{tag}_c1p = 1\ncap_plate_ff_{tag}_c1n = 1\n"
                   f"cap_plate_ff_{tag}_cintgp = 1\ncap_plate_ff_{tag}_cintgn = 1\n"
                   for tag, c1 in (("c1_cintg", 2200 / 7 * 1.001), ("c1_cintg_half", 2200 / 7 * 0.999)))
    found = printed(text)
    assert found["cap_ratio_error_pct_c1_cintg"] == pytest.approx(0.1)
    assert found["cap_ratio_error_pct_c1_cintg_half"] == pytest.approx(-0.1)


def test_half_ring_array_without_its_figures_is_left_out():
    found = printed(RUN.read_text().replace("cap_ff_c1_cintg_half_", "cap_ff_other_"))
    assert "cap_ratio_error_pct_c1_cintg" in found
    assert "cap_ratio_error_pct_c1_cintg_half" not in found


# HAND VALUE FROM THE KIT
def test_kit_unit_matches_the_hand_value():
    # 1.5 fF/um2 over 100 um2 and 40 aF/um along both sides of a 10 um square, counted twice by the model
    assert cap_ratio.kit_unit_ff(10.0) == pytest.approx(150.0 + 2 * 0.04 * 20, rel=1e-9)


def test_simulated_unit_against_the_hand_value():
    # The extracted unit carries about 1 fF of its own plates' wiring on top of the kit's value
    found = dict(cap_ratio.report(RUN.read_text(), CELLS))
    hand = 150.0 + 2 * 0.04 * 20
    for name in ("c1_cintg_c1", "c1_cintg_cintg", "c1_cintg_half_c1", "c1_cintg_half_cintg", "c3_c3a", "c3_c3b"):
        assert found[f"cap_unit_ff_{name}"] == pytest.approx(hand, rel=0.015)
    assert found["cap_ratio_error_pct_c1_cintg"] == pytest.approx(100 * (3359.2035983 / 1068.1078399 / (22 / 7) - 1))


def test_half_ring_keeps_the_ratio_and_sheds_plate_parasitics():
    # Every inner unit keeps its neighbours, so the capacitors barely move while the ring's own wiring shrinks
    found = dict(cap_ratio.report(RUN.read_text(), CELLS))
    assert found["cap_ratio_error_pct_c1_cintg_half"] == pytest.approx(found["cap_ratio_error_pct_c1_cintg"], abs=0.005)
    for plate in ("c1p", "c1n", "cintgp", "cintgn"):
        assert found[f"cap_plate_pct_c1_cintg_half_{plate}"] < found[f"cap_plate_pct_c1_cintg_{plate}"]


def test_missing_kit_models_fail(tmp_path):
    with pytest.raises(cap_ratio.RatioError, match="can't be read"):
        cap_ratio.kit_unit_ff(10.0, tmp_path)


def test_garbled_kit_models_fail(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = x\n")
    (tmp_path / "capacitors_mod.lib").write_text("nothing\n")
    with pytest.raises(cap_ratio.RatioError, match="not found"):
        cap_ratio.kit_unit_ff(10.0, tmp_path)


# BROKEN LOGS
@pytest.mark.parametrize("text, words", [
    ("", "no cap_ff figure"),
    ("cap_ff_c3_c3a = nan\ncap_ff_c3_c3b = 300\n", "not a finite number"),
    ("cap_ff_c3_c3a = 3o4\ncap_ff_c3_c3b = 300\n", "not a number"),
    (LOG.replace("cap_ff_c3_c3a = 304.0", "cap_ff_c3_c3a = -304.0"), "not positive"),
    (LOG.replace("cap_ff_c3_c3b = 300.0", ""), "not c3b"),
    (LOG.replace("cap_plate_ff_c3_c3an = 45.6", ""), "no cap_plate_ff_c3_c3an"),
    ("cap_ff_c3a = 304\ncap_ff_c3b = 300\n", "no capacitor of any array"),
    ("cap_ff_other = 100\n", "no capacitor of any array"),
])
def test_broken_log_fails(text, words):
    with pytest.raises(cap_ratio.RatioError, match=words):
        printed(text)


def test_missing_log_fails(tmp_path, capsys):
    assert cap_ratio.main([str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(RUN.read_text())
    assert cap_ratio.main([str(log), "--cells", str(CELLS)]) == 0
    out = capsys.readouterr().out
    assert "cap_ratio_error_pct_c1_cintg = 0.0683" in out
    assert "cap_ratio_error_pct_c1_cintg_half = 0.0683" in out
    assert "cap_unit_kit_ff_c3 = 151.6" in out


# PLOT
def plot(runs, out):
    return helpers.plot("plot_cap.py", runs, out)


def test_plot_of_every_corner(tmp_path):
    for name in ("tt_27", "ss_125"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(RUN.read_text())
    done = plot(tmp_path, tmp_path / "cap.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "cap.png").stat().st_size < 100_000


def test_plot_without_runs_or_with_a_bad_log_fails(tmp_path):
    assert plot(tmp_path, tmp_path / "empty.png").returncode == 1
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "run.log").write_text("cap_ff_c1 = x\n")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "plot_cap failed" in done.stderr
    assert not list(tmp_path.glob("*.png"))
