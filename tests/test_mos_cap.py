import math
import re
from collections import Counter

import pytest

from puddle import params, readback
from puddle.measure import mos_cap_cv
from puddle.primitives import mos_cap
from tests import helpers
from tests.conftest import ROOT
from tests.helpers import REMOVE, toml_text

CELLS = ROOT / "cells"
CELL = CELLS / "mos_cap_cm.toml"
RUN = ROOT / "tests" / "cases" / "mos_cap_run_tt_27.txt"
GOOD = {"generator": "mos_cap", "capacitance_ff": 303.2, "vg_v": 0.657, "unit_w_um": 6.4, "unit_l_um": 2.0}

# HAND VALUE OF ONE FINGER
# The tt_27 table's Cgg at L 2 um, vsb 0, vds 0.05 V is 23.757 fF/um at 0.65 V and 23.919 fF/um at 0.675 V,
# so 0.657 V lies 0.28 of the way between them.
HAND_UNIT_FF = (23.757 + 0.28 * (23.919 - 23.757)) * 6.4
# The committed cell's finger of 6.6 um at the sizing's vcm of 0.593 V, between 23.158 fF/um at 0.575 V and
# 23.380 fF/um at 0.6 V
CELL_UNIT_FF = (23.158 + 0.72 * (23.380 - 23.158)) * 6.6


def changed(**changes):
    return helpers.changed(GOOD, **changes)


def generate(folder, parameters, capsys):
    return helpers.generate(folder, parameters, capsys, "mos_cap")


def log(gate=0.593, **values):
    figures = {"0v": 53.9, "0v3": 229.2, "vcm": 305.5, "1v2": 325.7}
    figures.update(values)
    lines = [f"cgate_ff_cm_{point} = {value}" for point, value in figures.items() if value is not None]
    if gate is not None:
        lines.append(f"cgate_vcm_v_cm = {gate}")
    return "\n".join(lines) + "\n"


def printed(text):
    return dict(mos_cap_cv.report(text, CELLS, lambda: 15.0))


# FINGER COUNT
def test_unit_matches_the_hand_value():
    assert mos_cap.unit_ff(6400, 2000, 0.657) == pytest.approx(HAND_UNIT_FF, rel=1e-4)


def test_committed_cell_takes_two_fingers():
    assert mos_cap.unit_ff(6600, 2000, 0.593) == pytest.approx(CELL_UNIT_FF, rel=1e-4)
    assert 303.2 / CELL_UNIT_FF == pytest.approx(1.970, abs=1e-3)
    assert mos_cap.check(params.read(CELL)) == (6600, 2000, 2)


@pytest.mark.parametrize("share, count", [(0.5, 1), (1.0, 1), (1.0001, 2), (2.0, 2), (2.0001, 3), (64.0, 64)])
def test_count_is_the_least_that_reaches_the_value(share, count):
    unit = mos_cap.unit_ff(6400, 2000, 0.657)
    assert mos_cap.check(changed(capacitance_ff=share * unit))[2] == count


@pytest.mark.parametrize("count", range(1, mos_cap.LARGEST_COUNT + 1))
def test_pattern_holds_every_count(count):
    rows = mos_cap.pattern(count)
    assert sum(rows) == count
    assert len(rows) <= mos_cap.LARGEST_ROWS
    assert all(row == rows[0] for row in rows[:-1]) and 1 <= rows[-1] <= rows[0] <= mos_cap.LARGEST_COLUMNS


def test_pattern_of_a_few_counts():
    assert mos_cap.pattern(2) == [2]
    assert mos_cap.pattern(8) == [8]
    assert mos_cap.pattern(9) == [5, 4]
    assert mos_cap.pattern(64) == [8] * 8


@pytest.mark.parametrize("count", [0, 65, 2.0])
def test_pattern_refuses_a_count_it_cannot_hold(count):
    with pytest.raises(mos_cap.MosCapError, match="fingers"):
        mos_cap.pattern(count)


