import math

import pytest

from puddle import mismatch
from puddle.measure import mirror_ratio
from tests import helpers
from tests.conftest import ROOT

CELLS = ROOT / "cells"
KIT = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
LOG = """
mirror_gm_id_tail = 1.341e+01
mirror_i_ua_tail_dr = 5.0
mirror_i_ua_tail_d1 = 10.05
mirror_i_ua_tail_d2 = 9.95
"""


def printed(text):
    return dict(mirror_ratio.report(text, CELLS, mismatch.kit_parameters))


# ERRORS FROM UNIT COUNTS
def test_error_against_unit_counts():
    found = mirror_ratio.errors({"dr": 5.0, "d1": 10.05, "d2": 9.95}, [1, 2, 2])
    assert found == pytest.approx({1: 0.5, 2: -0.5})


def test_error_of_an_unequal_reference():
    found = mirror_ratio.errors({"dr": 4.0, "d1": 18.0}, [2, 9])
    assert found == pytest.approx({1: 0.0})


def test_simulated_outputs_carry_the_unit_ratio():
    # tail 1:2:2 at 5 uA a unit and load 1:4:4 at 2.5 uA, from a committed tt run of the mirror bench
    text = (ROOT / "tests" / "cases" / "mirror_run_tt_27.txt").read_text()
    found, currents = printed(text), mirror_ratio.figures(text)
    assert currents["tail"]["currents"]["d1"] == pytest.approx(10.0, rel=0.01)
    assert currents["load"]["currents"]["d2"] == pytest.approx(10.0, rel=0.01)
    assert abs(found["mirror_worst_pct_tail"]) < 0.05
    assert abs(found["mirror_worst_pct_load"]) < 0.05


# WORST OUTPUT
def test_worst_output_in_both_orders():
    assert mirror_ratio.worst({1: 0.3, 2: -0.5}) == (2, -0.5)
    assert mirror_ratio.worst({1: -0.5, 2: 0.3}) == (1, -0.5)
    assert mirror_ratio.worst({2: 0.5, 1: 0.3}) == (2, 0.5)


def test_worst_output_on_a_tie_is_the_lower():
    assert mirror_ratio.worst({2: -0.4, 1: 0.4}) == (1, 0.4)


def test_worst_of_nothing_fails():
    with pytest.raises(mirror_ratio.RatioError):
        mirror_ratio.worst({})


def test_report_names_the_worst_output():
    found = printed(LOG.replace("10.05", "10.01"))
    assert found["mirror_worst_output_tail"] == 2
    assert found["mirror_worst_pct_tail"] == pytest.approx(-0.5)


# SIGMA FROM THE KIT
def test_kit_sigma_against_hand_value():
    # a 4 um by 2 um unit: 1.3789 mV of threshold, 0.0022638 of current over gm/Id 13.41, so 1.8629% a unit,
    # times sqrt(1 + 1/2) for one output of 2 units against a reference of 1
    sigma = mirror_ratio.kit_sigma_pct("nmos", 4000, 2000, [1, 2, 2], 1, 13.41, KIT)
    assert sigma == pytest.approx(1.8629 * math.sqrt(1.5), rel=1e-3)
    assert mirror_ratio.kit_sigma_pct("nmos", 4000, 2000, [2, 4, 4], 1, 13.41, KIT) == pytest.approx(sigma / math.sqrt(2), rel=1e-9)


def test_error_ratio_is_error_over_kit_sigma():
    found = printed(LOG)
    assert found["mirror_sigma_kit_pct_tail_1"] == pytest.approx(2.2815, rel=1e-3)
    assert found["mirror_error_ratio_tail_1"] == pytest.approx(0.5 / 2.2815, rel=1e-3)
    assert found["mirror_error_ratio_tail_2"] == pytest.approx(-0.5 / 2.2815, rel=1e-3)


def test_pmos_mirror_reads_the_pmos_coefficients():
    seen = []

    def coefficients(device):
        seen.append(device)
        return mismatch.kit_parameters(device)

    mirror_ratio.report(LOG.replace("tail", "load") + "mirror_i_ua_load_d1 = 10.0\nmirror_i_ua_load_d2 = 10.0\nmirror_i_ua_load_dr = 2.5\n",
                        CELLS, coefficients)
    assert seen == ["sg13g2_lv_pmos"]


