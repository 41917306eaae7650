import pytest

from puddle.measure import cmfb_loop, cmfb_start, gm_phase, gm_x3, post
from tests.conftest import ROOT
from tests.test_gm_cell_op import run as gm_cell_run

CASES = ROOT / "tests" / "cases"
FALLBACK = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def with_fallback(name):
    text = (CASES / name).read_text()
    middle = len(text) // 2
    return text[:middle] + "\n" + FALLBACK + text[middle:]


# TRANSIENT FALLBACK
def test_a_log_without_the_fallback_passes():
    post.settled((CASES / "gm_cell_x3_run_tt_27.txt").read_text())


def test_the_fallback_fails_with_the_callers_error():
    with pytest.raises(gm_x3.StackError, match="transient fallback"):
        post.settled(FALLBACK, gm_x3.StackError)


def test_a_gmin_stepping_that_converged_passes():
    post.settled("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("main, case, extra", [
    (gm_x3.main, "gm_cell_x3_run_tt_27.txt", []),
    (cmfb_loop.main, "cmfb_x3_run_tt_27.txt", ["--prefix", "cmfb_x3"]),
    (cmfb_loop.main, "cmfb_run_tt_27.txt", []),
    (cmfb_start.main, "cmfb_start_run_tt_27.txt", []),
    (gm_phase.main, "gm_phase_run_tt_27.txt", ["--cells", str(ROOT / "cells"), "--corner", "tt_27"]),
])
def test_each_post_fails_on_a_committed_run_with_the_fallback(tmp_path, capsys, main, case, extra):
    log = tmp_path / "run.log"
    log.write_text((CASES / case).read_text())
    assert main([str(log), *extra]) == 0
    capsys.readouterr()
    log.write_text(with_fallback(case))
    assert main([str(log), *extra]) == 1
    assert "transient fallback" in capsys.readouterr().err


def test_gm_cell_op_fails_on_the_committed_run_with_the_fallback(tmp_path, capsys):
    code, _, _, _ = gm_cell_run(tmp_path, capsys)
    assert code == 0
    code, _, _, error = gm_cell_run(tmp_path, capsys, log_text=with_fallback("gm_cell_run_tt_27.txt"))
    assert code == 1
    assert "transient fallback" in error