# BAD PARAMETERS
BAD = [
    pytest.param(changed(capacitance_ff=0.0), ["capacitance_ff", "needs no unit"], id="value-zero"),
    pytest.param(changed(capacitance_ff=0.4999 * HAND_UNIT_FF), ["half a unit"], id="value-under-half-a-unit"),
    pytest.param(changed(capacitance_ff=-303.2), ["capacitance_ff", "negative"], id="value-negative"),
    pytest.param(changed(capacitance_ff=float("nan")), ["capacitance_ff", "finite"], id="value-nan"),
    pytest.param(changed(capacitance_ff=float("inf")), ["capacitance_ff", "finite"], id="value-infinite"),
    pytest.param(changed(capacitance_ff="303.2"), ["capacitance_ff", "not a number"], id="value-string"),
    pytest.param(changed(capacitance_ff=REMOVE), ["capacitance_ff", "missing"], id="value-missing"),
    pytest.param(changed(capacitance_ff=64.01 * HAND_UNIT_FF), ["65 units", "64"], id="count-over-largest"),
    pytest.param(changed(unit_w_um=6.405), ["unit_w_um", "grid"], id="width-off-grid"),
    pytest.param(changed(unit_w_um=0.29), ["unit_w_um", "least"], id="width-under-least"),
    pytest.param(changed(unit_w_um=10.01), ["largest"], id="width-over-kit"),
    pytest.param(changed(unit_l_um=2.005), ["unit_l_um", "grid"], id="length-off-grid"),
    pytest.param(changed(unit_l_um=0.12), ["unit_l_um", "least"], id="length-under-least"),
    pytest.param(changed(unit_l_um=0.75), ["L 0.75 um", "not in the"], id="length-not-in-table"),
    pytest.param(changed(vg_v=0.175), ["vgs 0.175 V", "outside"], id="gate-under-table"),
    pytest.param(changed(vg_v=1.225), ["vgs 1.225 V", "outside"], id="gate-over-table"),
    pytest.param(changed(vg_v=float("nan")), ["vg_v", "finite"], id="gate-nan"),
    pytest.param(changed(vg_v=REMOVE), ["vg_v", "missing"], id="gate-missing"),
    pytest.param(changed(units=2), ["units", "not a parameter"], id="unknown-key"),
    pytest.param('generator = "mos_cap"\ncapacitance_ff = [303.2\n', ["can't be read"], id="garbled-toml"),
]


@pytest.mark.parametrize("parameters, words", BAD)
def test_bad_parameters_fail_and_write_nothing(tmp_path, capsys, parameters, words):
    helpers.assert_refused(tmp_path, parameters, capsys, "mos_cap", words)


# GOOD PARAMETERS AT THE EDGES
def sound(gds, count):
    found = readback.read(gds, "mos_cap")
    faults = []
    nets = Counter((channel.net, channel.left_net, channel.right_net) for channel in found.channels)
    if nets != {("g", "b", "b"): count}:
        faults.append(f"fingers by gate and diffusion nets {dict(nets)}, {count} on g between b expected")
    if found.ring.kind != "ptap" or not found.ring.closed or not found.ring.encloses_channels:
        faults.append("the ptap ring is open or leaves a finger outside")
    faults += [f"no contacts on the {side} side" for side, count in found.ring.contacts.items() if count == 0]
    return faults


GOOD_EDGES = [
    pytest.param(changed(), 2, id="committed-size"),
    pytest.param(changed(capacitance_ff=0.5 * HAND_UNIT_FF), 1, id="half-a-unit"),
    pytest.param(changed(capacitance_ff=9 * HAND_UNIT_FF), 9, id="two-rows"),
    pytest.param(changed(unit_w_um=10.0, capacitance_ff=64 * 10 / 6.4 * HAND_UNIT_FF), 64, id="largest"),
    pytest.param(changed(unit_w_um=0.3, unit_l_um=0.5, capacitance_ff=5.0), 3, id="smallest-unit"),
]


@pytest.mark.parametrize("parameters, count", GOOD_EDGES)
def test_good_parameters_build_a_sound_capacitor(tmp_path, capsys, parameters, count):
    code, error, gds = generate(tmp_path, toml_text(parameters), capsys)
    assert code == 0, error
    assert mos_cap.check(parameters)[2] == count
    assert sound(gds, count) == []


