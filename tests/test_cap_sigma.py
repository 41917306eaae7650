import math
import re
import statistics

import pytest

from puddle import kit, params
from puddle.measure import cap_ratio, cap_sigma
from puddle.primitives import cap_array, mim_pair
from tests import helpers
from tests.conftest import ROOT

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
LOG = """
cap_sigma_ff_c1_cintg_c1 = 3300.0
cap_sigma_ff_c3_c3a = 304.0
cap_sigma_ff_c1_cintg_cintg = 1050.0
cap_sigma_ff_c3_c3b = 300.0
"""
SAMPLES = 200


def printed(text, cells=CELLS):
    return dict(cap_sigma.report(text, cells, lambda side: 0.1 * 10 / side))


def write_cell(folder, name, capacitors, unit_um=10.0):
    (folder / f"{name}.toml").write_text(helpers.toml_text({"generator": "cap_array", "unit_um": unit_um, "capacitors": capacitors}))


def library(tmp_path, text):
    (tmp_path / cap_sigma.LIBRARY).write_text(text)
    return tmp_path


# KIT TERM AGAINST HAND VALUES
def test_kit_term_is_read():
    assert cap_sigma.kit_term() == pytest.approx((0.01, 1e12))


def test_ratio_sigma_against_hand_value():
    # 0.01 / sqrt(100 um2) = 0.1% a unit, times sqrt(1/22 + 1/7) = 0.43395
    assert cap_sigma.ratio_sigma_pct(cap_sigma.unit_sigma_pct(10.0), 22, 7) == pytest.approx(0.043395, rel=1e-4)


def test_ratio_sigma_needs_a_unit_on_each_side():
    assert cap_sigma.ratio_sigma_pct(0.1, 1, 1) == pytest.approx(0.1 * math.sqrt(2))
    with pytest.raises(cap_sigma.SigmaError, match="no ratio"):
        cap_sigma.ratio_sigma_pct(0.1, 0, 1)


def test_missing_library_fails(tmp_path):
    with pytest.raises(cap_sigma.SigmaError, match="can't be read"):
        cap_sigma.kit_term(tmp_path)


@pytest.mark.parametrize("old, new, words", [
    (".subckt cap_cmim", ".subckt cap_other", "no cap_cmim subcircuit"),
    (".param mm_ok=1", ".param mm_ok=0", "mm_ok = 1"),
    ("agauss(1, 0.01,", "gauss(1, 0.01,", "not an agauss"),
    ("agauss(1, 0.01,", "agauss(1, 0.0l,", "not a number"),
    ("agauss(1, 0.01,", "agauss(1, 0,", "not positive"),
    (": 1))'", ": 0))'", "not positive"),
    ("/sqrt(l*w*1e12))'", "/(l*w*1e12))'", "is not 1 \\+"),
    ("sqrt(l*w*1e12))'\n.endif", "sqrt(l*w*1e6))'\n.endif", "2 area laws"),
])
def test_garbled_library_fails(tmp_path, old, new, words):
    text = (kit.ngspice_models() / cap_sigma.LIBRARY).read_text()
    assert old in text
    with pytest.raises(cap_sigma.SigmaError, match=words):
        cap_sigma.kit_term(library(tmp_path, text.replace(old, new, 1)))


def test_smallest_positive_term_is_taken(tmp_path):
    text = (kit.ngspice_models() / cap_sigma.LIBRARY).read_text().replace("agauss(1, 0.01,", "agauss(1, 1e-9,", 1)
    assert cap_sigma.kit_term(library(tmp_path, text)) == pytest.approx((1e-9, 1e12))


