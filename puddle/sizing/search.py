import math
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from . import biquad, gmid, matching, operating_point, stack
from .design import ROLES, Design
from .operating_point import NMOS, PMOS, current_for_gm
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


def least(values):
    """The key of the least value, the first in order on a tie."""
    best = None
    for key, value in values.items():
        if best is None or value < values[best]:
            best = key
    if best is None:
        raise SizingError("there is nothing to pick the least of")
    return best


# GROUPS
def groups(stack_set, tail_length, tail_gm_id):
    """Each stack role's (length, gm/Id at the design corner) for one set of the inputs and one tail."""
    found = {role: (stack_set[role]["length_um"], stack_set[role]["gm_id"]) for role in ROLES if role != "tail"}
    found["tail"] = (tail_length, tail_gm_id)
    return found


# VCM AND STACK
def place(sizer, design):
    """The design with its stack sized and vcm placed, or None where no vcm fits or a device leaves the
    characterised range."""
    try:
        windows = settle(sizer, design)
    except (gmid.TableError, stack.StackError, Infeasible):
        return None
    return design if windows else None


def settle(sizer, design):
    """Size the stack at the design corner's lock current and put vcm in the middle of the window that every
    corner leaves in lock; the windows, or None where they do not overlap."""
    design_corner = sizer.rules["design_corner"]
    for _ in range(3):
        if design.sizes:
            current = biquad.lock(sizer, design_corner, design, compress=False)[0]
        else:
            current = current_for_gm(sizer.tables[design_corner][NMOS],
                                     2 * sizer.c1(design, design_corner) / sizer.t2(design),
                                     sizer.side(design, "master"), sizer.rules["pair_length_um"], design.vcm, 0.95)
        design.sizes = operating_point.stack_sizes(sizer, design, current)
        locks = {corner: biquad.lock(sizer, corner, design) for corner in sizer.corners}
        design.sizes["branch"] = biquad.branch_ratio(sizer, locks)
        windows = {corner: operating_point.window(sizer, corner, design, locked[0]) for corner, locked in locks.items()}
        low = max(window[0] for window in windows.values())
        high = min(window[1] for window in windows.values())
        if high - low < sizer.rules["vcm_window_least_mv"] / 1000:
            return None
        design.vcm = round((low + high) / 2, 3)
    return windows


# VREF, LEAD AND C1
def vref_terms(sizer, design, corner, millivolts):
    """(compression term, 3-sigma loop offset over vref) in percent at one corner and vref."""
    trial = replace(design, vref=millivolts / 1000)
    figures = biquad.evaluate(sizer, corner, trial)
    offset = 3 * matching.offsets(sizer, figures, trial)["loop"] / millivolts
    return 100 * figures.terms["compression at vref"], 100 * offset


def choose_vref(sizer, design):
    """vref in the plan's range that least moves f0 at the corner of most compression, offset included."""
    low, high = sizer.rules["vref_mv"]
    worst = greatest({corner: biquad.lock(sizer, corner, design)[-1] for corner in sizer.corners})
    costs = {millivolts: sum(vref_terms(sizer, design, worst, millivolts)) for millivolts in range(round(low), round(high) + 1)}
    design.vref = least(costs) / 1000
    return worst


def size_lead(sizer, design):
    """The series triode's width that cancels integrator 1's lag at tt, or zero where every corner's lag is within
    the budget without one."""
    design.lead_um = 0.0
    lags = {corner: biquad.evaluate(sizer, corner, design).lag_deg for corner in sizer.corners}
    if max(abs(lag) for lag in lags.values()) <= sizer.rules["lag_budget_deg"]:
        return 0.0
    nominal = biquad.NOMINAL if biquad.NOMINAL in sizer.corners else next(iter(sizer.corners))
    for _ in range(3):
        figures = biquad.evaluate(sizer, nominal, design)
        cascode = figures.node1[0].device("pcascode")
        pole = 2 * math.pi * min(each.fold_pole_hz for each in figures.node1)
        capacitance, node = 2 * figures.caps["cintg"], figures.caps["node1"]
        tau = brentq(lambda value: biquad.lag_deg(figures.f0_hz, figures.gm1, pole, capacitance, node, value),
                     0.0, 20 / pole)
        resistance = 2 * tau / figures.caps["cintg"]
        one_um = biquad.lead_resistance(sizer.tables[nominal][PMOS], cascode, 1.0)
        design.lead_um = max(round(one_um / resistance * 20) / 20, 0.15)
    return design.lead_um