# NETLIST
def test_netlist_devices_and_ports():
    table = params.read(CELL)
    assert mos_cap.ports(table) == ("g", "b")
    found = mos_cap.netlist_devices(table)
    assert [device.name for device in found] == ["cap0_0", "cap0_1"]
    assert {device[1:] for device in found} == {("b", "g", "b", "b", "nmos", 6600, 2000)}


def test_netlists_of_two_rows_name_every_finger():
    found = mos_cap.netlist_devices(changed(capacitance_ff=9 * HAND_UNIT_FF))
    assert [device.name for device in found] == [f"cap0_{c}" for c in range(5)] + [f"cap1_{c}" for c in range(4)]


def test_written_netlist_holds_the_fingers():
    path = ROOT / "build" / "netlist" / "mos_cap_cm.spice"
    assert path.is_file(), f"{path} is not built; run make all"
    assert Counter(helpers.instances(path, 4)) == {("b", "g", "b", "b", "sg13_lv_nmos", "6.6u", "2u", "1"): 2}
    header = re.search(r"(?im)^\.subckt\s+(\S+)\s*\n\+\s*(.*)$", path.read_text())
    assert header and header[1] == "mos_cap_cm" and header[2].split() == ["g", "b"]


# POST STEP
def test_figures_of_the_committed_cell():
    found = printed(log())
    assert found["mos_cap_value_ratio_cm"] == pytest.approx(305.5 / 303.2)
    assert found["mos_cap_ff_per_um2_cm"] == pytest.approx(305.5 / 26.4)
    assert found["mos_cap_kit_cox_ff_cm"] == pytest.approx(15.0 * 26.4)


@pytest.mark.parametrize("share", [0.7999, 0.8, 1.2, 1.2001])
def test_ratio_is_printed_as_simulated_about_the_limits(share):
    # The post step prints the ratio; the row's limits of 0.8 and 1.2 are judged by signoff
    assert printed(log(vcm=share * 303.2))["mos_cap_value_ratio_cm"] == pytest.approx(share, rel=1e-9)


@pytest.mark.parametrize("gate", [0.592, 0.594])
def test_vcm_within_a_millivolt_is_taken(gate):
    assert "mos_cap_value_ratio_cm" in printed(log(gate=gate))


@pytest.mark.parametrize("gate", [0.5919, 0.5941])
def test_vcm_past_a_millivolt_fails(gate):
    with pytest.raises(mos_cap_cv.CvError, match="vg_v = 0.593"):
        printed(log(gate=gate))


@pytest.mark.parametrize("text, words", [
    ("", "no cgate_ff figure"),
    ("ngspice stopped\n", "no cgate_ff figure"),
    (log(gate=None), "no cgate_vcm_v_cm"),
    (log(**{"0v3": None}), "lacks cgate_ff_cm_0v3"),
    (log(vcm=None, **{"1v2": None}), "lacks cgate_ff_cm_vcm, cgate_ff_cm_1v2"),
    (log(vcm="3o5.5"), "not a number"),
    (log(vcm="nan"), "not a finite number"),
    (log(gate="0.6S7"), "not a number"),
    (log(vcm=-305.5), "not positive"),
    (log().replace("_cm_", "_other_"), "no MOS capacitor of the cells folder"),
])
def test_broken_log_fails(text, words):
    with pytest.raises(mos_cap_cv.CvError, match=words):
        printed(text)