# FIGURES OF A LOG
def test_figures_of_both_arrays():
    found = printed(LOG)
    c1_cintg = 100 * (3300 / 1050 / (22 / 7) - 1)
    assert found["cap_sigma_error_pct_c1_cintg"] == pytest.approx(c1_cintg)
    assert found["cap_sigma_kit_pct_c1_cintg"] == pytest.approx(0.1 * math.sqrt(1 / 22 + 1 / 7))
    assert found["cap_sigma_ratio_c1_cintg"] == pytest.approx(c1_cintg / (0.1 * math.sqrt(1 / 22 + 1 / 7)))
    assert found["cap_sigma_ratio_c3"] == pytest.approx(100 * (304 / 300 - 1) / 0.1)


def test_ratio_takes_the_first_over_the_second_in_both_orders():
    assert printed(LOG)["cap_sigma_ratio_c3"] == pytest.approx(100 * (304 / 300 - 1) / 0.1)
    swapped = LOG.replace("c3a = 304.0", "c3a = 300.0").replace("c3b = 300.0", "c3b = 304.0")
    assert printed(swapped)["cap_sigma_ratio_c3"] == pytest.approx(100 * (300 / 304 - 1) / 0.1)


def test_array_without_its_lines_is_left_out():
    found = printed("\n".join(line for line in LOG.splitlines() if "c1_cintg" not in line))
    assert set(found) == {"cap_sigma_error_pct_c3", "cap_sigma_kit_pct_c3", "cap_sigma_ratio_c3"}


def test_unit_side_comes_from_the_cell(tmp_path):
    write_cell(tmp_path, "cap_c3", [{"name": "c3a", "units": 2}, {"name": "c3b", "units": 2}], unit_um=20.0)
    found = dict(cap_sigma.report("cap_sigma_ff_c3_c3a = 1.0\ncap_sigma_ff_c3_c3b = 1.0\n", tmp_path))
    assert found["cap_sigma_kit_pct_c3"] == pytest.approx(0.01 / 20 * 100 * math.sqrt(1 / 2 + 1 / 2))


def test_added_array_needs_only_its_lines(tmp_path):
    write_cell(tmp_path, "cap_c1_cintg", [{"name": "c1", "units": 22}, {"name": "cintg", "units": 7}])
    write_cell(tmp_path, "cap_c3", [{"name": "c3a", "units": 2}, {"name": "c3b", "units": 2}])
    write_cell(tmp_path, "cap_c1_cintg_more", [{"name": "c1", "units": 4}, {"name": "cintg", "units": 2}])
    write_cell(tmp_path, "mim_three", [{"name": "x", "units": 2}, {"name": "y", "units": 2}, {"name": "z", "units": 4}], unit_um=14.0)
    text = LOG + "\n".join([
        "cap_sigma_ff_c1_cintg_more_c1 = 404.0", "cap_sigma_ff_c1_cintg_more_cintg = 200.0",
        "cap_sigma_ff_mim_three_x = 200.0", "cap_sigma_ff_mim_three_y = 202.0", "cap_sigma_ff_mim_three_z = 400.0",
    ])
    found = printed(text, tmp_path)
    assert found["cap_sigma_ratio_c1_cintg"] == pytest.approx(printed(LOG)["cap_sigma_ratio_c1_cintg"])
    assert found["cap_sigma_ratio_c1_cintg_more"] == pytest.approx(1.0 / (0.1 * math.sqrt(1 / 4 + 1 / 2)))
    unit = 0.1 * 10 / 14
    assert found["cap_sigma_ratio_mim_three_y"] == pytest.approx(100 * (200 / 202 - 1) / unit)
    assert found["cap_sigma_ratio_mim_three_z"] == pytest.approx(0.0)
    assert "cap_sigma_ratio_mim_three" not in found


@pytest.mark.parametrize("a, b", [(304.0, 300.0), (300.0, 304.0)])
def test_cross_coupled_pair_takes_a_over_b(tmp_path, a, b):
    write_cell(tmp_path, "cap_c3", [{"name": "c3a", "units": 2}, {"name": "c3b", "units": 2}])
    (tmp_path / "mim_c3.toml").write_text(helpers.toml_text({"generator": "mim_pair", "capacitance_ff": 303.2}))
    found = printed(f"cap_sigma_ff_mim_c3_a = {a}\ncap_sigma_ff_mim_c3_b = {b}\n", tmp_path)
    side = mim_pair.check({"capacitance_ff": 303.2}) / 1000
    assert found["cap_sigma_kit_pct_mim_c3"] == pytest.approx(0.1 * 10 / side)
    assert found["cap_sigma_ratio_mim_c3"] == pytest.approx(100 * (a / b - 1) / (0.1 * 10 / side))


