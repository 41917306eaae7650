import cmath
import math
from dataclasses import dataclass

import numpy as np

from . import operating_point, stack
from .design import Corner
from .loop import TAIL_RANGE
from .operating_point import NMOS, PMOS, current_for_gm
from .specification import SizingError

NOMINAL = "tt_27"


# BIQUAD WITH EXCESS PHASE
@dataclass(frozen=True)
class Loop:
    """The two-integrator loop in its differential half circuit. gm1 drives node a from the input, gm4 feeds node b
    back to node a, gm3 terminates node a and gm2 drives node b. Each node has its integrating capacitance
    (twice Cintg) with a series resistance that gives a time constant tau, its other capacitance and its output
    conductance. pole_a and pole_b are the folding-node poles of the stacks the currents of node a and node b
    fold through, in rad/s, infinite for none."""
    gm1: float
    gm2: float
    gm3: float
    gm4: float
    go_a: float
    go_b: float
    c_a: float
    c_b: float
    node_a: float
    node_b: float
    pole_a: float = math.inf
    pole_b: float = math.inf
    tau: float = 0.0


def closed_form(loop):
    """(f0, Q) of the loop without poles or lead."""
    ca, cb = loop.c_a + loop.node_a, loop.c_b + loop.node_b
    g1 = loop.gm3 + loop.go_a
    w0 = math.sqrt((g1 * loop.go_b + loop.gm2 * loop.gm4) / (ca * cb))
    return w0 / (2 * math.pi), w0 * ca * cb / (g1 * cb + loop.go_b * ca)


def roots(loop):
    """(f0, Q) of the complex pole pair nearest the origin, from the characteristic polynomial

    (Y_a + gm3(s) + go_a)(Y_b + go_b) + gm2(s) gm4(s) = 0, with Y = s C / (1 + s tau) + s C_node and
    gm(s) = gm / (1 + s / pole), cleared of its denominators. s is scaled by the closed form's w0."""
    f0, _ = closed_form(loop)
    w0 = 2 * math.pi * f0
    a = 0.0 if math.isinf(loop.pole_a) else w0 / loop.pole_a
    b = 0.0 if math.isinf(loop.pole_b) else w0 / loop.pole_b
    t = loop.tau * w0
    lead, pole_a, pole_b = np.poly1d([t, 1.0]), np.poly1d([a, 1.0]), np.poly1d([b, 1.0])
    s = np.poly1d([1.0, 0.0])

    # NODE A AND NODE B OVER w0 AND A COMMON CONDUCTANCE
    scale = loop.gm1
    node_a = (s * (w0 * loop.c_a / scale) * pole_a + s * (w0 * loop.node_a / scale) * lead * pole_a
              + (loop.go_a / scale) * lead * pole_a + (loop.gm3 / scale) * lead)
    node_b = s * (w0 * loop.c_b / scale) + s * (w0 * loop.node_b / scale) * lead + (loop.go_b / scale) * lead
    polynomial = node_a * node_b * pole_b + (loop.gm2 * loop.gm4 / scale ** 2) * lead * lead
    found = [root for root in np.roots(polynomial.coeffs) if root.imag > 1e-9]
    if not found:
        raise SizingError("the loop has no complex pole pair")
    root = min(found, key=abs)
    return abs(root) * w0 / (2 * math.pi), abs(root) / (2 * -root.real) if root.real < 0 else math.inf


def lag_deg(f0_hz, gm, pole, capacitance, node, tau=0.0):
    """Phase lag in degrees at f0 of one integrator against an ideal one: its current lags by its stack's pole, and
    the node's own capacitance sits outside the series resistance of the integrating capacitance."""
    s = 2j * math.pi * f0_hz
    current = gm / (1 + s / pole)
    admittance = s * capacitance / (1 + s * tau) + s * node
    return -math.degrees(cmath.phase(current / admittance)) - 90


# LEAD
def lead_resistance(table, cascode, width_um):
    """Resistance of the series triode MOS of one Cintg half: the kit's device of the cascode's kind and length,
    its gate at the cascode's vgs and 50 mV across it, where the table's smallest vds lies."""
    if width_um <= 0:
        return 0.0
    point = table.point(cascode.length_um, cascode.vgs, 0.05, 0.0)
    gds = point["gm_id"] * point["id_per_um"] / point["gm_gds"]
    return 1 / (gds * width_um)


# LOCK AT ONE CORNER
def lock(sizer, corner, design, compress=True):
    """The master's side current in lock, with its stack, parasitics, gain and compression at this corner."""
    key = (corner, compress, design.unit_width_um, design.integrating_units, design.c1_units, design.c1_fraction,
           design.n, design.vcm, design.vref if compress else None, tuple(design.sizes.items()))
    if key not in sizer.locks:
        sizer.locks[key] = _lock(sizer, corner, design, compress)
    current, gm, master, cell, pairs, caps, master_gain, squeeze = sizer.locks[key]
    return current, gm, master, cell, {name: dict(pair) for name, pair in pairs.items()}, dict(caps), master_gain, squeeze


