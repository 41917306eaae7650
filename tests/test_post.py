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


# POSITIVE FIGURES AND DECK PARAMETERS
@pytest.mark.parametrize("values, bad", [({"a": 1.0, "b": 0.0}, "b"), ({"a": -1e-12, "b": 2.0}, "a")])
def test_the_first_figure_not_positive_fails(values, bad):
    with pytest.raises(gm_x3.StackError, match=f"^{bad} = .* is not positive"):
        post.positive(values, ["a", "b"], gm_x3.StackError)


def test_positive_figures_pass():
    assert post.positive({"a": 1e-15, "b": 3.0}, ["a", "b"]) == {"a": 1e-15, "b": 3.0}


def test_deck_params_read_and_refuse(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param tail=1 fold_ref_drop=0.295\n* sink_v=0.9 in a comment is not a parameter\n")
    assert post.deck_params(deck, ["fold_ref_drop"]) == {"fold_ref_drop": 0.295}
    with pytest.raises(ValueError, match="sets no .param sink_v"):
        post.deck_params(deck, ["fold_ref_drop", "sink_v"])
    with pytest.raises(ValueError, match="is missing"):
        post.deck_params(tmp_path / "none.sp", ["tail"])


def test_the_integrator_and_filter_decks_give_their_servo_targets():
    from puddle.measure import gmc_filter, gmc_integrator
    assert gmc_integrator.servo_targets(ROOT / "benches" / "gmc_integrator.sp") == (0.295, 0.280)
    assert gmc_integrator.servo_targets(ROOT / "benches" / "gmc_filter.sp", gmc_filter.FilterError) == (0.295, 0.280)
    with pytest.raises(gmc_filter.FilterError, match="is missing"):
        gmc_integrator.servo_targets(ROOT / "benches" / "none.sp", gmc_filter.FilterError)
