import tomllib

import pytest

from puddle.measure import mim_value
from tests import helpers
from tests.conftest import ROOT

CELLS = ROOT / "cells"
RUN = ROOT / "tests" / "cases" / "mim_run_tt_27.txt"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "puddle.toml").read_text())["spec"]}
LOG = """
mim_ff_c3a = 306.0
mim_ff_c3b = 303.0
mim_ref_ff_c3 = 300.0
mim_plate_ff_c3ap = 15.3
mim_plate_ff_c3an = 30.6
mim_plate_ff_c3bp = 15.15
mim_plate_ff_c3bn = 30.3
mim_cross_ff_c3a_c3b = 3.03
"""
PLAIN = """
mim_ff_c2 = 918.0
mim_ref_ff_c2 = 900.0
mim_plate_ff_c2p = 9.18
mim_plate_ff_c2n = 18.36
"""


def printed(text):
    return dict(mim_value.report(text, CELLS, lambda width, length: 151.6))


def hand_ff(side_um):
    # 1.5 fF/um2 over the square and 40 aF/um along its perimeter
    return 1.5 * side_um ** 2 + 0.04 * 4 * side_um


# FIGURES
def test_figures_of_the_pair():
    found = printed(LOG)
    assert found["mim_value_c3a"] == pytest.approx(1.02)
    assert found["mim_value_c3b"] == pytest.approx(1.01)
    assert found["mim_unit_ff_c3a"] == pytest.approx(153.0)
    assert found["mim_ratio_error_pct_c3"] == pytest.approx(100 * (306 / 303 - 1))
    assert found["mim_plate_pct_c3ap"] == pytest.approx(5.0)
    assert found["mim_plate_pct_c3bn"] == pytest.approx(10.0)
    assert found["mim_cross_pct_c3a_c3b"] == pytest.approx(1.0)
    assert found["mim_model_unit_ff_c3"] == pytest.approx(150.0)
    assert "mim_value_c2" not in found


def test_figures_of_a_plain_capacitor():
    found = printed(PLAIN)
    assert found["mim_value_c2"] == pytest.approx(1.02)
    assert found["mim_plate_pct_c2n"] == pytest.approx(2.0)
    assert found["mim_model_unit_ff_c2"] == pytest.approx(900.0)
    assert "mim_ratio_error_pct_c2" not in found


def test_pair_ratio_takes_a_over_b_in_both_orders():
    assert printed(LOG)["mim_ratio_error_pct_c3"] == pytest.approx(100 * (306 / 303 - 1))
    swapped = LOG.replace("mim_ff_c3a = 306.0", "mim_ff_c3a = 303.0").replace("mim_ff_c3b = 303.0", "mim_ff_c3b = 306.0")
    assert printed(swapped)["mim_ratio_error_pct_c3"] == pytest.approx(100 * (303 / 306 - 1))


# JUST PAST EACH ROW'S LIMITS
@pytest.mark.parametrize("row, figure, text", [
    ("mim_value_c2", "mim_value_c2", PLAIN.replace("918.0", "918.09")),
    ("mim_value_c2", "mim_value_c2", PLAIN.replace("918.0", "881.91")),
    ("mim_value_c3a", "mim_value_c3a", LOG.replace("306.0", "306.03")),
    ("mim_value_c3b", "mim_value_c3b", LOG.replace("303.0", "293.97")),
    ("mim_ratio_c3", "mim_ratio_error_pct_c3", LOG.replace("306.0", "303.61")),
    ("mim_ratio_c3", "mim_ratio_error_pct_c3", LOG.replace("306.0", "302.39")),
])
def test_a_figure_just_past_its_row_is_printed_past_it(row, figure, text):
    value = printed(text)[figure]
    limits = ROWS[row]
    assert ROWS[row]["figure"] == f"mim.{figure}"
    assert value > limits["max"] or value < limits["min"]
    assert min(abs(value - limits["max"]), abs(value - limits["min"])) < 0.002