def test_cross_coupled_pair_missing_a_line_fails(tmp_path):
    write_cell(tmp_path, "cap_c3", [{"name": "c3a", "units": 2}, {"name": "c3b", "units": 2}])
    (tmp_path / "mim_c3.toml").write_text(helpers.toml_text({"generator": "mim_pair", "capacitance_ff": 303.2}))
    with pytest.raises(cap_sigma.SigmaError, match="mim_c3's a but not b"):
        printed("cap_sigma_ff_mim_c3_a = 304.0\n", tmp_path)


def test_least_positive_capacitance_is_taken():
    found = printed(LOG.replace("c3b = 300.0", "c3b = 1e-9"))
    assert found["cap_sigma_error_pct_c3"] > 0


# BROKEN LOGS
@pytest.mark.parametrize("text, words", [
    ("", "no cap_sigma_ff figure"),
    ("ngspice-45 done\n", "no cap_sigma_ff figure"),
    (LOG.replace("c3a = 304.0", "c3a = 3o4"), "not a number"),
    (LOG.replace("c3a = 304.0", "c3a = nan"), "not a finite number"),
    (LOG.replace("c3b = 300.0", "c3b = 0"), "not positive"),
    (LOG.replace("c3b = 300.0", "c3b = -300.0"), "not positive"),
    (LOG.split("cap_sigma_ff_c1_cintg_cintg")[0], "cap_c1_cintg's c1 but not cintg"),
    (LOG.replace("cap_sigma_ff_c3_c3b = 300.0", ""), "cap_c3's c3a but not c3b"),
    (LOG + "cap_sigma_ff_c3_c3c = 300.0\n", "cap_sigma_ff_c3_c3c, which name no capacitor"),
])
def test_broken_log_fails(text, words):
    with pytest.raises(cap_sigma.SigmaError, match=words):
        printed(text)


def test_array_of_one_capacitor_fails(tmp_path):
    write_cell(tmp_path, "cap_one", [{"name": "a", "units": 4}])
    with pytest.raises(cap_sigma.SigmaError, match="no ratio"):
        printed("cap_sigma_ff_one_a = 600.0\n", tmp_path)


