import pytest

from puddle import mismatch
from puddle.measure import pair_ratio
from tests.conftest import ROOT

CELLS = ROOT / "cells"
LOG = """
pair_offset_mv_master = 2.0442320000e+00
pair_offset_mv_x4 = -1.0e+00
pair_gm_id_master = 7.1435119783e+00
pair_gm_id_x4 = 7.1322461538e+00
"""


def test_ratio_is_offset_over_kit_sigma():
    found = pair_ratio.ratios(LOG, CELLS, mismatch.kit_parameters())
    ratio, sigma = found["master"]
    assert sigma == pytest.approx(5.207, abs=0.005)
    assert ratio == pytest.approx(2.044232 / sigma)
    ratio, sigma = found["x4"]
    assert sigma == pytest.approx(2.604, abs=0.005)
    assert ratio == pytest.approx(-1.0 / sigma)


def test_last_value_counts():
    found = pair_ratio.figures(LOG + "pair_offset_mv_master = 1.0\n")
    assert found["master"]["pair_offset_mv"] == 1.0


@pytest.mark.parametrize("text, complaint", [
    ("", "no pair_offset_mv"),
    ("pair_offset_mv_master = 1.0\n", "pair_gm_id_master"),
    ("pair_gm_id_master = 7.1\n", "pair_offset_mv_master"),
    ("pair_offset_mv_master = abc\npair_gm_id_master = 7.1\n", "not a number"),
    ("pair_offset_mv_master = nan\npair_gm_id_master = 7.1\n", "finite"),
    ("pair_offset_mv_master = 1.0\npair_gm_id_master = 0\n", "not positive"),
])
def test_bad_logs_fail(text, complaint):
    with pytest.raises(pair_ratio.RatioError, match=complaint):
        pair_ratio.figures(text)


def test_unknown_cell_fails():
    text = "pair_offset_mv_nothing = 1.0\npair_gm_id_nothing = 7.1\n"
    with pytest.raises(ValueError, match="missing"):
        pair_ratio.ratios(text, CELLS, mismatch.kit_parameters())


def test_missing_log_fails(tmp_path, capsys):
    assert pair_ratio.main([str(tmp_path / "run.log"), "--cells", str(CELLS)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert pair_ratio.main([str(log), "--cells", str(CELLS)]) == 0
    printed = capsys.readouterr().out
    assert "pair_offset_ratio_master = " in printed
    assert "pair_sigma_kit_mv_x4 = " in printed
