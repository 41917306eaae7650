import argparse
import math
import os
import sys
from pathlib import Path

from .. import params
from ..blocks import gm_cell
from ..sizing import gmid
from . import post

SIDES = ("p", "n")
OPERATING_POINT = ["gm_cell_op_vdd", "gm_cell_op_inp", "gm_cell_op_vcp", "gm_cell_op_ifold", "gm_cell_op_cmfb_y",
                   "gm_cell_op_tail", "gm_cell_op_side_ua"] + [f"gm_cell_op_{node}_{side}" for side in SIDES
                                                              for node in ("out", "fold")]
FIGURES = ["gm_cell_f0_hz", "gm_cell_phase_bare_deg", "gm_cell_phase_lead_deg", "gm_cell_unity_bare_hz",
           "gm_cell_unity_lead_hz", "gm_cell_unity_phase_bare_deg", "gm_cell_unity_phase_lead_deg", "gm_cell_gm1_us",
           "gm_cell_cintg_ff"]
POSITIVE = ["gm_cell_f0_hz", "gm_cell_unity_bare_hz", "gm_cell_unity_lead_hz", "gm_cell_gm1_us", "gm_cell_cintg_ff",
            "gm_cell_op_vdd", "gm_cell_op_side_ua"]
CELL = "gm_cell.toml"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


class PhaseError(ValueError):
    pass


def figures(text):
    """{name: value} of every figure and operating-point voltage the bench prints; the last value counts."""
    found = post.named(text, FIGURES + OPERATING_POINT, PhaseError)
    return post.positive(found, POSITIVE, PhaseError)


def lag_deg(phase_deg):
    """Lag against an ideal integrator, whose phase is -90 degrees; positive when the cell lags."""
    return -90.0 - phase_deg


def devices(cells_folder):
    """{role: (width_um, length_um)} of the folding node's devices, one side, from the cell file."""
    table = params.read(Path(cells_folder) / CELL)
    try:
        gm_cell.blocks(table)
    except gm_cell.GmCellError as error:
        raise PhaseError(str(error)) from None
    found = {role: (table[role]["unit"][0] * table[role]["units"], table[role]["unit"][1])
             for role in ("fold", "cmfb_load", "pcascode")}
    found["pair"] = (table["pair_unit"][0] * table["pairs"][0], table["pair_unit"][1])
    return found


def fold_pole_hz(op, side, sizes, nmos, pmos):
    """The folding node's pole from the PMOS cascode's gm over the node's capacitance, as the sizing takes it: the
    cascode's gate and drain, the folding and CMFB sources' drains and the input device's drain. The cascode carries
    the side current; gm/Id and the capacitances come from the gm/Id tables at the operating point's voltages."""
    vdd, fold, out = op["gm_cell_op_vdd"], op[f"gm_cell_op_fold_{side}"], op[f"gm_cell_op_out_{side}"]
    tail = op["gm_cell_op_tail"]
    width, length = sizes["pcascode"]
    cascode = pmos.point(length, fold - op["gm_cell_op_vcp"], fold - out, vdd - fold)
    gm = cascode["gm_id"] * op["gm_cell_op_side_ua"] * 1e-6
    capacitance = (cascode["cgg_per_um"] + cascode["cdd_per_um"]) * width
    for role, gate in (("fold", op["gm_cell_op_ifold"]), ("cmfb_load", op["gm_cell_op_cmfb_y"])):
        width, length = sizes[role]
        capacitance += pmos.point(length, vdd - gate, vdd - fold, 0.0)["cdd_per_um"] * width
    width, length = sizes["pair"]
    capacitance += nmos.point(length, op["gm_cell_op_inp"] - tail, fold - tail, tail)["cdd_per_um"] * width
    return gm / (2 * math.pi * capacitance)


def least_pole(poles):
    """(side, pole) of the lower pole; p on a tie."""
    if not poles:
        raise PhaseError("no side has a folding-node pole")
    side = min(sorted(poles), key=lambda name: (poles[name], name != "p"))
    return side, poles[side]


def report(text, cells_folder, tables_of):
    """Printed figures, as (name, value) in order. tables_of(device) gives the gm/Id table at the run's corner."""
    found = figures(text)
    sizes = devices(cells_folder)
    try:
        nmos, pmos = tables_of(NMOS), tables_of(PMOS)
        poles = {side: fold_pole_hz(found, side, sizes, nmos, pmos) for side in SIDES}
    except gmid.TableError as error:
        raise PhaseError(f"the hand pole can't be found: {error}") from None
    _, pole = least_pole(poles)
    f0 = found["gm_cell_f0_hz"]
    hand_unity = found["gm_cell_gm1_us"] * 1e-6 / (2 * math.pi * 2 * found["gm_cell_cintg_ff"] * 1e-15)
    return [
        ("gm_cell_lag_deg", lag_deg(found["gm_cell_phase_lead_deg"])),
        ("gm_cell_lag_bare_deg", lag_deg(found["gm_cell_phase_bare_deg"])),
        ("gm_cell_lag_hand_deg", math.degrees(math.atan(f0 / pole))),
        ("gm_cell_pole_hand_mhz", pole / 1e6),
        *((f"gm_cell_pole_hand_mhz_{name}", poles[name] / 1e6) for name in SIDES),
        ("gm_cell_lag_unity_deg", lag_deg(found["gm_cell_unity_phase_lead_deg"])),
        ("gm_cell_lag_unity_bare_deg", lag_deg(found["gm_cell_unity_phase_bare_deg"])),
        ("gm_cell_unity_mhz", found["gm_cell_unity_lead_hz"] / 1e6),
        ("gm_cell_unity_bare_mhz", found["gm_cell_unity_bare_hz"] / 1e6),
        ("gm_cell_unity_hand_mhz", hand_unity / 1e6),
        ("gm_cell_unity_ratio", found["gm_cell_unity_lead_hz"] / hand_unity),
    ]


def corner_tables(corner, folder=None):
    if not corner:
        raise PhaseError("the run's corner is unknown: SIGNOFF_CORNER is not set and no --corner is given")

    def tables_of(device):
        return gmid.load(device, corner, folder)
    return tables_of


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--tables", type=Path)
    known, rest = parser.parse_known_args(argv)
    return post.run("gm_phase", lambda text, cells: report(text, cells, corner_tables(known.corner, known.tables)),
                    rest)


if __name__ == "__main__":
    sys.exit(main())
