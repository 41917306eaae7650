import math
import tomllib

import pytest

from puddle.measure import gm_phase
from tests.conftest import ROOT

CELLS = ROOT / "cells"
RUN = ROOT / "tests" / "cases" / "gm_phase_run_tt_27.txt"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "puddle.toml").read_text())["spec"]}
OPERATING_POINT = {"vdd": 1.2, "inp": 0.6, "vcp": 0.45, "ifold": 0.7, "cmfb_y": 0.72, "tail": 0.3, "side_ua": 2.5,
                   "out_p": 0.6, "out_n": 0.6, "fold_p": 0.9, "fold_n": 0.9}
FIGURES = {"f0_hz": 1e7, "phase_bare_deg": -92.0, "phase_lead_deg": -90.3, "unity_bare_hz": 5.0e6,
           "unity_lead_hz": 4.5e6, "unity_phase_bare_deg": -91.0, "unity_phase_lead_deg": -90.1, "gm1_us": 50.0,
           "cintg_ff": 606.4}


def log(**changes):
    values = {f"gm_cell_op_{name}": value for name, value in OPERATING_POINT.items()}
    values.update({f"gm_cell_{name}": value for name, value in FIGURES.items()})
    for name, value in changes.items():
        key = f"gm_cell_{name}"
        if value is None:
            del values[key]
        else:
            values[key] = value
    return "".join(f"{name} = {value}\n" for name, value in values.items())


class Table:
    """A gm/Id table of one point everywhere, which keeps the points it was asked for."""

    def __init__(self, **values):
        self.values, self.calls = values, []

    def point(self, l_um, vgs, vds, vsb=0.0):
        self.calls.append((l_um, round(vgs, 9), round(vds, 9), round(vsb, 9)))
        return dict(self.values)


def flat_tables():
    tables = {gm_phase.PMOS: Table(gm_id=20.0, cgg_per_um=2e-15, cdd_per_um=1e-15),
              gm_phase.NMOS: Table(gm_id=20.0, cgg_per_um=2e-15, cdd_per_um=0.5e-15)}
    return tables, tables.__getitem__


def printed(text, tables_of=None):
    return dict(gm_phase.report(text, CELLS, tables_of or flat_tables()[1]))


# HAND POLE
# Cascode 2 units of 2.48 um, folding source 8 and CMFB source 2 units of 0.34 um, input device 2 units of 2 um:
# (2 + 1) fF/um * 4.96 um + 1 fF/um * 3.4 um + 0.5 fF/um * 4 um = 20.28 fF, gm 20 /V * 2.5 uA = 50 uS
HAND_POLE_HZ = 50e-6 / (2 * math.pi * 20.28e-15)


def test_pole_against_a_hand_value():
    found = printed(log())
    assert found["gm_cell_pole_hand_mhz"] == pytest.approx(HAND_POLE_HZ / 1e6, rel=1e-9)
    assert found["gm_cell_lag_hand_deg"] == pytest.approx(math.degrees(math.atan(1e7 / HAND_POLE_HZ)), rel=1e-9)


def test_pole_reads_each_device_at_its_own_voltages():
    tables, tables_of = flat_tables()
    gm_phase.fold_pole_hz(gm_phase.figures(log()), "p", gm_phase.devices(CELLS), tables[gm_phase.NMOS],
                          tables[gm_phase.PMOS])
    assert tables[gm_phase.PMOS].calls == [(0.5, 0.45, 0.3, 0.3), (0.5, 0.5, 0.3, 0.0), (0.5, 0.48, 0.3, 0.0)]
    assert tables[gm_phase.NMOS].calls == [(1.0, 0.3, 0.6, 0.3)]


def test_devices_of_the_cell_file():
    assert gm_phase.devices(CELLS) == pytest.approx({"pcascode": (4.96, 0.5), "fold": (2.72, 0.5),
                                                     "cmfb_load": (0.68, 0.5), "pair": (4.0, 1.0)})


def test_least_pole_in_both_orders():
    assert gm_phase.least_pole({"p": 200e6, "n": 300e6}) == ("p", 200e6)
    assert gm_phase.least_pole({"p": 300e6, "n": 200e6}) == ("n", 200e6)
    assert gm_phase.least_pole({"n": 250e6, "p": 250e6}) == ("p", 250e6)


class Sloped(Table):
    """gm/Id that grows with vds, so the side whose cascode has the more vds has the higher pole."""

    def point(self, l_um, vgs, vds, vsb=0.0):
        found = super().point(l_um, vgs, vds, vsb)
        found["gm_id"] = 20.0 * vds / 0.3
        return found