def test_missing_log_fails(tmp_path, capsys):
    assert cap_sigma.main([str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_log_fails_in_main(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("c3a = 304.0", "c3a = 3o4"))
    assert cap_sigma.main([str(log)]) == 1
    assert "cap_sigma failed" in capsys.readouterr().err


# COMMITTED RUNS
@pytest.mark.parametrize("case, c1_cintg, c3", [
    ("cap_sigma_run_tt_27.txt", 1.57424, 0.120383),
    ("cap_sigma_run_tt_27_sample_1.txt", 2.77251, -1.26904),
    ("cap_sigma_run_tt_27_sample_2.txt", 1.76302, 0.115336),
])
def test_committed_runs(tmp_path, capsys, case, c1_cintg, c3):
    log = tmp_path / "run.log"
    log.write_text((CASES / case).read_text())
    assert cap_sigma.main([str(log), "--cells", str(CELLS)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["cap_sigma_ratio_c1_cintg"]) == pytest.approx(c1_cintg, rel=1e-5)
    assert float(out["cap_sigma_ratio_c3"]) == pytest.approx(c3, rel=1e-5)


def test_wiring_share_lowers_the_expected_ratio():
    # Only the units' cores carry the kit's term, so the extracted wiring scales each capacitor's share of it
    found = cap_sigma.figures((CASES / "cap_sigma_run_tt_27.txt").read_text())
    unit = cap_ratio.kit_unit_ff(10.0)
    for keys, counts in [(("c1_cintg_c1", "c1_cintg_cintg"), (22, 7)), (("c3_c3a", "c3_c3b"), (2, 2))]:
        shares = [count * unit / found[key] for key, count in zip(keys, counts)]
        expected = math.sqrt(sum(share ** 2 / count for share, count in zip(shares, counts)) / sum(1 / count for count in counts))
        assert expected == pytest.approx(0.993, abs=0.001)


# BENCH ON THE SCHEMATIC NETLISTS
def test_equal_units_give_no_error():
    found = dict(cap_sigma.report((CASES / "cap_sigma_equal_units_tt_27.txt").read_text(), CELLS))
    assert abs(found["cap_sigma_error_pct_c1_cintg"]) < 1e-6
    assert abs(found["cap_sigma_error_pct_c3"]) < 1e-6


@pytest.mark.ngspice
def test_every_unit_draws_its_own_term(tmp_path):
    units = {}
    for cell, instance in [("cap_c1_cintg", "xc1_cintg"), ("cap_c3", "xc3")]:
        for device in cap_array.netlist_devices(params.read(CELLS / f"{cell}.toml")):
            if device.top != cap_array.DUMMY:
                units.setdefault((cap_ratio.suffix(cell), device.top[:-1]), []).append(f"@c.{instance}.x{device.name}.c1[scale]")
    lines = "".join(f"print {name}\n" for names in units.values() for name in names)
    log = helpers.cap_sigma_bench(tmp_path, "cap_typ_mismatch", 1, lines)
    scale = {name: float(value) for name, value in re.findall(r"(?m)^(@\S+)\s*=\s*(\S+)\s*$", log)}
    capacitance = cap_sigma.figures(log)
    unit = cap_ratio.kit_unit_ff(10.0)
    for (suffix, capacitor), names in units.items():
        drawn = [scale[name] for name in names]
        assert len(set(drawn)) == len(drawn) > 1
        assert capacitance[f"{suffix}_{capacitor}"] == pytest.approx(unit * sum(drawn), rel=1e-6)


@pytest.mark.ngspice
def test_sampled_sigma_against_the_kit(tmp_path):
    ratios = {"c1_cintg": [], "c3": []}
    for seed in range(1, SAMPLES + 1):
        found = dict(cap_sigma.report(helpers.cap_sigma_bench(tmp_path, "cap_typ_mismatch", seed), CELLS))
        for name in ratios:
            ratios[name].append(found[f"cap_sigma_ratio_{name}"])

    # 200 samples estimate sigma to 5%, so these bounds sit three standard errors out
    for name, values in ratios.items():
        assert 0.85 < statistics.stdev(values) < 1.15, name


# PLOT
def plot(runs, out):
    return helpers.plot("plot_cap_sigma.py", runs, out)


def test_plot_of_the_samples(tmp_path):
    for k in (1, 2):
        (tmp_path / f"tt_27_sample_{k}").mkdir()
        (tmp_path / f"tt_27_sample_{k}" / "run.log").write_text((CASES / f"cap_sigma_run_tt_27_sample_{k}.txt").read_text())
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "run.log").write_text("not read, since the nominal run is no sample\n")
    done = plot(tmp_path, tmp_path / "cap_sigma.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "cap_sigma.png").stat().st_size < 100_000


def test_plot_without_samples_or_with_a_bad_log_fails(tmp_path):
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "run.log").write_text((CASES / "cap_sigma_run_tt_27.txt").read_text())
    assert plot(tmp_path, tmp_path / "empty.png").returncode == 1
    (tmp_path / "tt_27_sample_1").mkdir()
    (tmp_path / "tt_27_sample_1" / "run.log").write_text("cap_sigma_ff_c3_c3a = x\n")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "plot_cap_sigma failed" in done.stderr
    assert not list(tmp_path.glob("*.png"))