def _lock(sizer, corner, design, compress):
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner][PMOS]
    rules, units = sizer.rules, sizer.units
    unit = sizer.unit_cap(corner)
    cintg, c1 = design.integrating_units * unit, sizer.c1(design, corner)
    t2 = sizer.t2(design)
    plate = (rules["plate_top"] + rules["plate_bottom"]) / 2
    cm_load = rules["cm_load_units"] * sizer.unit_cap(NOMINAL if NOMINAL in sizer.corners else corner)
    swing = sizer.swing()
    side = sizer.side(design, "master")
    parasitic, finite, squeeze, vdrain = 0.0, 0.0, 0.0, 0.95
    for _ in range(4):
        gm = (2 * c1 + parasitic) / t2 / (1 - finite) / (1 - squeeze)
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
                "master": pairs["slave"]["cgg"] + pairs["m3"]["cgg"] + sense + drains["master"] + plate * c1 + cm_load}
        parasitic = caps["master"]
        master_gain = gm / master.gout
        finite = 1 / (2 * master_gain)
        squeeze = operating_point.compression(sizer, corner, design, current, design.vref) if compress else 0.0
    gm = (2 * c1 + parasitic) / t2 / (1 - finite) / (1 - squeeze)
    current = current_for_gm(nmos, gm, side, rules["pair_length_um"], design.vcm, vdrain)
    pairs = {name: operating_point.pair(sizer, corner, design, name, current * units[name] / units["master"], vdrain)
             for name in units}
    caps.update(sense=sense, plate=plate * cintg, cm_load=cm_load)
    return current, gm, master, cell, pairs, caps, master_gain, squeeze


# SLAVE STACKS
def scaled(sizes, ratio):
    """The stack's sizes for a cell of ratio times the master's units, at the same densities."""
    return {role: ((value[0] * ratio, value[1]) if isinstance(value, tuple) else value) for role, value in sizes.items()}


def peak_ratio(sizer, locked):
    """The peak signal current a side of integrator 1's node over the slave's side current, from one corner's
    lock. The pairs' currents meet on the folding node, so the branch carries their sum, which is the current into
    Cintg and the termination: (gm1 + gm3) times the largest swing at f0, and never more than the pairs' own
    currents."""
    current, gm_m, _, _, pairs, _, _, _ = locked
    gm1 = pairs["slave"]["gm"] / pairs["master"]["gm"] * gm_m
    gm3 = pairs["m3"]["gm"] / pairs["master"]["gm"] * gm_m
    slave = current * sizer.units["slave"] / sizer.units["master"]
    most = 2 * slave + current * sizer.units["m3"] / sizer.units["master"]
    return min((gm1 + gm3) * sizer.swing(), most) / slave


def branch_ratio(sizer, locks):
    """The shared stack's cascode branch over the slave's side current: the peak factor times the greatest peak
    ratio of the corners' locks. The branch tracks the tails, so the corner of least current sets it."""
    return sizer.rules["cascode_peak_factor"] * max(peak_ratio(sizer, locked) for locked in locks.values())


def slave_stacks(sizer, corner, design, current):
    """Integrator 1's node as one shared stack of Gm1, Gm4 and M3 and as one stack per cell, and integrator 2's
    stack of Gm2, at this corner. The shared stack's cascode branch carries the design's branch ratio times the
    slave's side current."""
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner][PMOS]
    units = sizer.units
    ratio = units["slave"] / units["master"]
    slave_current = current * ratio
    m3_current = current * units["m3"] / units["master"]
    swing, vdd = sizer.swing(), sizer.vdd(corner)
    branch = design.sizes.get("branch", design.sizes["cascode_share"])
    shared = stack.folded(nmos, pmos, scaled(design.sizes, ratio), slave_current, design.vcm, swing, vdd,
                          others=[(sizer.side(design, "slave"), slave_current), (sizer.side(design, "m3"), m3_current)],
                          cascode_current=branch * slave_current)
    cells = {name: stack.folded(nmos, pmos, scaled(design.sizes, units[name] / units["master"]),
                                current * units[name] / units["master"], design.vcm, swing, vdd)
             for name in ("slave", "m3")}
    per_cell = {"gm1": cells["slave"], "gm4": cells["slave"], "m3": cells["m3"]}
    return shared, per_cell, cells["slave"]


