from . import gm_cell, gmc_integrator
from .gm_cell import Block, GmCellError

KEYS = ("generator", "name", "first", "second", "cintg", "cm_load", "lead")
PORTS = ("inp", "inn", "outp", "outn", "bp_p", "bp_n", "vcm",
         "i1_itail", "i1_ifold", "i1_isink", "i1_icmfb", "i2_itail", "i2_ifold", "i2_isink", "i2_icmfb",
         "vcp", "vcn", "lead_g", "vdd", "vss")
SHARED = ("vcm", "vcp", "vcn", "lead_g", "vdd", "vss")
REFERENCES = ("itail", "ifold", "isink", "icmfb")

# The loop, with each Gm non-inverting from its inp to its outp. Gm1 takes the input, Gm4 the lowpass output
# crossed so that it feeds back negatively, and M3 integrator 1's own output crossed so that it loads the node as
# 1/gm3. Gm2 takes integrator 1's output.
FIRST = {"inp1": "inp", "inn1": "inn", "inp2": "outn", "inn2": "outp", "inp3": "bp_n", "inn3": "bp_p",
         "outp": "bp_p", "outn": "bp_n"}
SECOND = {"inp": "bp_p", "inn": "bp_n", "outp": "outp", "outn": "outn"}


class FilterError(GmCellError):
    pass


def blocks(table):
    """Both integrators' blocks on the filter's nets; each integrator's own nets take its prefix."""
    name = table.get("name", "gmc_filter")
    where = f"gmc_filter {name}"
    extra = sorted(set(table) - set(KEYS))
    if extra:
        raise FilterError(f"{where}: {', '.join(extra)} is not a parameter of a filter ({', '.join(KEYS[2:])})")
    found = []
    for prefix, key, pairs, outer in (("i1", "first", 3, FIRST), ("i2", "second", 1, SECOND)):
        stack = {"name": f"{name}_{prefix}", **gmc_integrator.section(table, key, where)}
        count = len(stack.get("pairs", []) or [])
        if count != pairs:
            raise FilterError(f"{where}: [{key}] has {count} input pairs, not {pairs}")
        nets = dict(outer)
        nets.update({net: net for net in SHARED})
        nets.update({net: f"{prefix}_{net}" for net in REFERENCES})
        for block in gmc_integrator.integrator(f"{name}_{prefix}", stack, table, where):
            found.append(Block(f"{prefix}_{block.name}", block.generator, block.table,
                               {port: nets.get(net, f"{prefix}_{net}") for port, net in block.nets.items()}))
    return found


def ports(table):
    return PORTS


def netlist_devices(table):
    return gm_cell.netlist_devices(table, blocks)
