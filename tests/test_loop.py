import math

import control
import numpy as np
import pytest
from scipy.optimize import brentq

from puddle.sizing import loop

I_NOM = 15e-6
C1 = 3.3e-12
GM_LOCK = 2 * C1 / 100e-9
DT = 400e-9


def power_curve(lock_scale):
    return lambda current: GM_LOCK * (current / (lock_scale * I_NOM)) ** 0.7


def corner(name="tt", lock_scale=1.0, c2=6.6e-12, **changes):
    return loop.Corner(name, changes.pop("gm", power_curve(lock_scale)), changes.pop("c1", C1), c2, changes.pop("i_nom", I_NOM), **changes)


def units(count):
    return count * loop.MIM_UNIT


FAST = dict(name="fast", lock_scale=0.6, c2=1e-12)
SLOW = dict(name="slow", lock_scale=1.92, c2=20e-12)


# HAND VALUES
def test_loop_of_no_charge_sharing_is_an_integrator():
    # p = 0 is refused, so a vanishing C2 stands in for it
    tiny = loop.loop_gain(1.0, 1e-12, DT)
    integrator = control.tf([1.0], [1.0, -1.0], dt=DT)
    points = np.exp(1j * np.array([0.01, 0.5, 2.0, 3.1]))
    assert tiny(points) == pytest.approx(integrator(points), rel=1e-9)


def test_integrator_at_unit_gain_has_60_degrees():
    margin, crossover = loop.margins(loop.loop_gain(1.0, 1e-12, DT))
    assert margin == pytest.approx(60.0, abs=1e-6)
    assert crossover == pytest.approx(1 / (6 * DT), rel=1e-9)


def test_lock_point_and_loop_gain_of_a_power_law():
    tt = corner()
    choice = loop.Choice(2, 3, units(10))
    assert tt.i_lock == pytest.approx(I_NOM, rel=1e-9)
    assert tt.alpha == pytest.approx(0.7, rel=1e-6)
    hand = 2 * GM_LOCK * 75e-9 / units(10) * 35e-3 * 0.7 * (2.1 * I_NOM / 0.8) / I_NOM
    assert loop.gain(tt, choice) == pytest.approx(hand, rel=1e-6)
    assert tt.p == pytest.approx(2 / 3)


# MARGINS
@pytest.mark.filterwarnings(
    "ignore:divide by zero:RuntimeWarning", "ignore:invalid value:RuntimeWarning", "ignore:stability_margins:UserWarning"
)
@pytest.mark.parametrize("case, choice", [
    (FAST, loop.Choice(1, 4, units(8))),
    (SLOW, loop.Choice(1, 4, units(8))),
    ({}, loop.Choice(2, 1, units(30))),
    (SLOW, loop.Choice(2, 4, units(1))),
])
def test_search_agrees_with_control_margin(case, choice):
    # control.margin evaluates the loop at its pole z = 1 and warns of it, and of its fall-back to a frequency search
    linear = loop.linear_loop(corner(**case), choice)
    margin, crossover = loop.margins(linear)
    _, expected_margin, _, expected_crossover = control.margin(linear)
    assert margin == pytest.approx(expected_margin, abs=1e-6)
    assert crossover == pytest.approx(expected_crossover / (2 * math.pi), rel=1e-6)


def test_loop_past_nyquist_is_unstable():
    # |L(-1)| = K (1 - p) / (2 (1 + p)) is 2.05 here
    assert loop.margins(loop.loop_gain(5.0, 0.1, DT)) == (-math.inf, math.inf)


def test_margin_falls_as_c_lf_falls():
    tt = corner()
    margins = [loop.margins(loop.linear_loop(tt, loop.Choice(1, 4, units(count))))[0] for count in (2, 4, 8)]
    assert margins[0] < margins[1] < margins[2]


# NONLINEAR LOOP
def test_prediction_and_plain_loop_lock_in_one_count():
    tt, choice = corner(), loop.Choice(1, 2, units(10))
    predicted, checked = loop.lock_time(tt, choice), loop.lock_time(tt, choice, check=True)
    assert predicted.cycles == checked.cycles == 23
    assert predicted.seconds == checked.seconds == pytest.approx(23 * DT)
    vtunes, _ = loop.simulate(tt, [choice])
    assert vtunes[0] == pytest.approx(loop.simulate_plain(tt, choice)[0], abs=1e-12)