def test_missing_log_fails(tmp_path, capsys):
    assert mos_cap_cv.main([str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(RUN.read_text())
    assert mos_cap_cv.main([str(path), "--cells", str(CELLS)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"(?m)^mos_cap_value_ratio_cm = 1\.02\d*$", out)
    assert "mos_cap_kit_cox_ff_cm = 406.9" in out


# HAND VALUE FROM THE KIT
def test_kit_oxide_capacitance_matches_the_hand_value():
    # eps of SiO2 over the 2.2404 nm toxo of the kit's sg13g2_lv_nmos_psp card
    assert mos_cap_cv.kit_cox_ff_per_um2() == pytest.approx(3.9 * 8.854 / 2.2404, rel=1e-4)


def test_simulated_capacitance_against_the_oxide():
    # In inversion the charge sits below the oxide and the poly gate depletes, which together act as about half a
    # nanometre more oxide on the 2.24 nm, so C/(Cox W L) near 0.8 is expected. At vcm the channel is some 0.38 V
    # over its threshold, short of strong inversion, and the overlaps and wiring add a few percent.
    found = dict(mos_cap_cv.report(RUN.read_text(), CELLS))
    simulated = found["mos_cap_value_ratio_cm"] * GOOD["capacitance_ff"]
    ratio = simulated / found["mos_cap_kit_cox_ff_cm"]
    assert 0.7 < ratio < 0.9
    assert found["mos_cap_kit_cox_ff_cm"] == pytest.approx(3.9 * 8.854 / 2.2404 * 2 * 6.6 * 2.0, rel=1e-4)


def test_missing_kit_models_fail(tmp_path):
    with pytest.raises(mos_cap_cv.CvError, match="can't be read"):
        mos_cap_cv.kit_cox_ff_per_um2(tmp_path)


def test_garbled_kit_models_fail(tmp_path):
    (tmp_path / mos_cap_cv.MODEL_FILE).write_text(".model sg13g2_lv_nmos_psp psp103va\n+ toxv = 2e-9\n")
    with pytest.raises(mos_cap_cv.CvError, match="no toxo"):
        mos_cap_cv.kit_cox_ff_per_um2(tmp_path)
    (tmp_path / mos_cap_cv.MODEL_FILE).write_text(".model sg13g2_lv_nmos_psp psp103va\n+ toxo = '2.2x-9*k'\n")
    with pytest.raises(mos_cap_cv.CvError, match="not a number"):
        mos_cap_cv.kit_cox_ff_per_um2(tmp_path)


# CURVE FILE
CURVE = " vg_v              cgate_ff\n 0.0 53.9\n 0.025 53.8\n 0.05 54.1\n"


def test_curve_is_read():
    assert mos_cap_cv.curve(CURVE) == ([0.0, 0.025, 0.05], [53.9, 53.8, 54.1])


@pytest.mark.parametrize("text, words", [
    ("", "no header"),
    (CURVE.replace("cgate_ff", "c"), "no header"),
    (" vg_v cgate_ff\n 0.0 53.9\n", "too few points"),
    (CURVE + " 0.075\n", "line 5"),
    (CURVE.replace("53.8", "5e.8"), "not a number"),
    (CURVE.replace("0.05", "0.0"), "do not rise"),
])
def test_broken_curve_fails(text, words):
    with pytest.raises(mos_cap_cv.CvError, match=words):
        mos_cap_cv.curve(text)


# PLOT
def runs_folder(folder, corners, curve=None):
    for corner in corners:
        (folder / corner).mkdir()
        (folder / corner / "run.log").write_text(RUN.read_text())
        points = [(0.025 * k, 50 + 250 * (1 - math.exp(-0.1 * k))) for k in range(49)]
        text = curve or " vg_v cgate_ff\n" + "".join(f" {v:.3f} {c:.4f}\n" for v, c in points)
        (folder / corner / "mos_cap_cv_cm.txt").write_text(text)


def plot(runs, out):
    return helpers.plot("plot_mos_cap.py", runs, out)


def test_plot_of_every_corner(tmp_path):
    runs_folder(tmp_path, ("tt_27", "ss_125", "ff_m40", "sf_27", "fs_27"))
    done = plot(tmp_path, tmp_path / "mos_cap.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "mos_cap.png").stat().st_size < 100_000


def test_plot_without_runs_fails(tmp_path):
    done = plot(tmp_path, tmp_path / "empty.png")
    assert done.returncode == 1 and "no run" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_plot_with_a_bad_or_missing_curve_fails(tmp_path):
    runs_folder(tmp_path, ("tt_27",), curve=" vg_v cgate_ff\n 0.0 x\n 0.1 2\n")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "plot_mos_cap failed" in done.stderr
    (tmp_path / "tt_27" / "mos_cap_cv_cm.txt").unlink()
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "wrote no curve" in done.stderr
    assert not list(tmp_path.glob("*.png"))
