import math

from . import loop, operating_point


def loop_corners(sizer, design, figures):
    """The tuning loop at every corner: the master's gm over the tuning range and its lock point."""
    nominal = 2 * figures["tt_27" if "tt_27" in figures else next(iter(figures))].current
    low, high = loop.TAIL_RANGE
    corners = []
    for name, each in figures.items():
        tails = [nominal * (low + (high - low) * k / 40) for k in range(41)]
        vdrain = each.stack.fold_node
        gms = [operating_point.pair(sizer, name, design, "master", tail / 2, vdrain)["gm"] for tail in tails]
        gm_lock = operating_point.pair(sizer, name, design, "master", each.current, vdrain)["gm"]
        c2 = design.c2_units * each.caps["unit"]
        corners.append(loop.Corner(name, (tails, gms), c1=gm_lock * sizer.t2(design) / 2, c2=c2, i_nom=nominal,
                                   vref=design.vref, v_span=sizer.rules["vtune_span_v"], fclk=sizer.rules["fclk_hz"],
                                   n=design.n, cycle_periods=sizer.rules["cycle_periods"],
                                   amplifier_gain=10 ** (sizer.rules["error_amplifier_gain_db"] / 20)))
    return corners, nominal


def c2_units(figures):
    """The fewest C2 units that hold ten times the gate capacitance of the largest error amplifier's input, so
    that a matched MIM cap and not a gate sets the charge-sharing pole."""
    most = max(loop.K_VALUES)
    gate = max(each.pair["master"]["cgg"] for each in figures.values()) * most
    unit = min(each.caps["unit"] for each in figures.values())
    return max(1, math.ceil(10 * gate / unit))
