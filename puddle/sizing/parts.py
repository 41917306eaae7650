from dataclasses import dataclass

from . import area, matching
from .specification import SizingError

STACK_ROLES = (("fold", "pmos"), ("pcascode", "pmos"), ("ncascode", "nmos"), ("sink", "nmos"))


@dataclass(frozen=True)
class Part:
    name: str
    area_um2: float
    how: str
    drawn: bool


def group(sizer, name, device, width_um, length_um, counts):
    """One group of matched devices drawn by the mirror generator, each device split into equal units."""
    unit_width, units = area.even_split(width_um, length_um, sizer.rules["unit_width_most_um"])
    drawn = area.device_group(device, unit_width, length_um, [units * count for count in counts])
    return Part(name, drawn.area_um2, f"mirror, {units * sum(counts)} units of {unit_width:g} by {length_um:g} um", True)


def stack_groups(sizer, label, folded):
    """The folding sources, cascodes and sinks of one stack, both sides in one group each."""
    found = []
    for role, device in STACK_ROLES:
        each = folded.device(role)
        found.append(group(sizer, f"{label}, {role}", device, each.width_um, each.length_um, [1, 1]))
    return found


def capacitors(sizer, design, loop_filter_units):
    rules = sizer.rules
    unit_ff = sizer.unit_cap("tt_27" if "tt_27" in sizer.corners else next(iter(sizer.corners))) * 1e15
    half = design.integrating_units // 2
    c1_sites = design.c1_units + (1 if design.c1_fraction > 0 else 0)
    found = []
    for name, counts in (("slave Cintg, integrator 1", [half, half]), ("slave Cintg, integrator 2", [half, half]),
                         ("master C1", [c1_sites])):
        drawn = area.unit_array(counts, rules["unit_um"], "half")
        found.append(Part(name, drawn.area_um2, f"cap_array, {' + '.join(map(str, counts))} units, half ring", True))
    for name, units in (("master C2", design.c2_units), ("loop filter", loop_filter_units)):
        drawn = area.plain_cap(units * unit_ff)
        found.append(Part(name, drawn.area_um2, f"mim_plain, {units * unit_ff:.0f} fF", True))
    for name in ("master C3a and C3b", "error amplifier C3a and C3b"):
        drawn = area.cap_pair(rules["storage_units"] * unit_ff)
        found.append(Part(name, drawn.area_um2, f"mim_pair, {rules['storage_units'] * unit_ff:.0f} fF each", True))
    load = rules["cm_load_units"] * unit_ff
    for name in ("slave CM loads, integrator 1", "slave CM loads, integrator 2", "master CM loads",
                 "error amplifier CM loads"):
        drawn = area.gate_cap(load, design.vcm, rules["cm_load_unit_w_um"], rules["cm_load_unit_l_um"])
        found.append(Part(name, 2 * drawn.area_um2, f"mos_cap, two of {load:.0f} fF", True))
    return found


def transistors(sizer, design, figures):
    """Pairs, the tail tree, the stacks of the chosen topology and the lead devices."""
    units, rules = sizer.units, sizer.rules
    unit_width, length = design.unit_width_um, rules["pair_length_um"]
    found = []
    for name, count in (("master pair", units["master"]), ("master auxiliary pair", units["master"]),
                        ("slave Gm1 pair", units["slave"]), ("slave Gm2 pair", units["slave"]),
                        ("slave Gm4 pair", units["slave"]), ("slave M3 pair", units["m3"])):
        drawn = area.pair_group(unit_width, length, count)
        found.append(Part(name, drawn.area_um2, f"cc_pair, {count} units of {unit_width:g} by {length:g} um a side", True))

    # TAIL TREE
    tail_unit, tail_count = matching.tail_units(sizer, design)
    tail_length = design.sizes["tail"][1]
    multiple = {}
    for name in ("slave", "m3"):
        if units[name] % units["master"]:
            raise SizingError(f"the {name} cell's pair units are not a whole multiple of the master's, so its tail "
                              "has no whole units")
        multiple[name] = units[name] // units["master"]
    counts = [2] + [tail_count * each for each in (1, 1, multiple["slave"], multiple["slave"], multiple["slave"],
                                                    multiple["m3"])]
    drawn = area.device_group("nmos", tail_unit, tail_length, counts)
    found.append(Part("tail tree, master, auxiliary and slave tails", drawn.area_um2,
                      f"mirror, {sum(counts)} units of {tail_unit:g} by {tail_length:g} um", True))

    # STACKS
    found += stack_groups(sizer, "master stack", figures.master_stack)
    if design.node_stack == "shared":
        found += stack_groups(sizer, "integrator 1 shared stack", figures.shared)
    else:
        found += per_cell_stacks(sizer, figures)
    found += stack_groups(sizer, "integrator 2 stack", figures.second)
    if design.lead_um > 0:
        cascode = figures.node1[0].device("pcascode")
        found.append(group(sizer, "lead devices, four Cintg halves", "pmos", design.lead_um, cascode.length_um,
                           [1, 1, 1, 1]))
    return found


def per_cell_stacks(sizer, figures):
    """Integrator 1's stacks drawn one per cell, against the shared stack."""
    found = []
    for name, folded in figures.per_cell.items():
        found += stack_groups(sizer, f"integrator 1 {name} stack", folded)
    return found


def budgeted(sizer):
    return [Part(block["name"], float(block["area_um2"]), "plan", False) for block in sizer.rules["block"]]


def block_parts(sizer, design, figures, loop_filter_units):
    """Every part of the block: drawn by its generator at the chosen sizes, or the plan's figure."""
    try:
        return (capacitors(sizer, design, loop_filter_units) + transistors(sizer, design, figures)
                + budgeted(sizer))
    except area.AreaError as error:
        raise SizingError(str(error)) from None


def total(sizer, parts):
    return area.block_total([(part.name, part.area_um2) for part in parts], sizer.rules["block_area_before_routing_um2"])