def test_batched_choices_run_as_they_do_alone():
    slow = corner(**SLOW)
    choices = [loop.Choice(1, 1, units(20)), loop.Choice(2, 4, units(3)), loop.Choice(1, 3, units(7))]
    _, batched = loop.simulate(slow, choices)
    for row, choice in zip(batched, choices):
        assert loop.settled_cycle(row) == loop.lock_time(slow, choice, check=True).cycles


def test_first_step_is_slew_limited_at_a_large_reference():
    # At vref = 0.5 V the error amplifier asks for about 14 uA and its tail gives 6 uA
    big, choice = corner(vref=0.5), loop.Choice(1, 2, units(20))
    vtunes, _ = loop.simulate(big, [choice], cycles=5)
    assert vtunes[0][1] == pytest.approx(0.4 * I_NOM * 50e-9 / units(20), rel=1e-12)
    assert vtunes[0] == pytest.approx(loop.simulate_plain(big, choice, cycles=5)[0], abs=1e-12)
    assert loop.lock_time(big, choice) == loop.lock_time(big, choice, check=True)


@pytest.mark.parametrize("case, choice", [({}, loop.Choice(1, 4, units(6))), (SLOW, loop.Choice(2, 4, units(8)))])
def test_linear_step_response_follows_the_plain_loop(case, choice):
    # A lock point moved by delta from rest at the old one is a step in the linear loop
    tt, delta, cycles = corner(**case), 1e-3, 100
    locked = (tt.i_lock / tt.i_nom - 0.4) / 2.1 * tt.v_span
    vtunes, _ = loop.simulate_plain(tt, loop.Choice(choice.k_a, choice.window, choice.c_lf), cycles, (tt.vref, locked - delta))
    plain = (vtunes - (locked - delta)) / delta
    closed = control.feedback(loop.linear_loop(tt, choice), 1)
    linear = control.step_response(closed, DT * np.arange(cycles + 1)).outputs
    assert 30 < loop.margins(loop.linear_loop(tt, choice))[0] < 60
    assert np.max(np.abs(plain - linear)) < 0.03


def test_lock_not_reached_in_the_run_is_infinite():
    result = loop.lock_time(corner(**SLOW), loop.Choice(1, 1, units(20)), cycles=50)
    assert result.cycles is None and result.seconds == math.inf


@pytest.mark.parametrize("errors, settled", [
    ([0.2, 0.01, 0.004, -0.004, 0.001], 2),
    ([0.2, 0.004, 0.006, 0.001, 0.0], 3),
    ([0.001, -0.002, 0.0], 0),
    ([0.2, 0.001, 0.005], None),
    ([0.2, 0.001, -0.005], None),
    ([0.2, math.nan, 0.001], 2),
    ([0.2, 0.001, math.nan], None),
])
def test_settled_cycle(errors, settled):
    assert loop.settled_cycle(errors) == settled


@pytest.mark.parametrize("errors", [[], "garbled", [[0.1, 0.0]], ["a", 0.0]])
def test_settled_cycle_refuses_garbled_errors(errors):
    with pytest.raises(loop.LoopError):
        loop.settled_cycle(errors)


# LIMITS
@pytest.mark.parametrize("target, missed", [(44.9, True), (45.1, False)])
def test_margin_just_past_the_limit(target, missed):
    tt = corner()
    c_lf = brentq(lambda c_lf: loop.margins(loop.linear_loop(tt, loop.Choice(1, 4, c_lf)))[0] - target, 0.1e-12, 10e-12, xtol=1e-20)
    result = loop.assess([tt], loop.Choice(1, 4, c_lf))
    assert result.corners["tt"].phase_margin == pytest.approx(target, abs=1e-6)
    assert result.missed["phase_margin"] is missed


@pytest.mark.parametrize("c_lf, cycles, missed", [(1.704e-12, 125, False), (1.708e-12, 126, True)])
def test_lock_time_just_past_the_limit(c_lf, cycles, missed):
    result = loop.assess([corner(**SLOW)], loop.Choice(1, 1, c_lf))
    assert result.corners["slow"].lock_cycles == result.corners["slow"].check_cycles == cycles
    assert result.corners["slow"].lock_time == pytest.approx(cycles * DT)
    assert result.missed["lock_time"] is missed
    assert result.missed["phase_margin"] is False


