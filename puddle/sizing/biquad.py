import math

from . import operating_point, stack
from .design import Corner
from .operating_point import NMOS, PMOS, current_for_gm
from .specification import SizingError


# LOCK AT ONE CORNER
def lock(sizer, corner, design, compress=True):
    """The master's side current in lock, with its stack, parasitics, gain and compression at this corner."""
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner][PMOS]
    rules, units = sizer.rules, sizer.units
    unit = sizer.unit_cap(corner)
    cintg, c1 = design.integrating_units * unit, design.c1_units * unit
    plate = (rules["plate_top"] + rules["plate_bottom"]) / 2
    cm_load = rules["cm_load_units"] * unit * (1 + rules["plate_bottom"])
    swing = sizer.swing()
    side = sizer.side(design, "master")
    parasitic, finite, squeeze, vdrain = 0.0, 0.0, 0.0, 0.95
    for _ in range(4):
        gm = (2 * c1 + parasitic) / sizer.t2 / (1 - finite) / (1 - squeeze)
        current = current_for_gm(nmos, gm, side, rules["pair_length_um"], design.vcm, vdrain)
        master = stack.folded(nmos, pmos, design.sizes, current, design.vcm, swing, sizer.vdd(corner), aux=True)
        cell = stack.folded(nmos, pmos, design.sizes, current, design.vcm, swing, sizer.vdd(corner))
        vdrain = cell.fold_node
        pairs = {name: operating_point.pair(sizer, corner, design, name, current * units[name] / units["master"], vdrain)
                 for name in units}
        drains = {name: units[name] / units["master"] * (cell.device("pcascode").cdd + cell.device("ncascode").cdd)
                  for name in units}
        sense = rules["cmfb_sense_units"] * design.unit_width_um * pairs["master"]["cgg_per_um"]
        caps = {"cintg": cintg, "c1": c1, "unit": unit,
                "node1": pairs["slave"]["cgg"] + pairs["m3"]["cgg"] + sense + 2 * drains["slave"] + drains["m3"]
                + plate * cintg + cm_load,
                "node2": pairs["slave"]["cgg"] + sense + drains["slave"] + plate * cintg + cm_load,
                # The master's replica loads copy the gates of the slave's first node
                "master": pairs["slave"]["cgg"] + pairs["m3"]["cgg"] + sense + drains["master"] + plate * c1 + cm_load}
        parasitic = caps["master"]
        master_gain = gm / master.gout
        finite = 1 / (2 * master_gain)
        squeeze = operating_point.compression(sizer, corner, design, current, design.vref) if compress else 0.0
    gm = (2 * c1 + parasitic) / sizer.t2 / (1 - finite) / (1 - squeeze)
    current = current_for_gm(nmos, gm, side, rules["pair_length_um"], design.vcm, vdrain)
    pairs = {name: operating_point.pair(sizer, corner, design, name, current * units[name] / units["master"], vdrain)
             for name in units}
    return current, gm, master, cell, pairs, caps, master_gain, squeeze


# SLAVE BIQUAD
def evaluate(sizer, corner, design):
    """The slave biquad's f0 and Q at this corner with the master in lock, and every f0 term."""
    current, gm_m, master, cell, pairs, caps, master_gain, squeeze = lock(sizer, corner, design)
    nmos = sizer.tables[corner][NMOS]
    units = sizer.units
    ratio = units["slave"] / units["master"]

    gm1 = pairs["slave"]["gm"] / pairs["master"]["gm"] * gm_m
    gm3 = pairs["m3"]["gm"] / pairs["master"]["gm"] * gm_m
    gout = {name: cell.gout * units[name] / units["master"] for name in units}
    g1 = gm3 + 2 * gout["slave"] + gout["m3"]
    g2 = gout["slave"]
    ca, cb = 2 * caps["cintg"] + caps["node1"], 2 * caps["cintg"] + caps["node2"]

    def biquad(termination):
        w0 = math.sqrt((termination * g2 + gm1 ** 2) / (ca * cb))
        return w0 / (2 * math.pi), w0 * ca * cb / (termination * cb + g2 * ca)

    f0, q = biquad(g1)

    # M3 doubled in width at the same tail current
    doubled = nmos.at_density(sizer.rules["pair_length_um"], pairs["m3"]["current"] / (2 * sizer.side(design, "m3")),
                              pairs["m3"]["vds"], pairs["m3"]["vsb"])
    _, q_doubled = biquad(g1 - gm3 + doubled["gm_id"] * pairs["m3"]["current"])

    # F0 TERMS
    ideal = ratio * design.c1_units / design.integrating_units / (2 * math.pi * sizer.t2)
    terms = {
        "finite master gain": 1 / (1 - 1 / (2 * master_gain)) - 1,
        "compression at vref": 1 / (1 - squeeze) - 1,
        "slave loss": math.sqrt(1 + g1 * g2 / gm1 ** 2) - 1,
        "parasitic capacitance": (2 * caps["c1"] + caps["master"]) / (2 * caps["c1"])
        / math.sqrt(ca * cb / (2 * caps["cintg"]) ** 2) - 1,
    }
    if abs(ideal * math.prod(1 + term for term in terms.values()) / f0 - 1) > 1e-6:
        raise SizingError(f"{corner}: the f0 terms do not multiply out to the biquad's f0")
    alpha = operating_point.alpha(sizer, corner, design, current)
    node_gain = gm1 / (sizer.rules["gain_cells"] * gout["slave"])
    return Corner(corner, current, pairs, cell, master, caps, master_gain, node_gain, squeeze, terms, f0, q, q_doubled,
                  alpha, gm1=gm1)
