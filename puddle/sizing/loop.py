import math
from dataclasses import dataclass, field
from typing import Callable, NamedTuple

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

TAIL_RANGE = (0.4, 2.5)
SETTLE_BAND = 0.005
CYCLES = 400
PHASE_MARGIN_MIN = 45.0
LOCK_TIME_MAX = 50e-6
MIM_UNIT = 152e-15
K_VALUES = (1, 2)
WINDOWS = (1, 2, 3, 4)
UNITS = range(1, 61)
I_LOCK_TOLERANCE = 1e-3
CURVE_SAMPLES = 211
SEARCH_FLOOR = 1e-7
SEARCH_POINTS = 2000


class LoopError(ValueError):
    pass


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise LoopError(f"{name} = {value!r} is not a positive finite number")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise LoopError(f"{name} = {value!r} is not a whole number of at least 1")
    return int(value)


# GM CURVE
def _table_curve(table, low, high):
    try:
        currents, gms = (np.asarray(column, dtype=float) for column in table)
    except (TypeError, ValueError):
        raise LoopError("the gm table is not a pair of number arrays (currents, gm)") from None
    if currents.ndim != 1 or currents.shape != gms.shape or len(currents) < 2:
        raise LoopError("the gm table needs two 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(gms))):
        raise LoopError("the gm table holds a value that is not a finite number")
    if np.any(currents <= 0) or np.any(gms <= 0):
        raise LoopError("the gm table holds a current or gm that is not positive")
    if np.any(np.diff(currents) <= 0):
        raise LoopError("the gm table's currents are not strictly increasing")
    if np.any(np.diff(gms) <= 0):
        raise LoopError("the gm curve is not increasing with current")

    # A table must span the whole tuning range, as no extrapolated gm is trusted.
    margin = 1e-9 * high
    if currents[0] > low + margin or currents[-1] < high - margin:
        raise LoopError(
            f"the gm table spans {currents[0]:.4g} to {currents[-1]:.4g} A, "
            f"not the tuning range {low:.4g} to {high:.4g} A"
        )

    # Interpolate ln gm against ln I with a monotone cubic, so the slope is continuous and gm stays increasing.
    spline = PchipInterpolator(np.log(currents), np.log(gms))
    slope = spline.derivative()

    def values(current):
        return np.exp(spline(np.log(current)))

    return values, lambda current: float(slope(math.log(current)))


def _callable_curve(function, low, high):
    grid = np.linspace(low, high, CURVE_SAMPLES)
    try:
        sampled = np.asarray(function(grid), dtype=float)
    except Exception as error:
        raise LoopError(f"the gm callable fails on an array of currents: {error}") from None
    if sampled.shape != grid.shape:
        raise LoopError(f"the gm callable returns shape {sampled.shape} for {grid.shape} currents, so it is not vectorized")
    if not np.all(np.isfinite(sampled)) or np.any(sampled <= 0):
        raise LoopError("the gm callable gives a gm that is not positive and finite in the tuning range")
    if np.any(np.diff(sampled) <= 0):
        raise LoopError("the gm curve is not increasing with current")

    def values(current):
        return np.asarray(function(current), dtype=float)

    def slope(current, step=1e-4):
        upper, lower = float(values(current * (1 + step))), float(values(current * (1 - step)))
        return math.log(upper / lower) / math.log((1 + step) / (1 - step))

    return values, slope


# CORNER AND CHOICE
@dataclass(frozen=True)
class Corner:
    """One process, voltage and temperature corner of the tuning loop. gm is the master's gm against its
    tail current, a vectorized callable or a pair of arrays (currents, gm). i_lock is solved from the curve
    when it is left out."""

    name: str
    gm: Callable | tuple = field(compare=False)
    c1: float
    c2: float
    i_nom: float
    i_lock: float | None = None
    vref: float = 35e-3
    v_span: float = 0.8
    fclk: float = 40e6
    n: int = 4
    cycle_periods: int = 16
    amplifier_gain: float = math.inf
    _values: Callable = field(init=False, repr=False, compare=False)
    _slope: Callable = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        for name in ("c1", "c2", "i_nom", "vref", "v_span", "fclk"):
            _positive(name, getattr(self, name))
        if isinstance(self.amplifier_gain, bool) or not isinstance(self.amplifier_gain, (int, float)) \
                or math.isnan(self.amplifier_gain) or self.amplifier_gain <= 0:
            raise LoopError(f"amplifier_gain = {self.amplifier_gain!r} is not a positive number")
        _count("n", self.n)
        _count("cycle_periods", self.cycle_periods)
        if self.n >= self.cycle_periods:
            raise LoopError(f"P2 of {self.n} periods does not fit in a cycle of {self.cycle_periods}")

        low, high = (scale * self.i_nom for scale in TAIL_RANGE)
        if callable(self.gm):
            values, slope = _callable_curve(self.gm, low, high)
        else:
            values, slope = _table_curve(self.gm, low, high)
        object.__setattr__(self, "_values", values)
        object.__setattr__(self, "_slope", slope)

        # lock point
        gm_low, gm_high = float(values(low)), float(values(high))
        if not gm_low <= self.gm_lock <= gm_high:
            raise LoopError(
                f"corner {self.name}: gm runs {gm_low:.4g} to {gm_high:.4g} S over the tuning range "
                f"and never reaches gm_lock = 2 C1 / T2 = {self.gm_lock:.4g} S, so the loop can't lock"
            )
        solved = brentq(lambda current: float(values(current)) - self.gm_lock, low, high, xtol=1e-15, rtol=1e-12)
        if self.i_lock is None:
            object.__setattr__(self, "i_lock", solved)
        else:
            given = _positive("i_lock", self.i_lock)
            if abs(float(values(given)) / self.gm_lock - 1) > I_LOCK_TOLERANCE:
                raise LoopError(
                    f"corner {self.name}: i_lock = {given:.4g} A gives gm {float(values(given)):.4g} S, "
                    f"not gm_lock = {self.gm_lock:.4g} S; the curve locks at {solved:.4g} A"
                )

    @property
    def t2(self):
        return self.n / self.fclk

    @property
    def cycle(self):
        return self.cycle_periods / self.fclk

    @property
    def p(self):
        return self.c2 / (self.c1 + self.c2)

    @property
    def gm_lock(self):
        return 2 * self.c1 / self.t2

    @property
    def vi_gain(self):
        return (TAIL_RANGE[1] - TAIL_RANGE[0]) * self.i_nom / self.v_span

    @property
    def alpha(self):
        return self._slope(self.i_lock)

    def tail(self, vtune):
        return self.i_nom * (TAIL_RANGE[0] + (TAIL_RANGE[1] - TAIL_RANGE[0]) * vtune / self.v_span)

    def gm_master(self, current):
        return self._values(current)

    def leak(self, choice):
        """The part of vtune that the error amplifier's finite gain lets go in one window, so that in lock its
        input holds vtune / A."""
        return choice.k_a * self.gm_lock * choice.window / self.fclk / (choice.c_lf * self.amplifier_gain)


@dataclass(frozen=True)
class Choice:
    """Error amplifier units over the master's, integration window in fclk periods, loop-filter capacitance."""

    k_a: int
    window: int
    c_lf: float

    def __post_init__(self):
        _count("k_a", self.k_a)
        _count("window", self.window)
        _positive("c_lf", self.c_lf)


def _fits(corner, choice):
    # P1 and P3 take at least one fclk period each, besides P2 and the window.
    if corner.n + choice.window + 2 > corner.cycle_periods:
        raise LoopError(
            f"corner {corner.name}: P2 of {corner.n} and a window of {choice.window} periods do not fit "
            f"in a cycle of {corner.cycle_periods} with P1 and P3"
        )


# LINEAR LOOP
def loop_gain(gain, p, dt, leak=0.0):
    """L(z) = K (1 - p) z / ((z - 1 + leak)(z - p)) with sample time dt."""
    gain, dt = _positive("K", gain), _positive("dt", dt)
    if not 0 < p < 1:
        raise LoopError(f"p = {p!r} is outside (0, 1)")
    if not 0 <= leak < 1:
        raise LoopError(f"leak = {leak!r} is outside [0, 1)")
    pole = 1 - leak
    return control.tf([gain * (1 - p), 0.0], [1.0, -(pole + p), pole * p], dt=dt)


def gain(corner, choice):
    """K = (gm_A Tw / C_LF) vref alpha G_vi / I_lock, linearized about lock."""
    _fits(corner, choice)
    window = choice.window / corner.fclk
    gm_a = choice.k_a * corner.gm_lock
    return gm_a * window / choice.c_lf * corner.vref * corner.alpha * corner.vi_gain / corner.i_lock


def linear_loop(corner, choice):
    return loop_gain(gain(corner, choice), corner.p, corner.cycle, corner.leak(choice))


def margins(loop):
    """(phase margin in degrees, crossover in Hz) of a discrete loop, from a search of |L| on the unit circle up
    to half the sample rate. A loop whose gain stays above one up to there gives (-inf, inf). The L(z) of
    loop_gain is at -180 degrees there, so such a loop is unstable."""
    if not loop.isdtime(strict=True) or loop.ninputs != 1 or loop.noutputs != 1:
        raise LoopError("margins takes a single-input, single-output discrete transfer function")
    numerator, denominator = loop.num_array[0, 0], loop.den_array[0, 0]

    def response(theta):
        z = np.exp(1j * theta)
        return np.polyval(numerator, z) / np.polyval(denominator, z)

    def log_magnitude(theta):
        return math.log(abs(response(theta)))

    thetas = np.concatenate([np.geomspace(SEARCH_FLOOR, math.pi, SEARCH_POINTS)[:-1], [math.pi]])
    levels = np.log(np.abs(response(thetas)))
    if levels[0] < 0:
        raise LoopError(f"the loop gain is under one already at {SEARCH_FLOOR} rad a sample, so it has no integrator")
    crossings = np.flatnonzero((levels[:-1] >= 0) & (levels[1:] < 0))
    if len(crossings) == 0:
        return -math.inf, math.inf

    found = []
    for index in crossings:
        theta = brentq(log_magnitude, thetas[index], thetas[index + 1], xtol=1e-14, rtol=1e-13)
        phase = math.degrees(np.angle(response(theta)))
        found.append(((phase + 360) % 360 - 180, theta / (2 * math.pi * loop.dt)))
    return min(found)


# NONLINEAR LOOP
def simulate(corner, choices, cycles=CYCLES, start=(0.0, 0.0)):
    """vtune and the relative gm error of each choice over cycles + 1 samples, as (len(choices), cycles + 1)
    arrays, from one discrete python-control nonlinear I/O system holding every choice's loop."""
    choices = list(choices)
    if not choices:
        raise LoopError("no choice to simulate")
    for choice in choices:
        _fits(corner, choice)
    cycles = _count("cycles", cycles)
    count = len(choices)
    k_a = np.array([choice.k_a for choice in choices], dtype=float)
    window = np.array([choice.window for choice in choices], dtype=float) / corner.fclk
    c_lf = np.array([choice.c_lf for choice in choices], dtype=float)
    leak = np.array([corner.leak(choice) for choice in choices], dtype=float)
    p, vref, t2, c1, v_span = corner.p, corner.vref, corner.t2, corner.c1, corner.v_span

    def update(t, x, u, params):
        v_c2, vtune = x[:count], x[count:]
        tail = corner.tail(vtune)
        gm_m = corner.gm_master(tail)
        v_c1 = vref * gm_m * t2 / (2 * c1)
        v_c2_next = p * v_c2 + (1 - p) * v_c1
        current = np.clip(k_a * gm_m * (v_c2_next - vref), -k_a * tail, k_a * tail)
        vtune_next = np.clip(vtune * (1 - leak) - current * window / c_lf, 0.0, v_span)
        return np.concatenate([v_c2_next, vtune_next])

    def output(t, x, u, params):
        return np.concatenate([x[count:], corner.gm_master(corner.tail(x[count:])) / corner.gm_lock - 1])

    system = control.nlsys(update, output, inputs=0, outputs=2 * count, states=2 * count, dt=corner.cycle, name="tuning_loop")
    initial = np.concatenate([np.full(count, float(start[0])), np.full(count, float(start[1]))])
    times = corner.cycle * np.arange(cycles + 1)
    response = control.input_output_response(system, times, 0, initial, squeeze=False)
    outputs = np.asarray(response.outputs)
    if outputs.shape != (2 * count, cycles + 1) or not np.all(np.isfinite(outputs)):
        raise LoopError(f"corner {corner.name}: the nonlinear loop's run gives no finite response over {cycles} cycles")
    return outputs[:count], outputs[count:]


def simulate_plain(corner, choice, cycles=CYCLES, start=(0.0, 0.0)):
    """The same difference equations as simulate, for one choice, in a plain loop."""
    _fits(corner, choice)
    cycles = _count("cycles", cycles)
    window = choice.window / corner.fclk
    v_c2, vtune = float(start[0]), float(start[1])
    vtunes, errors = np.empty(cycles + 1), np.empty(cycles + 1)
    for n in range(cycles + 1):
        tail = corner.tail(vtune)
        gm_m = float(corner.gm_master(tail))
        vtunes[n], errors[n] = vtune, gm_m / corner.gm_lock - 1
        v_c1 = corner.vref * gm_m * corner.t2 / (2 * corner.c1)
        v_c2 = corner.p * v_c2 + (1 - corner.p) * v_c1
        limit = choice.k_a * tail
        current = min(max(choice.k_a * gm_m * (v_c2 - corner.vref), -limit), limit)
        vtune = min(max(vtune * (1 - corner.leak(choice)) - current * window / choice.c_lf, 0.0), corner.v_span)
    if not np.all(np.isfinite(errors)):
        raise LoopError(f"corner {corner.name}: the plain loop's run gives no finite response over {cycles} cycles")
    return vtunes, errors


# LOCK TIME
class Lock(NamedTuple):
    cycles: int | None
    seconds: float


def settled_cycle(errors, band=SETTLE_BAND):
    """First cycle from which |error| stays under band to the end of the run, or None."""
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise LoopError("the gm errors are not numbers") from None
    if errors.ndim != 1 or len(errors) == 0:
        raise LoopError(f"the gm errors need one row of at least one cycle, not shape {errors.shape}")
    outside = ~(np.abs(errors) < band)
    if outside[-1]:
        return None
    late = np.flatnonzero(outside)
    return int(late[-1]) + 1 if len(late) else 0


def _lock(corner, errors):
    # Periods are counted before dividing by fclk, so that 125 cycles come to exactly 50 us.
    settled = settled_cycle(errors)
    return Lock(settled, math.inf if settled is None else settled * corner.cycle_periods / corner.fclk)


def lock_time(corner, choice, cycles=CYCLES, check=False):
    """Lock from discharged capacitors, predicted by the nonlinear I/O system, or by the plain loop with check."""
    if check:
        return _lock(corner, simulate_plain(corner, choice, cycles)[1])
    return _lock(corner, simulate(corner, [choice], cycles)[1][0])


# CHOICE OVER CORNERS
@dataclass(frozen=True)
class Figures:
    phase_margin: float
    crossover: float
    gain: float
    lock_time: float
    lock_cycles: int | None
    check_cycles: int | None


@dataclass(frozen=True)
class Result:
    """worst names the corner of the least phase margin, the greatest crossover, the greatest K and the greatest
    lock time. missed flags a phase margin under PHASE_MARGIN_MIN or a lock time over LOCK_TIME_MAX."""

    choice: Choice
    corners: dict
    worst: dict
    missed: dict


WORST = {"phase_margin": min, "crossover": max, "gain": max, "lock_time": max}


def _corners(corners):
    corners = list(corners)
    if not corners:
        raise LoopError("no corner given")
    for corner in corners:
        if not isinstance(corner, Corner):
            raise LoopError(f"{corner!r} is not a Corner")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise LoopError(f"corner names repeat: {names}")
    return corners


def _result(choice, figures):
    worst = {}
    for figure, pick in WORST.items():
        values = [getattr(each, figure) for each in figures.values()]
        target = pick(values)
        worst[figure] = next(name for name, each in figures.items() if getattr(each, figure) == target)
    missed = {
        "phase_margin": figures[worst["phase_margin"]].phase_margin < PHASE_MARGIN_MIN,
        "lock_time": figures[worst["lock_time"]].lock_time > LOCK_TIME_MAX,
    }
    return Result(choice, figures, worst, missed)


def assess(corners, choice, cycles=CYCLES):
    """Figures of one choice at every corner, its lock time both ways. The two counts must agree."""
    figures = {}
    for corner in _corners(corners):
        margin, crossover = margins(linear_loop(corner, choice))
        predicted = lock_time(corner, choice, cycles)
        checked = lock_time(corner, choice, cycles, check=True)
        if predicted.cycles != checked.cycles:
            raise LoopError(
                f"corner {corner.name}: the nonlinear system locks in {predicted.cycles} cycles "
                f"and the plain loop in {checked.cycles}"
            )
        figures[corner.name] = Figures(margin, crossover, gain(corner, choice), predicted.seconds, predicted.cycles, checked.cycles)
    return _result(choice, figures)


def choose(corners, k_values=K_VALUES, windows=WINDOWS, units=UNITS, cycles=CYCLES, margin_aim=None, lock_target=None):
    """The choice with a phase margin of at least PHASE_MARGIN_MIN at every corner and the least worst lock time,
    then the least C_LF, the least k_A and the shortest window. When no choice meets the margin everywhere, the one
    with the greatest worst margin is returned with the miss flagged.

    With margin_aim and lock_target, the least C_LF that keeps margin_aim at every corner and locks within
    lock_target is taken first, then the least k_A and the shortest window, since a slower loop puts less ripple
    on vtune and the loop filter's area grows with C_LF."""
    corners = _corners(corners)
    candidates = [Choice(k_a, window, count * MIM_UNIT) for k_a in k_values for window in windows for count in units]
    if not candidates:
        raise LoopError("the search ranges hold no choice")

    # every choice at every corner
    worst_margin = np.full(len(candidates), math.inf)
    worst_lock = np.zeros(len(candidates))
    for corner in corners:
        for index, choice in enumerate(candidates):
            worst_margin[index] = min(worst_margin[index], margins(linear_loop(corner, choice))[0])
        for index, errors in enumerate(simulate(corner, candidates, cycles)[1]):
            worst_lock[index] = max(worst_lock[index], _lock(corner, errors).seconds)

    def order(index):
        choice = candidates[index]
        return (worst_lock[index], choice.c_lf, choice.k_a, choice.window)

    meeting = [index for index in range(len(candidates)) if worst_margin[index] >= PHASE_MARGIN_MIN]
    if margin_aim is not None and lock_target is not None:
        aimed = [index for index in meeting if worst_margin[index] >= margin_aim and worst_lock[index] <= lock_target]
        if aimed:
            choice = min(aimed, key=lambda index: (candidates[index].c_lf, candidates[index].k_a, candidates[index].window))
            return assess(corners, candidates[choice], cycles)
    if meeting:
        best = min(meeting, key=order)
    else:
        best = min(range(len(candidates)), key=lambda index: (-worst_margin[index],) + order(index))
    return assess(corners, candidates[best], cycles)