# WORST CORNER
@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_worst_corner_in_both_orders(order):
    # fast has the lower margin and the higher crossover and K, slow the longer lock
    result = loop.assess([corner(**case) for case in order], loop.Choice(1, 4, units(2)))
    fast, slow = result.corners["fast"], result.corners["slow"]
    assert fast.phase_margin < slow.phase_margin and fast.lock_time < slow.lock_time
    assert result.worst == {"phase_margin": "fast", "crossover": "fast", "gain": "fast", "lock_time": "slow"}
    assert result.missed == {"phase_margin": True, "lock_time": False}


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_worst_margin_moves_with_the_choice(order):
    result = loop.assess([corner(**case) for case in order], loop.Choice(1, 4, units(8)))
    assert result.corners["slow"].phase_margin < result.corners["fast"].phase_margin
    assert result.worst["phase_margin"] == "slow"


# CHOICE
def test_choice_in_both_orders_of_corners():
    first = loop.choose([corner(**FAST), corner(**SLOW), corner()])
    second = loop.choose([corner(), corner(**SLOW), corner(**FAST)])
    assert first.choice == second.choice
    assert first.worst == second.worst
    assert first.corners == second.corners
    assert first.missed == {"phase_margin": False, "lock_time": False}
    assert min(each.phase_margin for each in first.corners.values()) >= 45


def test_choice_is_the_least_worst_lock_then_the_least_c_lf():
    corners = [corner(**FAST), corner(**SLOW)]
    ranges = dict(k_values=(1, 2), windows=(1, 2), units=range(1, 11))
    result = loop.choose(corners, **ranges)
    assessed = [
        loop.assess(corners, loop.Choice(k_a, window, units(count)))
        for k_a in ranges["k_values"] for window in ranges["windows"] for count in ranges["units"]
    ]
    meeting = [each for each in assessed if not each.missed["phase_margin"]]
    best = min(meeting, key=lambda each: (max(figures.lock_time for figures in each.corners.values()), each.choice.c_lf))
    assert result.choice.c_lf == best.choice.c_lf
    assert result.corners == best.corners


def test_choice_with_no_margin_anywhere_is_flagged():
    # Two units leave 24 degrees at fast, three leave 35 at tt
    result = loop.choose([corner(**FAST), corner()], k_values=(1,), windows=(4,), units=(2, 3))
    assert result.choice == loop.Choice(1, 4, units(3))
    assert result.missed["phase_margin"] is True
    assert result.worst["phase_margin"] == "tt"


def test_choice_of_unstable_loops_is_flagged():
    result = loop.choose([corner(**FAST)], k_values=(2,), windows=(4,), units=(1,))
    assert result.corners["fast"].phase_margin == -math.inf
    assert result.missed["phase_margin"] is True


# GM CURVE AS A TABLE
def test_table_curve_matches_the_callable():
    currents = np.geomspace(0.3 * I_NOM, 3 * I_NOM, 40)
    table = corner(gm=(currents, power_curve(1.3)(currents)))
    direct = corner(lock_scale=1.3)
    assert table.i_lock == pytest.approx(direct.i_lock, rel=1e-9)
    assert table.alpha == pytest.approx(0.7, rel=1e-6)
    choice = loop.Choice(1, 3, units(12))
    assert loop.lock_time(table, choice) == loop.lock_time(direct, choice)


# IMPOSSIBLE INPUTS
def decreasing(current):
    return GM_LOCK * (I_NOM / current) ** 0.7


def flat_at_lock(current):
    return np.where(current < I_NOM, GM_LOCK * current / I_NOM, GM_LOCK)


def scalar_only(current):
    return float(GM_LOCK)


def broken(current):
    raise RuntimeError("table read failed")


GRID = np.geomspace(0.3 * I_NOM, 3 * I_NOM, 20)