# BAD LOGS
@pytest.mark.parametrize("text, complaint", [
    ("", "no mirror_i_ua"),
    ("mirror_gm_id_tail = 13.4\n", "no current"),
    ("mirror_i_ua_tail_dr = 5.0\n", "mirror_gm_id_tail"),
    (LOG.replace("mirror_gm_id_tail = 1.341e+01", "mirror_gm_id_tail = abc"), "not a number"),
    (LOG.replace("10.05", "nan"), "finite"),
    (LOG.replace("9.95", "0"), "not positive"),
    (LOG.replace("9.95", "-9.95"), "not positive"),
    (LOG.replace("1.341e+01", "0"), "not positive"),
])
def test_bad_logs_fail(text, complaint):
    with pytest.raises(mirror_ratio.RatioError, match=complaint):
        mirror_ratio.figures(text)


def test_short_log_fails():
    short = LOG[:LOG.index("mirror_i_ua_tail_d2")]
    with pytest.raises(mirror_ratio.RatioError, match="no current for d2"):
        printed(short)


def test_extra_output_fails():
    with pytest.raises(mirror_ratio.RatioError, match="d3"):
        printed(LOG + "mirror_i_ua_tail_d3 = 10.0\n")


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="missing"):
        printed(LOG.replace("tail", "nothing"))


def test_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    assert mirror_ratio.main([str(log), "--cells", str(CELLS)]) == 1
    assert "missing" in capsys.readouterr().err
    log.write_text("mirror_i_ua_tail_dr = 5.0\n")
    assert mirror_ratio.main([str(log), "--cells", str(CELLS)]) == 1
    assert "mirror_ratio failed" in capsys.readouterr().err
    log.write_text(LOG)
    assert mirror_ratio.main([str(log), "--cells", str(CELLS)]) == 0
    assert "mirror_worst_pct_tail = 0.5" in capsys.readouterr().out


# PLOT
def plot(runs, out):
    return helpers.plot("plot_mirror.py", runs, out)


