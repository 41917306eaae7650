import math

from . import gmid, pair_sweep, stack
from .specification import Infeasible

NMOS, PMOS = gmid.DEVICES


# PAIR
def pair_point(table, width_um, length_um, current, vcm, vdrain):
    """The table's point of one pair side carrying current, with its source where the gate voltage puts it."""
    # A light current at a low first source needs a vgs under the table's, so a higher first source is tried then
    failed = None
    for first in (0.2, 0.35, 0.5):
        try:
            return _settle_source(table, width_um, length_um, current, vcm, vdrain, first)
        except gmid.TableError as error:
            failed = error
    raise failed


def _settle_source(table, width_um, length_um, current, vcm, vdrain, source):
    for _ in range(60):
        point = table.at_density(length_um, current / width_um, vdrain - source, source)
        moved = vcm - point["vgs"]
        if moved < 0:
            raise Infeasible(f"{table.corner}: the pair needs vgs {point['vgs']:.3f} V, more than vcm {vcm:.3f} V")
        if abs(moved - source) < 1e-6:
            return point, moved
        source = moved
    raise Infeasible(f"{table.corner}: the pair's source voltage does not settle")


def current_for_gm(table, gm, width_um, length_um, vcm, vdrain):
    """Current of one pair side whose gm is the given one."""
    current = gm / 10
    for _ in range(60):
        point, _ = pair_point(table, width_um, length_um, current, vcm, vdrain)
        moved = gm / point["gm_id"]
        if abs(moved / current - 1) < 1e-7:
            return moved
        current = moved
    raise Infeasible(f"{table.corner}: no current gives gm {gm * 1e6:.1f} uS")


def pair(sizer, corner, design, cell, current, vdrain=0.95):
    """One side of a cell's pair at this corner, with its gm and gate capacitance."""
    point, source = pair_point(sizer.tables[corner][NMOS], sizer.side(design, cell), sizer.rules["pair_length_um"],
                               current, design.vcm, vdrain)
    return {**point, "source": source, "gm": point["gm_id"] * current, "current": current,
            "cgg": point["cgg_per_um"] * sizer.side(design, cell)}


def alpha(sizer, corner, design, current):
    """Slope of the master pair's gm against its current on log scales. It weighs the tail's and the pair's
    terms of a gm mismatch."""
    step = 1.01
    low = pair(sizer, corner, design, "master", current)["gm"]
    high = pair(sizer, corner, design, "master", current * step)["gm"]
    return math.log(high / low) / math.log(step)


def compression(sizer, corner, design, current, vref):
    """Compression of the master pair at vref. The sweep runs at the current rounded to 2% and vcm rounded
    to 10 mV, which moves a term of about 1% by less than 0.02%, so that the searches reuse a few sweeps."""
    bucket = round(math.log(current) / 0.02)
    level = round(design.vcm, 2)
    key = (corner, design.unit_width_um, bucket, level)
    if key not in sizer.sweeps:
        folder = sizer.runs / corner / f"pair_{len(sizer.sweeps)}"
        sizer.sweeps[key] = pair_sweep.run(folder, sizer.corners[corner], design.unit_width_um,
                                           sizer.rules["pair_length_um"], sizer.units["master"],
                                           2 * math.exp(0.02 * bucket), level, 0.95, sizer.logs)
    return pair_sweep.compression(sizer.sweeps[key], vref)


# STACK
def stack_sizes(sizer, design, current):
    """Widths of the master cell's stack from the design corner's densities at the master's side current, each
    group at its own length and gm/Id, the tail widened by the design's tail scale."""
    corner = sizer.rules["design_corner"]
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner][PMOS]
    share = sizer.rules["cascode_share"]
    kinds = {"tail": (nmos, 2), "fold": (pmos, 1 + share), "sink": (nmos, share), "pcascode": (pmos, share),
             "ncascode": (nmos, share)}
    sizes = {"pair": (sizer.side(design, "master"), sizer.rules["pair_length_um"]), "cascode_share": share}
    for role, (table, scale) in kinds.items():
        length, gm_id = design.groups[role]
        point = table.at_gm_id(length, gm_id, 0.3, 0.0)
        width = scale * current / point["id_per_um"] * (design.tail_scale if role == "tail" else 1)
        sizes[role] = (max(round(width * 20) / 20, 0.15), length)
    return sizes


def window(sizer, corner, design, current):
    """The vcm window that leaves every device of the stack its margin at this corner."""
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner][PMOS]
    return stack.vcm_window(nmos, pmos, design.sizes, current, sizer.swing(), sizer.vdd(corner), sizer.rules["margin_v"])


def short(folded, margin):
    """The devices of a stack with less than margin between Vds and Vdsat."""
    return [device for device in folded.devices if device.margin < margin]


# SUPPLY
def supply(sizer, figures, k_a=1, scale=1.0):
    """Supply current of the Gm cells, from the folding currents of their stacks, and of the blocks the plan
    budgets. Integrator 1's node has its shared stack or one per cell, the master's carries its auxiliary pair, and the error
    amplifier is counted as k_a cells like the master's without one. scale multiplies every tracking current."""
    stacks = figures.node1 + [figures.second, figures.master_stack] + [figures.stack] * k_a
    cells = 2 * sum(each.device("fold").current for each in stacks)
    fixed = sum(block.get("current_ua", 0) for block in sizer.rules["block"]) * 1e-6
    return scale * cells + fixed
