from dataclasses import dataclass

from .. import params
from ..devices import Capacitor, Mos, Resistor
from ..primitives import cascode, cc_pair, mirror

NEEDS = {"tail": ("reference",), "fold": ("reference", "units"), "cmfb_load": ("reference", "units"),
         "pcascode": ("reference", "units"), "ncascode": ("units",), "sink": ("reference", "units"),
         "cmfb_tail": ("reference", "units"), "cmfb_x": ("reference", "units"), "sense": ("units",)}
SUPPLIES = ("vdd", "vss")
BIASES = ("vcm", "itail", "ifold", "isink", "icmfb", "vcp", "vcn")
TERMINALS = {Mos: ("drain", "gate", "source", "bulk"), Resistor: ("plus", "minus", "bulk"), Capacitor: ("top", "bottom")}


class GmCellError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    """One primitive of the cell: its generator, its parameter table and the cell net on each of its ports."""
    name: str
    generator: object
    table: dict
    nets: dict


def unit(table, group, where):
    entry = table.get(group)
    if not isinstance(entry, dict):
        raise GmCellError(f"{where}: [{group}] is missing")
    size = entry.get("unit")
    if not (isinstance(size, list) and len(size) == 2):
        raise GmCellError(f"{where}: {group}.unit = {size!r} is not [width_um, length_um]")
    extra = sorted(set(entry) - {"unit"} - set(NEEDS[group]))
    if extra:
        raise GmCellError(f"{where}: [{group}] takes no {', '.join(extra)}")
    try:
        counts = {key: params.count(entry, key, f"{where}: {group}") for key in NEEDS[group]}
    except params.ParameterError as error:
        raise GmCellError(str(error)) from None
    return size, counts


def suffixes(table):
    pairs = table.get("pairs")
    if not isinstance(pairs, list) or not pairs:
        raise GmCellError(f"gm_cell {table.get('name', '?')}: pairs = {pairs!r} must list each pair's units a side")
    if len(pairs) == 1:
        return [""]
    return [str(k + 1) for k in range(len(pairs))]


