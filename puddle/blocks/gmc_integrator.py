from .. import params
from ..primitives import cap_array, cascode, mos_cap
from . import gm_cell
from .gm_cell import Block, GmCellError

KEYS = ("generator", "name", "gm", "cintg", "cm_load", "lead")
PORTS = ("inp", "inn", "outp", "outn", "vcm", "itail", "ifold", "isink", "icmfb", "vcp", "vcn", "lead_g", "vdd", "vss")
# The CMFB senses the outputs inside the integrator
SENSE = {"sense_p": "outp", "sense_n": "outn"}


class IntegratorError(GmCellError):
    pass


def section(table, key, where):
    entry = table.get(key)
    if not isinstance(entry, dict):
        raise IntegratorError(f"{where}: [{key}] is missing")
    return entry


def blocks(table):
    """The Gm cell's primitives, then Cintg, the two CM loads and the lead devices, or IntegratorError."""
    name = table.get("name", "gmc_integrator")
    where = f"gmc_integrator {name}"
    extra = sorted(set(table) - set(KEYS))
    if extra:
        raise IntegratorError(f"{where}: {', '.join(extra)} is not a parameter of an integrator ({', '.join(KEYS[2:])})")
    stack = {"name": name, **section(table, "gm", where)}
    if len(gm_cell.suffixes(stack)) != 1:
        raise IntegratorError(f"{where}: the integrator's Gm cell has one input pair, not {len(stack['pairs'])}")
    return integrator(name, stack, table, where)


def integrator(name, stack, table, where):
    """The blocks of a Gm cell with any number of pairs and of its Cintg, CM loads and lead devices."""
    found = [Block(block.name, block.generator, block.table, {port: SENSE.get(net, net) for port, net in block.nets.items()})
             for block in gm_cell.blocks(stack)]

    def primitive(generator, block, sub, nets):
        sub = {"name": f"{name}_{block}", "generator": generator.__name__.rsplit(".", 1)[-1], **sub}
        try:
            generator.check(sub)
        except ValueError as error:
            raise IntegratorError(f"{where}: {block}: {error}") from None
        return Block(block, generator, sub, nets)

    # CINTG, TWO ANTI-PARALLEL HALVES
    # Each output carries the top plate of one half, behind its lead device, and the bottom plate of the other.
    cintg = section(table, "cintg", where)
    try:
        half = params.count(cintg, "units_per_half", f"{where}: cintg")
    except params.ParameterError as error:
        raise IntegratorError(str(error)) from None
    found.append(primitive(cap_array, "cintg", {"unit_um": cintg.get("unit_um"), "dummy_ring": cintg.get("dummy_ring", "full"),
                                                "capacitors": [{"name": "cintga", "units": half}, {"name": "cintgb", "units": half}]},
                           {"cintgap": "plate_p", "cintgan": "outn", "cintgbp": "plate_n", "cintgbn": "outp", "b": "vss"}))

    # COMMON-MODE LOADS
    load = section(table, "cm_load", where)
    for side in ("p", "n"):
        found.append(primitive(mos_cap, f"cm_load_{side}", dict(load), {"g": f"out{side}", "b": "vss"}))

    # LEAD DEVICES
    lead = section(table, "lead", where)
    size = lead.get("unit")
    if not (isinstance(size, list) and len(size) == 2):
        raise IntegratorError(f"{where}: lead.unit = {size!r} is not [width_um, length_um]")
    found.append(primitive(cascode, "lead", {"device": "pmos", "unit_w_um": size[0], "unit_l_um": size[1],
                                             "units_per_side": lead.get("units")},
                           {"da": "plate_p", "db": "plate_n", "sa": "outp", "sb": "outn", "g": "lead_g", "b": "vdd"}))
    return found


def ports(table):
    return PORTS


def netlist_devices(table):
    return gm_cell.netlist_devices(table, blocks)
