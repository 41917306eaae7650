import math

from . import gmid, pair_sweep, stack
from .specification import Infeasible

NMOS, PMOS = gmid.DEVICES


# PAIR
def pair_point(table, width_um, length_um, current, vcm, vdrain):
    """The table's point of one pair side carrying current, with its source where the gate voltage puts it."""
    source = 0.2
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
                                           2 * math.exp(0.02 * bucket), level, 0.95)
    return pair_sweep.compression(sizer.sweeps[key], vref)


# STACK
def stack_sizes(sizer, design, current):
    """Widths of the master cell's stack from the design corner's densities at the master's side current,
    the tail widened by the design's tail scale."""
    corner = sizer.rules["design_corner"]
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner][PMOS]
    rules = sizer.rules
    share = rules["cascode_share"]
    roles = {"tail": (nmos, rules["tail_length_um"], 2, rules["source_gm_id"]),
             "fold": (pmos, rules["source_length_um"], 1 + share, rules["source_gm_id"]),
             "sink": (nmos, rules["source_length_um"], share, rules["source_gm_id"]),
             "pcascode": (pmos, rules["pcascode_length_um"], share, rules["cascode_gm_id"]),
             "ncascode": (nmos, rules["ncascode_length_um"], share, rules["cascode_gm_id"])}
    sizes = {"pair": (sizer.side(design, "master"), rules["pair_length_um"]), "cascode_share": share}
    for role, (table, length, scale, gm_id) in roles.items():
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
def supply(sizer, current, k_a=1):
    """Supply current of every Gm cell with its folding branches, and of the blocks the plan budgets."""
    share = 1 + sizer.rules["cascode_share"]
    master_tail = 2 * current
    slave_tail = master_tail * sizer.units["slave"] / sizer.units["master"]
    m3_tail = master_tail * sizer.units["m3"] / sizer.units["master"]
    cells = share * (3 * slave_tail + m3_tail) + (1 + k_a) * (share * master_tail + master_tail)
    fixed = sum(block.get("current_ua", 0) for block in sizer.rules["block"]) * 1e-6
    return cells + fixed
