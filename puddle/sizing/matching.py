import math

from .. import mismatch
from . import area
from .operating_point import NMOS, PMOS
from .specification import SizingError


# ONE DEVICE
def beta_sigma(width_um, length_um, coefficients):
    """Relative sigma of one device's current factor: mobility, width and length terms."""
    return math.hypot(coefficients["factuo"] / math.sqrt(width_um * length_um), coefficients["dw"] / (width_um * 1e-6),
                      coefficients["dl"] / (length_um * 1e-6))


def current_sigma(width_um, length_um, gm_id, coefficients):
    """Relative sigma of one device's drain current at a fixed gate voltage."""
    return gm_id * mismatch.device_sigma_mv(width_um, length_um, gm_id, coefficients) / 1000


# DRAWN TAIL UNITS
def tail_units(sizer, design):
    """(unit width, units) of the master tail as the mirror tree draws it: the fewest equal units, an even count,
    no wider than the widest unit. The slave tails repeat the unit in proportion to their pair units."""
    width, length = design.sizes["tail"]
    try:
        return area.even_split(width, length, sizer.rules["unit_width_most_um"])
    except area.AreaError as error:
        raise SizingError(f"the master tail: {error}") from None


# MASTER TO SLAVE
def master_to_slave(sizer, figures, design):
    """Sigma of f0 and of Q from tail, pair and capacitor mismatch between master and slave, the tails counted in
    their drawn units."""
    rules, units = sizer.rules, sizer.units
    nmos = sizer.coefficients[NMOS]
    unit_width, count = tail_units(sizer, design)
    tail = figures.stack.device("tail")
    unit_sigma = current_sigma(unit_width, design.sizes["tail"][1], tail.gm / tail.current, nmos)
    tail_sigma = unit_sigma / math.sqrt(count)
    pair_sigma = beta_sigma(design.unit_width_um, rules["pair_length_um"], nmos)
    alpha = figures.alpha

    def cell(name):
        # The tail grows with the cell's units, and the pair's two sides average every unit once
        scale = units[name] / units["master"]
        return math.hypot(alpha * tail_sigma / math.sqrt(scale), (1 - alpha) * pair_sigma / math.sqrt(2 * units[name]))

    def capacitor(count):
        return rules["cap_sigma_um"] / rules["unit_um"] / math.sqrt(count)

    gm = math.sqrt(cell("slave") ** 2 / 2 + cell("master") ** 2)
    caps = math.sqrt(capacitor(design.c1_count) ** 2 + capacitor(design.integrating_units) ** 2 / 2)
    q = math.sqrt(cell("slave") ** 2 / 2 + cell("m3") ** 2)
    ratio = units["slave"] / units["master"]
    return {"gm": gm, "caps": caps, "f0": math.hypot(gm, caps), "q": q, "tail": tail_sigma,
            "tail_ratio": tail_sigma * math.sqrt(1 + 1 / ratio)}


# OFFSETS
def offsets(sizer, figures, design, k_a=1):
    """Sigma of the master's input offset before and after cancellation, and of the loop with the error
    amplifier, in mV."""
    nmos, pmos = sizer.coefficients[NMOS], sizer.coefficients[PMOS]
    pair = figures.pair["master"]
    gm = pair["gm"]
    pair_sigma = mismatch.pair_sigma_mv(design.unit_width_um, sizer.rules["pair_length_um"], sizer.units["master"],
                                        pair["gm_id"], nmos)
    stack_terms = []
    for role, coefficients in (("fold", pmos), ("sink", nmos)):
        device = figures.master_stack.device(role)
        relative = math.sqrt(2) * current_sigma(device.width_um, device.length_um, device.gm / device.current, coefficients)
        stack_terms.append(1000 * device.current * relative / gm)
    main = math.sqrt(pair_sigma ** 2 + sum(term ** 2 for term in stack_terms))
    aux = pair_sigma
    gain = figures.master_gain
    residual = math.hypot(main, aux) / (1 + gain)
    amplifier = residual / math.sqrt(k_a)
    return {"pair": pair_sigma, "fold": stack_terms[0], "sink": stack_terms[1], "main": main, "aux": aux,
            "raw": math.hypot(main, aux), "residual": residual, "amplifier": amplifier,
            "loop": math.hypot(residual, amplifier), "gain": gain}