@pytest.mark.parametrize("changes, lower", [({"op_fold_n": 0.95}, "p"), ({"op_fold_p": 0.95}, "n")])
def test_report_takes_the_lower_side_in_both_orders(changes, lower):
    tables = {gm_phase.PMOS: Sloped(cgg_per_um=2e-15, cdd_per_um=1e-15), gm_phase.NMOS: Table(cdd_per_um=0.5e-15)}
    found = printed(log(**changes), tables.__getitem__)
    higher = "n" if lower == "p" else "p"
    assert found[f"gm_cell_pole_hand_mhz_{lower}"] < found[f"gm_cell_pole_hand_mhz_{higher}"]
    assert found["gm_cell_pole_hand_mhz"] == found[f"gm_cell_pole_hand_mhz_{lower}"]


# LAG AND UNITY GAIN
def test_lag_against_an_ideal_integrator():
    assert gm_phase.lag_deg(-90.0) == 0
    assert gm_phase.lag_deg(-92.5) == pytest.approx(2.5)
    assert gm_phase.lag_deg(-89.6) == pytest.approx(-0.4)


def test_figures_of_a_log():
    found = printed(log())
    assert found["gm_cell_lag_deg"] == pytest.approx(0.3)
    assert found["gm_cell_lag_bare_deg"] == pytest.approx(2.0)
    assert found["gm_cell_lag_unity_deg"] == pytest.approx(0.1)
    assert found["gm_cell_lag_unity_bare_deg"] == pytest.approx(1.0)
    hand = 50e-6 / (2 * math.pi * 2 * 606.4e-15)
    assert found["gm_cell_unity_hand_mhz"] == pytest.approx(hand / 1e6)
    assert found["gm_cell_unity_ratio"] == pytest.approx(4.5e6 / hand)
    assert found["gm_cell_unity_mhz"] == pytest.approx(4.5)


@pytest.mark.parametrize("bound", ["min", "max"])
def test_lag_just_past_the_row_is_printed_past_it(bound):
    limit = ROWS["gm_cell_lag"][bound]
    past = limit + (0.001 if bound == "max" else -0.001)
    found = printed(log(phase_lead_deg=-90.0 - past))
    assert found["gm_cell_lag_deg"] == pytest.approx(past)
    assert (found["gm_cell_lag_deg"] > limit) if bound == "max" else (found["gm_cell_lag_deg"] < limit)


# SIMULATION AGAINST THE HAND VALUE
def test_bare_lag_is_mostly_the_folding_pole():
    # the committed tt_27 run at the nominal tail; the body effect of the cascode, left out of the hand pole,
    # makes the simulated lag the smaller
    found = dict(gm_phase.report(RUN.read_text(), CELLS, gm_phase.corner_tables("tt_27")))
    ratio = found["gm_cell_lag_bare_deg"] / found["gm_cell_lag_hand_deg"]
    assert 0.75 <= ratio <= 1.33
    assert found["gm_cell_lag_deg"] == pytest.approx(0.2463, abs=1e-4)


# BAD LOGS
CUT = log()[:log().index("gm_cell_gm1_us")]


@pytest.mark.parametrize("text, complaint", [
    ("", "gives no"),
    (CUT, "gm_cell_gm1_us"),
    (log(cintg_ff=None), "gm_cell_cintg_ff"),
    (log(op_fold_p=None), "gm_cell_op_fold_p"),
    (log(phase_lead_deg="-9.0246e+0l"), "not a number"),
    (log(gm1_us="nan"), "finite"),
    (log(gm1_us=0), "not positive"),
    (log(cintg_ff=-606.4), "not positive"),
    (log(unity_lead_hz=-1), "not positive"),
])
def test_bad_logs_fail(text, complaint):
    with pytest.raises(gm_phase.PhaseError, match=complaint):
        printed(text)


def test_operating_point_outside_the_tables_fails():
    with pytest.raises(gm_phase.PhaseError, match="hand pole"):
        gm_phase.report(log(op_fold_p=1.3), CELLS, gm_phase.corner_tables("tt_27"))


def test_unknown_corner_fails():
    with pytest.raises(gm_phase.PhaseError, match="no table"):
        gm_phase.report(log(), CELLS, gm_phase.corner_tables("nocorner_27"))


# COMMAND LINE
def test_command_line(tmp_path, capsys, monkeypatch):
    run = tmp_path / "run.log"
    arguments = [str(run), "--cells", str(CELLS), "--corner", "tt_27"]
    assert gm_phase.main(arguments) == 1
    assert "missing" in capsys.readouterr().err
    run.write_text(CUT)
    assert gm_phase.main(arguments) == 1
    assert "gm_phase failed" in capsys.readouterr().err
    run.write_text(RUN.read_text())
    assert gm_phase.main(arguments) == 0
    assert "gm_cell_lag_deg = 0.24629" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert gm_phase.main(arguments[:-2]) == 1
    assert "corner is unknown" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")
    assert gm_phase.main(arguments[:-2]) == 0