def test_plot_of_corners_and_samples(tmp_path):
    names = ["tt_27", "ss_125", "ff_m40", "sf_27", "fs_27", "tt_27_sample_1", "tt_27_sample_2"]
    for k, name in enumerate(names):
        (tmp_path / name).mkdir()
        text = LOG.replace("10.05", f"{10 + k / 100}")
        (tmp_path / name / "post.log").write_text("".join(f"{figure} = {value:.6g}\n" for figure, value in printed(text).items()))
    done = plot(tmp_path, tmp_path / "mirror.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "mirror.png").stat().st_size < 100_000


def test_plot_without_runs_or_with_a_bad_log_fails(tmp_path):
    done = plot(tmp_path, tmp_path / "empty.png")
    assert done.returncode == 1 and "missing" in done.stderr
    for name in ["tt_27", "ss_125", "ff_m40", "sf_27", "fs_27"]:
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text("mirror_worst_pct_tail = 0.1\n")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "no mirror figure" in done.stderr
    assert not list(tmp_path.glob("*.png"))


# MASTER AGAINST SLAVE TAIL
TAILS = """
mirror_gm_id_tails = 1.6437e+01
mirror_i_ua_tails_dr = 8.813
mirror_i_ua_tails_d1 = 17.626
mirror_i_ua_tails_d2 = 35.60452
"""
PREDICTIONS = """# Generated by python -m puddle.sizing; do not edit by hand
corner,figure,value,unit
tt_27,master_tail,17.6258,uA
tt_27,tail_ratio_sigma,1.12,%
ss_125,tail_ratio_sigma,0.9,%
"""


def predictions(folder, text=PREDICTIONS):
    path = folder / "predictions.csv"
    path.write_text(text)
    return path


def tails(folder, text=TAILS, prediction_text=PREDICTIONS):
    return dict(mirror_ratio.report(text, CELLS, mismatch.kit_parameters, predictions(folder, prediction_text)))


def test_slave_error_against_the_unit_ratio_in_both_directions():
    assert mirror_ratio.slave_error({"dr": 8.813, "d1": 17.626, "d2": 35.60452}, [2, 4, 8]) == pytest.approx(1.0, abs=1e-9)
    assert mirror_ratio.slave_error({"dr": 8.813, "d1": 17.80226, "d2": 35.252}, [2, 4, 8]) == pytest.approx(-0.990099, rel=1e-5)
    assert mirror_ratio.slave_error({"dr": 8.813, "d1": 17.626, "d2": 35.252}, [2, 4, 8]) == 0


def test_slave_error_of_a_mirror_with_one_output_fails():
    with pytest.raises(mirror_ratio.RatioError, match="no second output"):
        mirror_ratio.slave_error({"dr": 5.0, "d1": 10.0}, [1, 2])


def test_sizing_ratio_is_the_slave_error_over_the_prediction(tmp_path):
    found = tails(tmp_path)
    assert found["mirror_slave_error_pct_tails"] == pytest.approx(1.0, abs=1e-9)
    assert found["mirror_sigma_sizing_pct_tails"] == 1.12
    assert found["mirror_sizing_ratio_tails"] == pytest.approx(1.0 / 1.12, rel=1e-9)
    assert found["mirror_error_pct_tails_2"] == pytest.approx(1.0, abs=1e-9)


def test_committed_prediction_is_read():
    assert mirror_ratio.predicted_sigma_pct(ROOT / "sizing" / "predictions.csv", "tail_ratio_sigma") > 0


def test_smallest_positive_prediction_gives_its_ratio(tmp_path):
    found = tails(tmp_path, prediction_text=PREDICTIONS.replace("1.12,%", "1e-6,%"))
    assert found["mirror_sizing_ratio_tails"] == pytest.approx(1e6, rel=1e-9)


def test_mirrors_outside_the_sizing_need_no_prediction(tmp_path):
    found = dict(mirror_ratio.report(LOG, CELLS, mismatch.kit_parameters, tmp_path / "none.csv"))
    assert "mirror_sizing_ratio_tail" not in found


@pytest.mark.parametrize("text, complaint", [
    (PREDICTIONS.replace("1.12,%", "0,%"), "not positive"),
    (PREDICTIONS.replace("1.12,%", "-1.12,%"), "not positive"),
    (PREDICTIONS.replace("1.12,%", "abc,%"), "not a number"),
    (PREDICTIONS.replace("1.12,%", "nan,%"), "finite"),
    (PREDICTIONS.replace("1.12,%", ",%"), "not a number"),
    (PREDICTIONS.replace("1.12,%", "1.12,mV"), "not %"),
    (PREDICTIONS.replace("1.12,%", "1.12"), "3 fields"),
    (PREDICTIONS.replace("tt_27,tail_ratio_sigma,1.12,%\n", ""), "0 rows"),
    (PREDICTIONS + "tt_27,tail_ratio_sigma,1.12,%\n", "2 rows"),
    (PREDICTIONS.replace("corner,figure,value,unit\n", ""), "header"),
    ("", "header"),
])
def test_bad_predictions_fail(tmp_path, text, complaint):
    with pytest.raises(mirror_ratio.RatioError, match=complaint):
        tails(tmp_path, prediction_text=text)


def test_missing_or_binary_predictions_fail(tmp_path):
    with pytest.raises(mirror_ratio.RatioError, match="missing"):
        mirror_ratio.report(TAILS, CELLS, mismatch.kit_parameters, tmp_path / "none.csv")
    path = tmp_path / "binary.csv"
    path.write_bytes(b"corner,figure,value,unit\n\xff\xfe\n")
    with pytest.raises(mirror_ratio.RatioError, match="not text"):
        mirror_ratio.report(TAILS, CELLS, mismatch.kit_parameters, path)


@pytest.mark.parametrize("text, complaint", [
    (TAILS.replace("mirror_i_ua_tails_d2 = 35.60452\n", ""), "no current for d2"),
    (TAILS.replace("35.60452", "3x.6"), "not a number"),
    (TAILS.replace("35.60452", "0"), "not positive"),
    (TAILS.replace("mirror_gm_id_tails = 1.6437e+01\n", ""), "mirror_gm_id_tails"),
])
def test_bad_tail_logs_fail(tmp_path, text, complaint):
    with pytest.raises(mirror_ratio.RatioError, match=complaint):
        tails(tmp_path, text)


def test_command_line_with_predictions(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(TAILS)
    path = predictions(tmp_path)
    assert mirror_ratio.main([str(log), "--cells", str(CELLS), "--predictions", str(tmp_path / "none.csv")]) == 1
    assert "predictions" in capsys.readouterr().err
    assert mirror_ratio.main([str(log), "--cells", str(CELLS), "--predictions", str(path)]) == 0
    assert "mirror_sizing_ratio_tails = 0.892857" in capsys.readouterr().out