def centre(sizer, design, fraction=True):
    """The C1 count, and with fraction its quarter units, that puts f0 at tt nearest its target."""
    nominal = biquad.NOMINAL if biquad.NOMINAL in sizer.corners else next(iter(sizer.corners))
    step = sizer.rules["c1_fraction_step"]
    parts = [k * step for k in range(round(1 / step))] if fraction else [0.0]
    figures = biquad.evaluate(sizer, nominal, design)
    estimate = round(design.c1_count * sizer.target["f0_hz"] / figures.f0_hz)
    best = None
    for units in range(max(estimate - 2, 1), estimate + 3):
        for part in parts:
            trial = replace(design, c1_units=units, c1_fraction=part)
            error = abs(biquad.evaluate(sizer, nominal, trial).f0_hz / sizer.target["f0_hz"] - 1)
            if best is None or error < best[0] - 1e-9:
                best = (error, units, part)
    design.c1_units, design.c1_fraction = best[1], best[2]


# CANDIDATES
@dataclass
class Candidate:
    """One point of the search: its inputs, the design where one fits, its figures and why it is refused."""
    integrating_units: int
    n: int
    tail_length: float
    tail_gm_id: float
    stack_name: str
    node_stack: str
    design: Design = None
    figures: dict = field(default_factory=dict)
    area: object = None
    refused: str = ""


def evaluate(sizer, integrating_units, n, tail_length, tail_gm_id, stack_set, node_stack):
    """The narrowest unit width that fits, vref, the lead and C1 chosen, and the figures at every corner."""
    candidate = Candidate(integrating_units, n, tail_length, tail_gm_id, stack_set["name"], node_stack)
    chosen = groups(stack_set, tail_length, tail_gm_id)
    ratio = math.pi * sizer.target["f0_hz"] * n / sizer.rules["fclk_hz"]
    for width in sizer.rules["unit_widths_um"]:
        design = Design(width, integrating_units, max(round(ratio * integrating_units), 1), n=n, groups=chosen,
                        stack_name=stack_set["name"], node_stack=node_stack)
        if place(sizer, design):
            break
    else:
        candidate.refused = "no unit width leaves every device its margin at every corner"
        return candidate
    try:
        choose_vref(sizer, design)
        for _ in range(2):
            size_lead(sizer, design)
            centre(sizer, design)
            if settle(sizer, design) is None:
                candidate.refused = "vcm has no window once C1 is centred"
                return candidate
        candidate.figures = sizer.predict(design)
    except (gmid.TableError, stack.StackError, Infeasible) as error:
        candidate.refused = str(error)
        return candidate
    candidate.design = design
    return candidate


NODE_STACKS = ("shared", "per cell")


def grid(sizer):
    """Every (Cintg units, N, tail length, tail gm/Id, stack set, integrator 1's stacks) the search tries, in order."""
    found = []
    for units in sizer.rules["integrating_units"]:
        if units % 4:
            raise SizingError(f"Cintg of {units} units can't be drawn as two anti-parallel halves of an even count")
        for n in sizer.rules["n"]:
            for tail_length in sizer.rules["tail_lengths_um"]:
                for tail_gm_id in sizer.rules["tail_gm_ids"]:
                    for stack_set in sizer.rules["stack"]:
                        for node_stack in NODE_STACKS:
                            found.append((units, round(n), tail_length, tail_gm_id, stack_set, node_stack))
    return found


def candidates(sizer, finish=None):
    """Every point of the grid, each evaluated and then finished by finish where a design fits."""
    found = []
    for point in grid(sizer):
        candidate = evaluate(sizer, *point)
        if finish and candidate.design is not None:
            finish(sizer, candidate)
        found.append(candidate)
    return found


# THE PICK
def checks(sizer, candidate):
    """{check: met} of one candidate against the sizing's budgets."""
    rules, target = sizer.rules, sizer.target
    low, high = target["q_range"]
    figures = candidate.figures.values()
    return {
        "f0": max(each.f0_worst_pct for each in figures) <= sizer.f0_budget_pct,
        "q": all(low <= each.q_range[0] and each.q_range[1] <= high for each in figures),
        "lag": max(each.lag_deg for each in figures) <= rules["lag_budget_deg"],
        "margin": min(each.least_margin for each in figures) >= rules["margin_v"],
        "gain": min(each.node_gain for each in figures) >= rules["gain_least"],
        "area": candidate.area.total_um2 <= candidate.area.limit_um2,
        "supply": max(each.supply for each in figures) <= target["supply_a"],
    }


ORDER = ("f0", "q", "lag", "margin", "gain", "supply", "area")


def pick(sizer, found):
    """The least area among the candidates that meet every check. Where none does, the candidate that meets the
    checks in ORDER furthest, then the least area: the electrical budgets come before the area."""
    fitting = [candidate for candidate in found if candidate.design is not None]
    if not fitting:
        raise SizingError("no candidate leaves every device its margin at every corner")

    def cost(candidate):
        met = checks(sizer, candidate)
        return tuple(not met[check] for check in ORDER) + (candidate.area.total_um2,)

    return min(fitting, key=cost)