# AGAINST THE KIT, FROM A COMMITTED TT RUN
def test_simulated_bare_units_against_the_hand_value():
    # ngspice's value of the bare kit device must be the kit's terms, so a doubled term or a wrong size shows
    found = dict(mim_value.report(RUN.read_text(), CELLS))
    for tag, side in (("c2", 20.055), ("lf", 10.0), ("c3", 10.0)):
        assert found[f"mim_model_unit_ff_{tag}"] == pytest.approx(hand_ff(side), rel=0.001)
        assert found[f"mim_kit_unit_ff_{tag}"] == pytest.approx(hand_ff(side), rel=1e-9)


def test_simulated_capacitors_against_the_hand_value():
    # The extracted capacitor carries its own plates' wiring, well under 2%, on top of the kit's value
    found = dict(mim_value.report(RUN.read_text(), CELLS))
    for name, side in (("c2", 20.055), ("lf", 10.0), ("c3a", 10.0), ("c3b", 10.0)):
        assert found[f"mim_unit_ff_{name}"] == pytest.approx(hand_ff(side), rel=0.02)
        assert 1.0 <= found[f"mim_value_{name}"] < 1.02
    assert found["mim_ratio_error_pct_c3"] == 0.0


def test_deck_references_are_the_drawn_sides():
    deck = (ROOT / "benches" / "mim.sp").read_text()
    for name, (tag, side, _) in mim_value.capacitors(CELLS).items():
        assert f"side_{tag}={side / 1000:g}u" in deck, name


# BROKEN LOGS
@pytest.mark.parametrize("text, words", [
    ("", "no mim_ff figure"),
    ("mim_ff_c2 = nan\n", "not a finite number"),
    ("mim_ff_c2 = 9o1\n", "not a number"),
    (PLAIN.replace("mim_ff_c2 = 918.0", "mim_ff_c2 = -918.0"), "not positive"),
    (PLAIN.replace("mim_ref_ff_c2 = 900.0", "mim_ref_ff_c2 = 0"), "not positive"),
    (PLAIN.replace("mim_ref_ff_c2 = 900.0", ""), "no mim_ref_ff_c2"),
    (PLAIN.replace("mim_plate_ff_c2n = 18.36", ""), "no mim_plate_ff_c2n"),
    (LOG.replace("mim_ff_c3b = 303.0", ""), "not c3b"),
    ("mim_ff_other = 100\n", "no capacitor of any plain or paired MIM cell"),
])
def test_broken_log_fails(text, words):
    with pytest.raises(mim_value.MimValueError, match=words):
        printed(text)


def test_missing_log_fails(tmp_path, capsys):
    assert mim_value.main([str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_log_fails_on_the_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    text = RUN.read_text()
    assert "mim_ff_lf = 1.5242282000e+02" in text
    log.write_text(text.replace("mim_ff_lf = 1.5242282000e+02", "mim_ff_lf = 1.52422.82"))
    assert mim_value.main([str(log), "--cells", str(CELLS)]) == 1
    assert "mim_value failed: mim_ff_lf = '1.52422.82' is not a number" in capsys.readouterr().err


def test_cells_folder_without_mim_cells_fails(tmp_path):
    with pytest.raises(mim_value.MimValueError, match="holds no plain or paired MIM cell"):
        mim_value.report(PLAIN, tmp_path)


def test_main_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(RUN.read_text())
    assert mim_value.main([str(log), "--cells", str(CELLS)]) == 0
    out = capsys.readouterr().out
    assert "mim_value_c2 = 1.0027" in out
    assert "mim_ratio_error_pct_c3 = 0" in out


# PLOT
def plot(runs, out):
    return helpers.plot("plot_mim.py", runs, out)


def test_plot_of_every_corner(tmp_path):
    for name in ("tt_27", "ss_125"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(RUN.read_text())
    done = plot(tmp_path, tmp_path / "mim.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "mim.png").stat().st_size < 100_000


def test_plot_without_runs_or_with_a_bad_log_fails(tmp_path):
    assert plot(tmp_path, tmp_path / "empty.png").returncode == 1
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "run.log").write_text("mim_ff_c2 = x\n")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "plot_mim failed" in done.stderr
    assert not list(tmp_path.glob("*.png"))