@pytest.mark.parametrize("changes, words", [
    (dict(c1=0.0), "c1"),
    (dict(c1=-3.3e-12), "c1"),
    (dict(c2=0.0), "c2"),
    (dict(c2=-1e-12), "c2"),
    (dict(i_nom=0.0), "i_nom"),
    (dict(i_lock=-I_NOM), "i_lock"),
    (dict(i_lock=1.01 * I_NOM), "not gm_lock"),
    (dict(vref=0.0), "vref"),
    (dict(v_span=-0.8), "v_span"),
    (dict(fclk=0.0), "fclk"),
    (dict(fclk=math.nan), "fclk"),
    (dict(n=0), "n"),
    (dict(n=4.0), "n"),
    (dict(cycle_periods=4), "does not fit"),
    (dict(lock_scale=2.6), "can't lock"),
    (dict(lock_scale=0.39), "can't lock"),
    (dict(gm=decreasing), "not increasing"),
    (dict(gm=flat_at_lock), "not increasing"),
    (dict(gm=scalar_only), "not vectorized"),
    (dict(gm=broken), "fails"),
    (dict(gm=(GRID, GRID[::-1])), "not increasing"),
    (dict(gm=(GRID[::-1], GRID)), "currents are not strictly increasing"),
    (dict(gm=(GRID[5:], power_curve(1.0)(GRID[5:]))), "not the tuning range"),
    (dict(gm=(GRID[:-5], power_curve(1.0)(GRID[:-5]))), "not the tuning range"),
    (dict(gm=(GRID, power_curve(1.0)(GRID)[:-1])), "one length"),
    (dict(gm=(GRID, np.where(GRID > I_NOM, math.nan, GRID))), "finite"),
    (dict(gm=(GRID, -power_curve(1.0)(GRID))), "not positive"),
    (dict(gm=(["a", "b"], [1, 2])), "not a pair of number arrays"),
    (dict(gm="gm.csv"), "not a pair of number arrays"),
])
def test_impossible_corner_is_refused(changes, words):
    with pytest.raises(loop.LoopError, match=words):
        corner(**changes)


@pytest.mark.parametrize("arguments, words", [
    ((1, 0, units(1)), "window"),
    ((0, 1, units(1)), "k_a"),
    ((1, 1.5, units(1)), "window"),
    ((True, 1, units(1)), "k_a"),
    ((1, 1, 0.0), "c_lf"),
    ((1, 1, -units(1)), "c_lf"),
    ((1, 1, "1p"), "c_lf"),
])
def test_impossible_choice_is_refused(arguments, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.Choice(*arguments)


def test_window_past_the_cycle_is_refused():
    with pytest.raises(loop.LoopError, match="do not fit"):
        loop.linear_loop(corner(), loop.Choice(1, 11, units(1)))
    with pytest.raises(loop.LoopError, match="do not fit"):
        loop.lock_time(corner(), loop.Choice(1, 11, units(1)), check=True)


@pytest.mark.parametrize("gain, p, dt, words", [
    (1.0, 0.0, DT, "outside"),
    (1.0, 1.0, DT, "outside"),
    (1.0, -0.1, DT, "outside"),
    (1.0, 1.5, DT, "outside"),
    (0.0, 0.5, DT, "K"),
    (1.0, 0.5, 0.0, "dt"),
])
def test_impossible_loop_is_refused(gain, p, dt, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.loop_gain(gain, p, dt)


def test_margins_refuse_a_continuous_loop_and_one_without_integrator():
    with pytest.raises(loop.LoopError, match="discrete"):
        loop.margins(control.tf([1.0], [1.0, 1.0]))
    with pytest.raises(loop.LoopError, match="integrator"):
        loop.margins(control.tf([0.5], [1.0, -0.5], dt=DT))


@pytest.mark.parametrize("corners, ranges, words", [
    ([], {}, "no corner"),
    ([dict(name="tt"), dict(name="tt", lock_scale=1.5)], {}, "repeat"),
    ([dict()], dict(units=()), "no choice"),
])
def test_impossible_search_is_refused(corners, ranges, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.choose([corner(**case) for case in corners], **ranges)


def test_simulation_refuses_bad_runs():
    with pytest.raises(loop.LoopError, match="no choice"):
        loop.simulate(corner(), [])
    with pytest.raises(loop.LoopError, match="cycles"):
        loop.lock_time(corner(), loop.Choice(1, 1, units(1)), cycles=0)


def test_an_aimed_choice_takes_the_least_loop_filter_cap_with_the_aimed_margin():
    corners = [corner(**SLOW), corner(**FAST)]
    plain = loop.choose(corners)
    aimed = loop.choose(corners, margin_aim=60.0, lock_target=25e-6)
    assert min(each.phase_margin for each in aimed.corners.values()) >= 60.0
    assert max(each.lock_time for each in aimed.corners.values()) <= 25e-6
    assert aimed.choice.c_lf < plain.choice.c_lf
    smaller = aimed.choice.c_lf - loop.MIM_UNIT
    for k_a in loop.K_VALUES:
        for window in loop.WINDOWS:
            found = loop.assess(corners, loop.Choice(k_a, window, smaller))
            assert (min(each.phase_margin for each in found.corners.values()) < 60.0
                    or max(each.lock_time for each in found.corners.values()) > 25e-6)