def blocks(table):
    """The cell's primitives in drawing order, each with the cell nets on its ports, or GmCellError."""
    where = f"gm_cell {table.get('name', '?')}"
    sizes = {group: unit(table, group, where) for group in NEEDS}
    pair_size = table.get("pair_unit")
    if not (isinstance(pair_size, list) and len(pair_size) == 2):
        raise GmCellError(f"{where}: pair_unit = {pair_size!r} is not [width_um, length_um]")
    tails = table.get("tails")
    names = suffixes(table)
    if not isinstance(tails, list) or len(tails) != len(names):
        raise GmCellError(f"{where}: tails = {tails!r} must give one count for each of the {len(names)} pairs")

    def primitive(generator, name, extra, size, nets):
        sub = {"name": f"{table.get('name', 'gm_cell')}_{name}", "unit_w_um": size[0], "unit_l_um": size[1], **extra}
        try:
            generator.check(sub)
        except ValueError as error:
            raise GmCellError(f"{where}: {name}: {error}") from None
        return Block(name, generator, sub, nets)

    found = []

    # INPUT PAIRS AND THEIR TAILS
    for suffix, units in zip(names, table["pairs"]):
        found.append(primitive(cc_pair, f"pair{suffix}", {"generator": "cc_pair", "units_per_side": units}, pair_size,
                               {"ga": f"inp{suffix}", "gb": f"inn{suffix}", "da": "fold_n", "db": "fold_p",
                                "s": f"tail{suffix}", "b": "vss"}))
    tail_size, tail_counts = sizes["tail"]
    tail_units = [tail_counts["reference"]] + list(tails)
    tail_nets = {"dr": "itail", "g": "itail", "s": "vss", "b": "vss"}
    tail_nets.update({mirror.drain(k + 1): f"tail{suffix}" for k, suffix in enumerate(names)})
    found.append(primitive(mirror, "tail", {"generator": "mirror", "device": "nmos", "units": tail_units}, tail_size,
                           tail_nets))

    # FOLDED STACK
    fold_size, fold_counts = sizes["fold"]
    found.append(primitive(mirror, "fold", {"generator": "mirror", "device": "pmos",
                                            "units": [fold_counts["reference"], fold_counts["units"], fold_counts["units"]]},
                           fold_size, {"dr": "fold_ref", "g": "ifold", "d1": "fold_p", "d2": "fold_n", "s": "vdd", "b": "vdd"}))
    load_size, load_counts = sizes["cmfb_load"]
    found.append(primitive(mirror, "cmfb_load", {"generator": "mirror", "device": "pmos",
                                                 "units": [load_counts["reference"], load_counts["units"], load_counts["units"]]},
                           load_size, {"dr": "cmfb_y", "g": "cmfb_y", "d1": "fold_p", "d2": "fold_n", "s": "vdd", "b": "vdd"}))
    # The folding reference's cascode holds it at the stack's Vds, so the short folding sources track without their
    # output conductance. The sinks are long and sit near their reference's Vgs, and a cascode there would leave
    # the reference's cascode in triode.
    size, counts = sizes["pcascode"]
    found.append(primitive(cascode, "pcascode", {"generator": "cascode", "device": "pmos", "units_per_side": counts["units"],
                                                 "reference": counts["reference"]},
                           size, {"dr": "ifold", "da": "outp", "db": "outn", "sr": "fold_ref", "sa": "fold_p", "sb": "fold_n",
                                  "g": "vcp", "b": "vdd"}))
    size, counts = sizes["ncascode"]
    found.append(primitive(cascode, "ncascode", {"generator": "cascode", "device": "nmos", "units_per_side": counts["units"]},
                           size, {"da": "outp", "db": "outn", "sa": "sink_p", "sb": "sink_n", "g": "vcn", "b": "vss"}))
    sink_size, sink_counts = sizes["sink"]
    found.append(primitive(mirror, "sink", {"generator": "mirror", "device": "nmos",
                                            "units": [sink_counts["reference"], sink_counts["units"], sink_counts["units"]]},
                           sink_size, {"dr": "isink", "g": "isink", "d1": "sink_p", "d2": "sink_n", "s": "vss", "b": "vss"}))

    # COMMON-MODE FEEDBACK
    tail_size, tail_counts = sizes["cmfb_tail"]
    found.append(primitive(mirror, "cmfb_tail", {"generator": "mirror", "device": "nmos",
                                                 "units": [tail_counts["reference"], tail_counts["units"], tail_counts["units"]]},
                           tail_size, {"dr": "icmfb", "g": "icmfb", "d1": "cmfb_tail_p", "d2": "cmfb_tail_n",
                                       "s": "vss", "b": "vss"}))
    # The sense pairs' other drains sit on a diode as cmfb_y does, so both sides of each pair see one Vds
    x_size, x_counts = sizes["cmfb_x"]
    found.append(primitive(mirror, "cmfb_x", {"generator": "mirror", "device": "pmos",
                                              "units": [x_counts["reference"], x_counts["units"]]},
                           x_size, {"dr": "cmfb_x", "g": "cmfb_x", "d1": "cmfb_x", "s": "vdd", "b": "vdd"}))
    sense_size, sense_counts = sizes["sense"]
    for side in ("p", "n"):
        found.append(primitive(cc_pair, f"sense_{side}", {"generator": "cc_pair", "units_per_side": sense_counts["units"]},
                               sense_size, {"ga": f"sense_{side}", "gb": "vcm", "da": "cmfb_x", "db": "cmfb_y",
                                            "s": f"cmfb_tail_{side}", "b": "vss"}))
    return found


def ports(table):
    inputs = [f"{polarity}{suffix}" for suffix in suffixes(table) for polarity in ("inp", "inn")]
    return tuple(inputs) + ("outp", "outn", "sense_p", "sense_n") + BIASES + SUPPLIES


def netlist_devices(table, composition=None):
    """Every device of every primitive of composition(table), by default the Gm cell's blocks, dummies included,
    named by its primitive and on the cell's nets."""
    found = []
    for block in (composition or blocks)(table):
        for device in block.generator.netlist_devices(block.table):
            terminals = {field: block.nets[getattr(device, field)] for field in TERMINALS[type(device)]}
            found.append(device._replace(name=f"{block.name}_{device.name}", **terminals))
    return found