# SLAVE BIQUAD
def evaluate(sizer, corner, design, nominal_current=None):
    """The slave biquad's f0 and Q at this corner with the master in lock, and every f0 term. nominal_current is
    the master's side current in lock at tt, which sets the tuning voltage; it is found when not given."""
    current, gm_m, master, cell, pairs, caps, master_gain, squeeze = lock(sizer, corner, design)
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner][PMOS]
    units, rules = sizer.units, sizer.rules
    ratio = units["slave"] / units["master"]
    if nominal_current is None:
        nominal = NOMINAL if NOMINAL in sizer.corners else next(iter(sizer.corners))
        nominal_current = current if corner == nominal else lock(sizer, nominal, design)[0]

    gm1 = pairs["slave"]["gm"] / pairs["master"]["gm"] * gm_m
    gm3 = pairs["m3"]["gm"] / pairs["master"]["gm"] * gm_m
    shared, per_cell, second = slave_stacks(sizer, corner, design, current)

    # NODE CAPACITANCES
    # The lead tracks the cascode of the stacks that integrator 1 is drawn with
    first = [shared] if design.node_stack == "shared" else list(per_cell.values())
    lead_width = design.lead_um
    tau, lead_gate = 0.0, 0.0
    if lead_width > 0:
        cascode = first[0].device("pcascode")
        resistance = lead_resistance(pmos, cascode, lead_width)
        tau = resistance * caps["cintg"] / 2
        # Half the lead device's channel charge sits on the output node, the other half behind its resistance
        lead_gate = pmos.point(cascode.length_um, cascode.vgs, 0.05, 0.0)["cgg_per_um"] * lead_width / 2
    common = caps["sense"] + caps["plate"] + caps["cm_load"] + lead_gate
    node1 = (pairs["slave"]["cgg"] + pairs["m3"]["cgg"] + common
             + sum(each.device("pcascode").cdd + each.device("ncascode").cdd for each in first))
    node2 = pairs["slave"]["cgg"] + second.device("pcascode").cdd + second.device("ncascode").cdd + common
    caps.update(node1=node1, node2=node2)

    loop = Loop(gm1=gm1, gm2=gm1, gm3=gm3, gm4=gm1, go_a=sum(each.gout for each in first), go_b=second.gout,
                c_a=2 * caps["cintg"], c_b=2 * caps["cintg"], node_a=node1, node_b=node2)
    f0_plain, q_plain = closed_form(loop)
    poled = Loop(**{**loop.__dict__, "pole_a": 2 * math.pi * min(each.fold_pole_hz for each in first),
                    "pole_b": 2 * math.pi * second.fold_pole_hz, "tau": tau})
    f0_poled, q = roots(poled)

    # M3 doubled in width at the same tail current
    doubled = nmos.at_density(rules["pair_length_um"], pairs["m3"]["current"] / (2 * sizer.side(design, "m3")),
                              pairs["m3"]["vds"], pairs["m3"]["vsb"])
    _, q_doubled = roots(Loop(**{**poled.__dict__, "gm3": doubled["gm_id"] * pairs["m3"]["current"]}))

    # ERROR AMPLIFIER IN LOCK
    low, high = TAIL_RANGE
    vtune = rules["vtune_span_v"] * (current / nominal_current - low) / (high - low)
    gain = 10 ** (rules["error_amplifier_gain_db"] / 20)
    amplifier = -vtune / (gain * design.vref)
    f0 = f0_poled * (1 + amplifier)

    # F0 TERMS
    ideal = ratio * caps["c1"] / caps["cintg"] / (2 * math.pi * sizer.t2(design))
    ca, cb = loop.c_a + node1, loop.c_b + node2
    terms = {
        "finite master gain": 1 / (1 - 1 / (2 * master_gain)) - 1,
        "compression at vref": 1 / (1 - squeeze) - 1,
        "slave loss": math.sqrt(1 + (gm3 + loop.go_a) * second.gout / gm1 ** 2) - 1,
        "parasitic capacitance": (2 * caps["c1"] + caps["master"]) / (2 * caps["c1"])
        / math.sqrt(ca * cb / (2 * caps["cintg"]) ** 2) - 1,
        "excess phase": f0_poled / f0_plain - 1,
        "error amplifier gain": amplifier,
    }
    if abs(ideal * math.prod(1 + term for term in terms.values()) / f0 - 1) > 1e-6:
        raise SizingError(f"{corner}: the f0 terms do not multiply out to the biquad's f0")
    alpha = operating_point.alpha(sizer, corner, design, current)
    node_gain = gm1 / loop.go_a
    figures = Corner(corner, current, pairs, cell, master, caps, master_gain, node_gain, squeeze, terms, f0, q,
                     q_doubled, alpha, gm1=gm1)
    figures.pole_hz = min(poled.pole_a, poled.pole_b) / (2 * math.pi)
    figures.node1 = first
    figures.lags = (lag_deg(f0, gm1, poled.pole_a, loop.c_a, node1, tau), lag_deg(f0, gm1, poled.pole_b, loop.c_b, node2, tau))
    figures.lag_deg = max(figures.lags, key=abs)
    figures.vtune = vtune
    figures.shared, figures.per_cell, figures.second = shared, per_cell, second
    figures.q_plain, figures.tau = q_plain, tau
    return figures
