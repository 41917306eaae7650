import math
import os
import re
import statistics
import subprocess
import sys

import pytest

from puddle import kit, params, rppd_model
from puddle.measure import string_ratio
from puddle.primitives import rstring
from tests import helpers
from tests.conftest import ROOT

CELL = ROOT / "cells" / "rstring16.toml"
NETLIST = ROOT / "build" / "netlist" / "rstring16.spice"
KIT = {"rsh": 260.0, "instance_dw_um": 0.006, "model_dw_um": 0.006, "contact_ohm_um": 35.0,
       "smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}
SAMPLES = 200


# HELPERS
def log_of(units_ohm, current=10e-6):
    volts = [0.0]
    for ohm in units_ohm:
        volts.append(volts[-1] + ohm * current)
    return "".join(f"string_v_{k} = {value:.10e}\n" for k, value in enumerate(volts))


def table(units):
    return {"name": f"rstring{units}", "generator": "rstring", "unit_w_um": 1.0, "unit_l_um": 4.0, "units": units}


# TAP ERRORS
def test_equal_units_give_no_error():
    found = string_ratio.figures(log_of([1000.0] * 16), table(16))
    assert all(abs(found[f"string_error_pct_{k}"]) < 1e-9 for k in range(1, 16))
    assert abs(found["string_vref_error_pct"]) < 1e-9


def test_one_long_unit_against_hand_values():
    # Unit 0 is 1% long in a string of 4: V = 0, 1.01, 2.01, 3.01, 4.01 (in units of I R).
    # e_1 = (1.01 / 4.01) / (1 / 4) - 1 = 0.748%, e_2 = (2.01 / 4.01) / (2 / 4) - 1 = 0.249%
    # e_3 = (3.01 / 4.01) / (3 / 4) - 1 = 0.083%, vref over taps 1 and 3: (2 / 4.01) / (2 / 4) - 1 = -0.249%
    found = string_ratio.figures(log_of([1010.0, 1000.0, 1000.0, 1000.0]), table(4))
    assert found["string_error_pct_1"] == pytest.approx(100 * (1.01 / 4.01 * 4 - 1))
    assert found["string_error_pct_2"] == pytest.approx(100 * (2.01 / 4.01 * 2 - 1))
    assert found["string_error_pct_3"] == pytest.approx(100 * (3.01 / 4.01 * 4 / 3 - 1))
    assert found["string_vref_error_pct"] == pytest.approx(100 * (2 / 4.01 * 2 - 1))
    assert (found["string_worst_tap"], found["string_worst_error_pct"]) == (1, pytest.approx(0.7481, abs=1e-4))


@pytest.mark.parametrize("errors, expected", [
    ({1: 0.1, 2: -0.3, 3: 0.2}, (2, -0.3)),
    ({1: -0.3, 2: 0.1, 3: 0.2}, (1, -0.3)),
    ({1: 0.3, 2: -0.1}, (1, 0.3)),
    ({1: -0.1, 2: 0.3}, (2, 0.3)),
    ({1: -0.5, 2: 0.2}, (1, -0.5)),
    ({1: 0.2, 2: -0.5}, (2, -0.5)),
])
def test_worst_tap_keeps_its_sign_in_either_order(errors, expected):
    assert string_ratio.worst(errors) == expected


def test_worst_tap_from_a_log_in_either_order():
    # A short unit then a long one at the bottom: e_1 = 980 * 16 / 16000 - 1 = -2%, the rest 0.
    # A long unit then a short one at the top: e_15 = 15020 / 16000 * 16 / 15 - 1 = +0.1333%, the rest 0.
    low = string_ratio.figures(log_of([980.0, 1020.0] + [1000.0] * 14), table(16))
    high = string_ratio.figures(log_of([1000.0] * 14 + [1020.0, 980.0]), table(16))
    assert (low["string_worst_tap"], low["string_worst_error_pct"]) == (1, pytest.approx(-2.0))
    assert (high["string_worst_tap"], high["string_worst_error_pct"]) == (15, pytest.approx(100 * (15020 / 16000 * 16 / 15 - 1)))


def test_vref_error_sees_the_two_middle_units():
    found = string_ratio.figures(log_of([1000.0] * 7 + [1010.0, 1010.0] + [1000.0] * 7), table(16))
    assert found["string_vref_error_pct"] == pytest.approx(100 * (2020 / 16020 * 8 - 1))


def test_last_value_counts():
    text = log_of([1000.0] * 16) + "string_v_1 = 0.0101\n"
    assert string_ratio.figures(text, table(16))["string_error_pct_1"] == pytest.approx(100 * (0.0101 / 0.16 * 16 - 1))


# BAD LOGS
FULL = log_of([1000.0] * 16)


@pytest.mark.parametrize("text, complaint", [
    ("", "no string_v_"),
    ("ngspice-45 done\n", "no string_v_"),
    ("\n".join(FULL.split("\n")[:9]) + "\n", "taps \\[9, 10"),
    (FULL.replace("string_v_16 = ", "string_v_16 = x"), "not a number"),
    (FULL.replace("string_v_5 = ", "string_v_5 = nan#"), "not a number"),
    (FULL + "string_v_8 = nan\n", "not a finite"),
    (FULL + "string_v_17 = 0.2\n", "past the 16 units"),
    (FULL + "string_v_16 = 0\n", "not above its bottom"),
])
def test_bad_logs_fail(text, complaint):
    with pytest.raises(string_ratio.RatioError, match=complaint):
        string_ratio.figures(text, table(16))


@pytest.mark.parametrize("units", [3, 2, 1])
def test_string_without_a_middle_pair_fails(units):
    with pytest.raises(string_ratio.RatioError, match="middle"):
        string_ratio.figures(log_of([1000.0] * units), table(units))


def post(folder, text=None):
    """The post step as signoff runs it: from the project's root, with the run's folder in SIGNOFF_DIR."""
    if text is not None:
        (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "puddle.measure.string_ratio"], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("text", [
    None,
    "",
    "\n".join(FULL.split("\n")[:9]) + "\n",
    FULL[:len(FULL) // 2] + "\x00\x7f garbled",
    FULL.replace("e-0", "e-0e"),
], ids=["missing", "empty", "short", "cut-and-garbled", "garbled-numbers"])
def test_post_step_fails_on_a_bad_log(tmp_path, text):
    done = post(tmp_path, text)
    assert done.returncode != 0
    assert "string_ratio failed" in done.stderr
    assert done.stdout == ""


def test_post_step_prints_every_figure(tmp_path):
    done = post(tmp_path, FULL)
    assert done.returncode == 0, done.stderr
    names = re.findall(r"(?m)^(\w+) = \S+$", done.stdout)
    assert names == [f"string_error_pct_{k}" for k in range(1, 16)] + [
        "string_worst_error_pct", "string_worst_tap", "string_vref_error_pct", "string_sigma_hand_unit_pct",
        "string_sigma_hand_middle_pct", "string_sigma_hand_vref_pct", "string_middle_ratio", "string_vref_ratio"]


# HAND VALUES
def test_kit_terms_are_read():
    assert rppd_model.kit_parameters() == pytest.approx(KIT)
    assert rppd_model.kit_parameters("res_wcs")["rsh"] == pytest.approx(286.0)
    assert rppd_model.kit_parameters("res_bcs")["rsh"] == pytest.approx(234.0)


def test_unit_resistance_against_hand_value():
    # 260 ohm/sq * 4 um / (1 + 0.006 + 0.006) um = 1027.67 ohm, plus 35 ohm um / 1 um at each end
    assert rppd_model.unit_ohm(1.0, 4.0, KIT) == pytest.approx(1097.67, abs=0.01)


def test_unit_sigma_against_hand_value():
    # rsh: 1.5% / sqrt(1.006 * 4) = 0.7478%; w: 0.01 / sqrt(4) / 1.012 = 0.4941%; l: 0.01 / sqrt(1.006) / 4 = 0.2493%
    # body: 0.9303%, times 1027.67 / 1097.67 of the unit for the contacts = 0.8709%
    assert rppd_model.unit_sigma_pct(1.0, 4.0, KIT) == pytest.approx(0.8709, abs=2e-4)


def test_span_sigma_against_hand_value():
    assert rppd_model.span_sigma_pct(1.0, 8, 16) == pytest.approx(0.25)
    assert rppd_model.span_sigma_pct(1.0, 2, 16) == pytest.approx(math.sqrt(14 / 32))
    assert rppd_model.span_sigma_pct(1.0, 16, 16) == 0
    with pytest.raises(rppd_model.ModelError):
        rppd_model.span_sigma_pct(1.0, 17, 16)


def test_missing_library_fails(tmp_path):
    with pytest.raises(rppd_model.ModelError, match="missing"):
        rppd_model.kit_parameters(folder=tmp_path)


def test_library_without_a_term_fails(tmp_path):
    models = kit.ngspice_models()
    for name in (rppd_model.MODEL_LIBRARY, rppd_model.CORNER_LIBRARY):
        (tmp_path / name).write_text((models / name).read_text())
    text = (models / rppd_model.MISMATCH_LIBRARY).read_text()
    (tmp_path / rppd_model.MISMATCH_LIBRARY).write_text(re.sub(r"(?m)^\+smm_l=.*$", "", text))
    with pytest.raises(rppd_model.ModelError, match="smm_l"):
        rppd_model.kit_parameters(folder=tmp_path)


# BENCH AGAINST HAND VALUES
def simulate(folder, library, seed):
    """The string bench on the schematic netlist with the kit's rppd model alone."""
    osdi = f"osdi {kit.ngspice_models().parent / 'osdi' / 'r3_cmc.osdi'}\n"
    return helpers.schematic_bench(folder, "string.sp", "cornerRES.lib", library, seed, [NETLIST], spiceinit=osdi)


@pytest.mark.ngspice
def test_string_resistance_against_hand_value(tmp_path):
    log = simulate(tmp_path, "res_typ", 1)
    measured = float(re.search(r"(?m)^string_r_ohm\s*=\s*(\S+)", log)[1])
    width, length, units, _ = rstring.check(params.read(CELL))
    hand = units * rppd_model.unit_ohm(width / 1000, length / 1000, rppd_model.kit_parameters())
    assert measured == pytest.approx(hand, rel=0.002)


@pytest.mark.ngspice
def test_sampled_sigma_against_hand_value(tmp_path):
    cell = params.read(CELL)
    middle, vref = [], []
    for seed in range(1, SAMPLES + 1):
        found = string_ratio.figures(simulate(tmp_path, "res_typ_mismatch", seed), cell)
        middle.append(found["string_error_pct_8"])
        vref.append(found["string_vref_error_pct"])

    # 200 samples estimate sigma to 5%, so these bounds sit three standard errors out
    assert 0.85 < statistics.stdev(middle) / found["string_sigma_hand_middle_pct"] < 1.15
    assert 0.85 < statistics.stdev(vref) / found["string_sigma_hand_vref_pct"] < 1.15


# PLOT
def plot(runs, out):
    return helpers.plot("plot_string.py", runs, out)


def test_plot_of_corners_and_samples(tmp_path):
    for name, units_ohm in [("tt_27", [1000.0] * 16), ("tt_27_sample_1", [1010.0] + [1000.0] * 15),
                            ("tt_27_sample_2", [1000.0] * 15 + [990.0])]:
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(log_of(units_ohm))
    done = plot(tmp_path, tmp_path / "string.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "string.png").stat().st_size < 100_000


def test_plot_without_runs_or_with_a_bad_log_fails(tmp_path):
    assert plot(tmp_path, tmp_path / "empty.png").returncode == 1
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "run.log").write_text("string_v_0 = 0\n")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "plot_string failed" in done.stderr
    assert not list(tmp_path.glob("*.png"))
