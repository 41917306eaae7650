import math
from dataclasses import replace

from . import biquad, gmid, matching, operating_point, stack
from .design import Design
from .operating_point import NMOS, current_for_gm
from .specification import Infeasible, SizingError


def greatest(values):
    """The key of the greatest value, the first in order on a tie."""
    best = None
    for key, value in values.items():
        if best is None or value > values[best]:
            best = key
    if best is None:
        raise SizingError("there is nothing to pick the greatest of")
    return best


# VCM AND STACK
def place(sizer, integrating_units, unit_width_um, tail_scale=1.0):
    """The design of one Cintg count, unit width and tail scale, or None where no vcm fits or a device
    leaves the characterised range."""
    design = Design(unit_width_um, integrating_units, round(math.pi * integrating_units), tail_scale=tail_scale)
    try:
        windows = settle(sizer, design)
    except (gmid.TableError, stack.StackError, Infeasible):
        return None, None
    return (design if windows else None), windows


def settle(sizer, design):
    """Size the stack at the design corner's lock current and put vcm in the middle of the window that every
    corner leaves in lock; the windows, or None where they do not overlap."""
    design_corner = sizer.rules["design_corner"]
    for _ in range(3):
        if design.sizes:
            current = biquad.lock(sizer, design_corner, design, compress=False)[0]
        else:
            current = current_for_gm(sizer.tables[design_corner][NMOS], 2 * design.c1_units * sizer.unit_cap(design_corner)
                                     / sizer.t2, sizer.side(design, "master"), sizer.rules["pair_length_um"], design.vcm, 0.95)
        design.sizes = operating_point.stack_sizes(sizer, design, current)
        windows = {corner: operating_point.window(sizer, corner, design, biquad.lock(sizer, corner, design)[0])
                   for corner in sizer.corners}
        low = max(window[0] for window in windows.values())
        high = min(window[1] for window in windows.values())
        if high - low < sizer.rules["vcm_window_least_mv"] / 1000:
            return None
        design.vcm = round((low + high) / 2, 3)
    return windows


# VREF AND C1
def choose_vref(sizer, design):
    """vref in the plan's range that least moves f0 at the corner of most compression, offset included."""
    low, high = sizer.rules["vref_mv"]
    worst = greatest({corner: biquad.evaluate(sizer, corner, design).compression for corner in sizer.corners})
    best = None
    for millivolts in range(low, high + 1):
        design.vref = millivolts / 1000
        figures = biquad.evaluate(sizer, worst, design)
        residual = 3 * matching.offsets(sizer, figures, design)["loop"] / millivolts
        cost = abs(figures.terms["compression at vref"]) + residual
        if best is None or cost < best[0] - 1e-12:
            best = (cost, millivolts)
    design.vref = best[1] / 1000
    return worst


def centre(sizer, design):
    """The C1 count that puts f0 at tt nearest its target."""
    nominal = "tt_27" if "tt_27" in sizer.corners else next(iter(sizer.corners))
    best = None
    for units in range(design.c1_units - 4, design.c1_units + 5):
        trial = replace(design, c1_units=units)
        error = abs(biquad.evaluate(sizer, nominal, trial).f0_hz / sizer.target["f0_hz"] - 1)
        if best is None or error < best[0] - 1e-9:
            best = (error, units)
    design.c1_units = best[1]


# CANDIDATES AND THE PICK
def candidates(sizer):
    """For each Cintg count the narrowest unit that fits, the tail widened until f0 closes, vref and C1
    chosen, and its figures."""
    found = []
    for units in sizer.rules["integrating_units"]:
        if units % 4:
            raise SizingError(f"Cintg of {units} units can't be drawn as two anti-parallel halves of an even count")
        width = next((width for width in sizer.rules["unit_widths_um"] if place(sizer, units, width)[0]), None)
        if width is None:
            found.append((units, None, None))
            continue
        best = None
        for scale in sizer.rules["tail_scales"]:
            design, _ = place(sizer, units, width, scale)
            if design is None:
                continue
            try:
                choose_vref(sizer, design)
                settled = True
                for _ in range(2):
                    centre(sizer, design)
                    settled = settled and settle(sizer, design) is not None
                if not settled:
                    continue
                figures = sizer.predict(design)
            except (gmid.TableError, stack.StackError, Infeasible):
                continue
            worst = max(each.f0_worst_pct for each in figures.values())
            if best is None or worst < best[0]:
                best = (worst, design, figures)
            if worst <= sizer.target["f0_pct"]:
                break
        found.append((units, best[1], best[2]) if best else (units, None, None))
    return found


def pick(sizer, found):
    """The least Cintg count whose worst f0 error and supply current fit, since area grows with the count;
    where none fits, the least count that fits the supply current."""
    fitting = [(units, design, figures) for units, design, figures in found if design is not None]
    if not fitting:
        raise SizingError("no Cintg count and unit width leave every device its margin at every corner")

    def cost(entry):
        _, _, figures = entry
        supply = max(each.supply for each in figures.values())
        worst = max(each.f0_worst_pct for each in figures.values())
        return (supply > sizer.target["supply_a"], worst > sizer.target["f0_pct"], entry[0], worst)

    return min(fitting, key=cost)
