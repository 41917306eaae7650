import math
import re
import statistics
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import klayout.db

import pytest

from puddle import kit, mismatch
from puddle.primitives import mim_plain
from puddle.sizing import (area, biquad, gmid, limits, loop, matching, operating_point, pair_sweep, parts, report,
                           search, stack, tuning)
from puddle.sizing.design import design_from_sizes
from puddle.sizing import sizer as sizer_module
from puddle.sizing.sizer import Sizer
from puddle.sizing.specification import SizingError, inputs, read, targets
from tests.conftest import ROOT, SIZING_LOGS

CASES = ROOT / "tests" / "cases"
NMOS = "sg13_lv_nmos"


# TARGETS AND INPUTS
def test_targets_come_from_the_locked_rows():
    target = targets()
    assert target["f0_hz"] == pytest.approx(10e6)
    assert target["f0_pct"] == pytest.approx(5.0)
    assert target["q"] == pytest.approx(2.0)
    assert target["lock_time_s"] == pytest.approx(50e-6)
    assert target["supply_a"] == pytest.approx(1.5e-3)
    assert [corner["name"] for corner in target["corners"]] == ["tt_27", "ss_125", "ff_m40", "sf_27", "fs_27"]


def limits_with(tmp_path, old, new):
    text = (ROOT / "signoff" / "puddle.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('name = "lock_time"', 'name = "lock_times"', "no lock_time row"),
    ('unit = "MHz"', 'unit = "kHz"', "unit"),
    ("min = 9.5", 'min = "9.5"', "not a number"),
])
def test_bad_limits_fail(tmp_path, old, new, message):
    with pytest.raises(SizingError, match=message):
        targets(limits_with(tmp_path, old, new))


def test_missing_limits_and_inputs_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        targets(tmp_path / "none.toml")
    with pytest.raises(SizingError, match="missing"):
        inputs(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("fclk_hz = = 4\n")
    with pytest.raises(SizingError, match="can't be read"):
        inputs(garbled)


@pytest.mark.parametrize("old, new", [("margin_v = 0.05", "margin_v = \"0.05\""), ("master_units = 2\n", ""),
                                      ("tail_scales = [1]", "tail_scales = []"), ("n = [2, 4]", "n = [2.5, 4]"),
                                      ("c1_fraction_step = 0.1", "c1_fraction_step = 1.5"),
                                      ("tail_gm_ids = [10.0, 12.0]", "tail_gm_ids = [10.0, nan]"),
                                      ("sink = {length_um = 2.0, gm_id = 10.0}", "sink = {length_um = 2.0}"),
                                      ('name = "short"\n', ""),
                                      ("error_amplifier_gain_db = 80", "error_amplifier_gain_db = -80")])
def test_bad_inputs_fail(tmp_path, old, new):
    text = (ROOT / "sizing" / "inputs.toml").read_text()
    assert old in text
    path = tmp_path / "inputs.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError):
        inputs(path)


def test_a_missing_table_fails(tmp_path):
    for path in gmid.TABLES.glob("*.csv.gz"):
        if "ss_125" not in path.name:
            (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(gmid.TableError, match="no table"):
        Sizer(tables=tmp_path, runs=tmp_path / "runs")


def test_a_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "sizing" / "sizes.toml").read_text().replace("[bias]", "[biases]"))
    with pytest.raises(SizingError, match="can't be read"):
        design_from_sizes(path)


# AGAINST THE PAIR BENCH
def test_gm_against_the_extracted_pair_bench():
    # cc_pair_master: two units of 0.6 um by 1 um a side at 6.5 uA a unit, gates at 0.75 V, drains at 0.5 V
    measured = float(re.search(r"pair_gm_id_master = (\S+)", (CASES / "pair_run_tt_27.txt").read_text())[1])
    point, _ = operating_point.pair_point(gmid.load(NMOS, "tt_27"), 1.2, 1.0, 13e-6, 0.75, 0.5)
    assert point["gm_id"] == pytest.approx(measured, rel=0.05)


def test_offset_sigma_against_the_pair_monte_carlo():
    offsets = [float(value) for value in re.findall(r"pair_offset_mv_master = (\S+)", (CASES / "pair_mc_tt_27.txt").read_text())]
    assert len(offsets) == 40
    point, _ = operating_point.pair_point(gmid.load(NMOS, "tt_27"), 1.2, 1.0, 13e-6, 0.75, 0.5)
    predicted = mismatch.pair_sigma_mv(0.6, 1.0, 2, point["gm_id"], mismatch.kit_parameters())
    assert 0.7 < statistics.stdev(offsets) / predicted < 1.3


# HAND VALUES
def test_w0_against_gm_over_twice_cintg(typical):
    caps = typical.caps
    grounded = (caps["node1"] + caps["node2"]) / 2
    hand = typical.gm1 / (2 * (caps["cintg"] + grounded / 2)) / (2 * math.pi)
    plain = typical.f0_hz / (1 + typical.terms["excess phase"]) / (1 + typical.terms["error amplifier gain"])
    assert plain == pytest.approx(hand, rel=0.01)


def test_q_against_the_unit_ratios(sizer, typical):
    ratio = sizer.units["slave"] / sizer.units["m3"]
    hand = math.sqrt(ratio * ratio)
    assert hand == pytest.approx(2.0)
    assert typical.q == pytest.approx(hand, rel=0.05)


def test_m3_doubled_in_width_leaves_the_q_row(sizer, typical):
    low, high = sizer.target["q_range"]
    assert low <= typical.q <= high
    assert not low <= typical.q_m3_doubled <= high


def test_telescopic_cascode_is_short_at_the_design_corner(sizer, design):
    corner = sizer.rules["design_corner"]
    current = biquad.evaluate(sizer, corner, design).current
    telescopic = stack.telescopic(sizer.tables[corner][NMOS], sizer.tables[corner]["sg13_lv_pmos"], design.sizes, current,
                                  design.vcm, sizer.swing(), sizer.vdd(corner), sizer.rules["margin_v"])
    assert telescopic.pair_and_cascode < 0


def test_one_array_against_a_hand_count(sizer):
    counted = area.array_area([6, 6], sizer.rules["unit_um"])
    # 12 units take a 3 by 4 core and the dummy ring makes it 5 by 6 sites of 12 um
    assert (counted.rows, counted.columns) == (5, 6)
    assert counted.core_um2 == pytest.approx(5 * 6 * 12 * 12)


def test_lock_time_against_the_numpy_loop(sizer, design, typical):
    table = read(ROOT / "sizing" / "sizes.toml")
    choice = loop.Choice(table["loop"]["error_amplifier_units"], table["loop"]["window_periods"],
                         table["capacitors"]["loop_filter_units"] * loop.MIM_UNIT)
    corners, _ = tuning.loop_corners(sizer, design, {"tt_27": typical})
    predicted = loop.lock_time(corners[0], choice)
    checked = loop.lock_time(corners[0], choice, check=True)
    assert predicted.cycles == checked.cycles
    assert predicted.cycles is not None


# COMPRESSION
def test_compression_lies_between_square_law_and_weak_inversion(sizer, design, typical):
    vref = design.vref
    found = typical.compression
    gm_id = typical.pair["master"]["gm_id"]
    square = 1 - math.sqrt(1 - (vref * gm_id / 4) ** 2)
    weak = 1 - math.tanh(vref * gm_id / 2) / (vref * gm_id / 2)
    assert square < found < weak


def sweep_text(points):
    return "".join(f"{vid:.6e} {delta:.6e}\n" for vid, delta in points)


def test_short_or_garbled_sweeps_fail():
    points = [(k / 1000, 1e-4 * k / 1000) for k in range(-60, 61)]
    assert len(pair_sweep.parse(sweep_text(points))) == 121
    with pytest.raises(pair_sweep.SweepError, match="121"):
        pair_sweep.parse(sweep_text(points[:-1]))
    with pytest.raises(pair_sweep.SweepError, match="not two numbers"):
        pair_sweep.parse(sweep_text(points) + "0.07 x\n")


def test_a_swapped_sense_or_an_unswept_vref_fails():
    points = [(k / 1000, -1e-4 * k / 1000) for k in range(-60, 61)]
    with pytest.raises(pair_sweep.SweepError, match="swapped"):
        pair_sweep.compression(points, 0.03)
    with pytest.raises(pair_sweep.SweepError, match="not a swept point"):
        pair_sweep.compression([(vid, -delta) for vid, delta in points], 0.0305)


# LIMITS
def test_a_vcm_that_leaves_the_tail_short_is_refused(sizer, design):
    corner = sizer.rules["design_corner"]
    current = biquad.evaluate(sizer, corner, design).current
    least, _ = operating_point.window(sizer, corner, design, current)
    margin = sizer.rules["margin_v"]
    nmos, pmos = sizer.tables[corner][NMOS], sizer.tables[corner]["sg13_lv_pmos"]
    low = stack.folded(nmos, pmos, design.sizes, current, least - 0.010, sizer.swing(), sizer.vdd(corner))
    assert [device.role for device in operating_point.short(low, margin)] == ["tail"]
    assert low.device("tail").margin == pytest.approx(margin - 0.010, abs=0.003)
    inside = stack.folded(nmos, pmos, design.sizes, current, least + 0.001, sizer.swing(), sizer.vdd(corner))
    assert operating_point.short(inside, margin) == []


def fake(**changes):
    corner = dict(name="tt_27", f0_worst_pct=3.0, q=2.0, q_range=(1.95, 2.05), offset={"residual": 0.01, "loop": 0.02},
                  node_gain=200.0, least_margin=0.1, lag_deg=0.0, current=5e-6, sigma={"f0": 0.001}, supply=0.5e-3)
    figures = dict(phase_margin=60.0, lock_time=5e-6)
    block = dict(miss=False, total_um2=20000.0, limit_um2=30000.0)
    for key, value in changes.items():
        for group in (corner, figures, block):
            if key in group:
                group[key] = value
    return SimpleNamespace(figures={"tt_27": SimpleNamespace(**corner)}, nominal_tail=10e-6,
                           loop=SimpleNamespace(corners={"tt_27": SimpleNamespace(**figures)}), area=SimpleNamespace(**block))


def test_a_fitting_fake_has_no_miss(sizer):
    assert limits.misses(sizer, fake()) == []


@pytest.mark.parametrize("change, inside, outside", [
    ("f0_worst_pct", 3.99, 4.01),
    ("node_gain", 100.1, 99.9),
    ("least_margin", 0.0501, 0.0499),
    ("lag_deg", 0.49, 0.51),
    ("lag_deg", -0.49, -0.51),
    ("phase_margin", 45.1, 44.9),
    ("lock_time", 49.9e-6, 50.1e-6),
    ("supply", 1.499e-3, 1.501e-3),
    ("total_um2", 29999.9, 30000.1),
])
def test_just_past_each_limit_is_a_miss(sizer, change, inside, outside):
    def result(value):
        changed = fake(**{change: value})
        if change == "total_um2":
            changed.area.miss = value > changed.area.limit_um2
        return changed

    assert limits.misses(sizer, result(inside)) == []
    assert len(limits.misses(sizer, result(outside))) == 1


def test_the_f0_budget_keeps_a_part_of_the_row_for_extraction(sizer):
    assert sizer.f0_budget_pct == pytest.approx(sizer.target["f0_pct"] - sizer.rules["extraction_allowance_pct"])
    assert sizer.f0_budget_pct == pytest.approx(4.0)


@pytest.mark.parametrize("residual, missed", [(0.29, 0), (0.31, 2)])
def test_offset_just_past_one_millivolt_is_a_miss(sizer, residual, missed):
    # 3 sigma plus the 0.1 mV allowance for injection
    result = fake(offset={"residual": residual, "loop": residual})
    assert len(limits.misses(sizer, result)) == missed


@pytest.mark.parametrize("q, q_range, missed", [
    (2.0, (1.801, 2.199), 0), (2.0, (1.799, 2.1), 1), (2.0, (1.9, 2.201), 1), (1.79, (1.81, 1.85), 1),
    (2.21, (2.15, 2.19), 1),
])
def test_q_just_past_the_row_is_a_miss(sizer, q, q_range, missed):
    assert len(limits.misses(sizer, fake(q=q, q_range=q_range))) == missed


# PICKING
def test_the_greatest_and_least_are_picked_in_both_orders():
    assert search.greatest({"tt_27": 1.0, "ss_125": 2.0}) == "ss_125"
    assert search.greatest({"ss_125": 2.0, "tt_27": 1.0}) == "ss_125"
    assert search.greatest({"a": 1.0, "b": 1.0}) == "a"
    assert search.least({"tt_27": 1.0, "ss_125": 2.0}) == "tt_27"
    assert search.least({"ss_125": 2.0, "tt_27": 1.0}) == "tt_27"
    assert search.least({"a": 1.0, "b": 1.0}) == "a"
    for pick in (search.greatest, search.least):
        with pytest.raises(SizingError):
            pick({})


def candidate(area_um2, worst=3.0, q_range=(1.95, 2.05), lag=0.1, margin=0.06, gain=150.0, supply=0.5e-3, name="c"):
    figures = {corner: SimpleNamespace(f0_worst_pct=worst, q_range=q_range, lag_deg=lag, least_margin=margin,
                                       node_gain=gain, supply=supply, supply_top=2 * supply, q=2.0,
                                       sigma={"f0": 0.005})
               for corner in ("tt_27", "ss_125")}
    return search.Candidate(4, 2, 4.0, 10.0, "short", name, design=SimpleNamespace(), figures=figures,
                            area=SimpleNamespace(total_um2=area_um2, limit_um2=30000.0))


@pytest.mark.parametrize("check, good, bad", [
    ("f0", {"worst": 3.99}, {"worst": 4.01}),
    ("q", {"q_range": (1.801, 2.199)}, {"q_range": (1.799, 2.1)}),
    ("q", {"q_range": (1.801, 2.199)}, {"q_range": (1.9, 2.201)}),
    ("lag", {"lag": -0.49}, {"lag": 0.51}),
    ("margin", {"margin": 0.0501}, {"margin": 0.0499}),
    ("gain", {"gain": 100.1}, {"gain": 99.9}),
    ("supply", {"supply": 1.499e-3}, {"supply": 1.501e-3}),
])
def test_each_check_just_past_its_limit(sizer, check, good, bad):
    assert search.checks(sizer, candidate(20000.0, **good))[check]
    assert not search.checks(sizer, candidate(20000.0, **bad))[check]


def test_the_area_check_just_past_its_limit(sizer):
    assert search.checks(sizer, candidate(29999.9))["area"]
    assert not search.checks(sizer, candidate(30000.1))["area"]


def test_the_least_area_that_meets_every_check_is_picked_in_both_orders(sizer):
    small, large = candidate(25000.0, name="small"), candidate(28000.0, name="large")
    assert search.pick(sizer, [small, large]).node_stack == "small"
    assert search.pick(sizer, [large, small]).node_stack == "small"


def test_a_lag_over_its_budget_is_refused_before_a_smaller_area_in_both_orders(sizer):
    lagging, meeting = candidate(20000.0, lag=0.6, name="lagging"), candidate(28000.0, name="meeting")
    assert search.pick(sizer, [lagging, meeting]).node_stack == "meeting"
    assert search.pick(sizer, [meeting, lagging]).node_stack == "meeting"


def test_the_electrical_checks_come_before_the_area_in_both_orders(sizer):
    over_area, under_gain = candidate(30500.0, name="over area"), candidate(29000.0, gain=98.0, name="under gain")
    assert search.pick(sizer, [over_area, under_gain]).node_stack == "over area"
    assert search.pick(sizer, [under_gain, over_area]).node_stack == "over area"


def test_no_fitting_candidate_fails(sizer):
    refused = search.Candidate(4, 2, 4.0, 10.0, "short", "shared", refused="no unit width")
    with pytest.raises(SizingError):
        search.pick(sizer, [refused])


def test_the_best_of_each_is_picked_in_both_orders(sizer):
    small, accurate = candidate(25000.0, worst=4.5, name="small"), candidate(28000.0, worst=2.0, name="accurate")
    for order in ([small, accurate], [accurate, small]):
        rows = {row[0]: row for row in report.best_of_each(sizer, order)}
        assert rows["least area"][6] == "small"
        assert rows["least worst f0 error"][6] == "accurate"


def test_the_supply_miss_names_the_greatest_corner_in_both_orders(sizer):
    for order in (("tt_27", "ss_125"), ("ss_125", "tt_27")):
        result = fake()
        base = result.figures["tt_27"]
        result.figures = {name: replace_namespace(base, name=name, supply=1.6e-3 if name == "ss_125" else 0.5e-3)
                          for name in order}
        result.loop.corners = {name: result.loop.corners["tt_27"] for name in order}
        assert limits.misses(sizer, result) == ["supply current at ss_125: 1.600 mA, over 1.5 mA"]


def replace_namespace(namespace, **changes):
    return SimpleNamespace(**{**vars(namespace), **changes})


# GENERATED FILES
def test_the_sized_cells_keep_their_margins_and_gain(sizer, design):
    figures = {corner: biquad.evaluate(sizer, corner, design) for corner in ("ss_125", "ff_m40")}
    for each in figures.values():
        for folded in [each.master_stack, each.second] + each.node1:
            assert operating_point.short(folded, sizer.rules["margin_v"]) == []
        assert each.node_gain >= sizer.rules["gain_least"]


def check_sizing(logs):
    return subprocess.run([sys.executable, "-m", "puddle.sizing", "--check", "--logs", str(logs)], cwd=ROOT,
                          capture_output=True, text=True)


def test_the_committed_sizing_is_current():
    result = check_sizing(SIZING_LOGS)
    assert result.returncode == 0, result.stderr


def test_a_sweep_without_its_log_fails(tmp_path):
    (tmp_path / "logs").mkdir()
    result = check_sizing(tmp_path / "logs")
    assert result.returncode == 1
    assert "sizing failed: no committed log" in result.stderr
    assert "Traceback" not in result.stderr


def test_logs_and_record_together_are_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        sizer_module.main(["--check", "--logs", str(tmp_path), "--record", str(tmp_path)])
    assert stopped.value.code == 2
    assert "can't be given together" in capsys.readouterr().err


def test_a_lock_is_given_as_a_copy(sizer, design):
    first = biquad.lock(sizer, "tt_27", design)
    first[5]["cintg"] = 0.0
    first[4]["master"]["gm"] = 0.0
    again = biquad.lock(sizer, "tt_27", design)
    assert again[5]["cintg"] > 0 and again[4]["master"]["gm"] > 0


def test_each_sizing_log_names_its_generator():
    logs = sorted(SIZING_LOGS.glob("*.txt"))
    assert len(logs) > 100
    for path in logs:
        with path.open() as log:
            assert re.match(r"written by python -m puddle\.sizing --record \(make sizing\) with ngspice-\d+",
                            log.readline()), path.name



# PLOT
def plot_sizing(predictions, out):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "plot_sizing.py"), "--predictions", str(predictions),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def test_the_plot_is_drawn_from_the_predictions(tmp_path):
    done = plot_sizing(ROOT / "sizing" / "predictions.csv", tmp_path / "sizing.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "sizing.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [None, "corner,figure,value,unit\ntt_27,f0_error,x,%\n", "corner,figure,value,unit\ntt_27,f0_error,1,%\n"])
def test_missing_or_garbled_predictions_fail(tmp_path, text):
    path = tmp_path / "predictions.csv"
    if text is not None:
        path.write_text(text)
    done = plot_sizing(path, tmp_path / "sizing.png")
    assert done.returncode == 1 and "plot_sizing failed" in done.stderr


def test_matching_sigma_against_a_hand_sum(sizer, design, typical):
    # A cell of k master units has k times the tail area and k times the pair units
    nmos = mismatch.kit_parameters()
    tail = typical.stack.device("tail")
    unit_width, count = matching.tail_units(sizer, design)
    assert unit_width * count == pytest.approx(tail.width_um, abs=0.01 * count)
    tail_sigma = matching.current_sigma(unit_width, tail.length_um, tail.gm / tail.current, nmos) / math.sqrt(count)
    pair_sigma = matching.beta_sigma(design.unit_width_um, 1.0, nmos)
    alpha = typical.alpha
    master = math.hypot(alpha * tail_sigma, (1 - alpha) * pair_sigma / math.sqrt(4))
    slave = math.hypot(alpha * tail_sigma / math.sqrt(2), (1 - alpha) * pair_sigma / math.sqrt(8))
    assert matching.master_to_slave(sizer, typical, design)["gm"] == pytest.approx(math.sqrt(slave ** 2 / 2 + master ** 2), rel=1e-9)


# EXCESS PHASE
def ideal_loop(**changes):
    capacitance = 1e-12
    gm = 2 * math.pi * 10e6 * capacitance
    values = dict(gm1=gm, gm2=gm, gm3=gm / 2, gm4=gm, go_a=0.0, go_b=0.0, c_a=capacitance, c_b=capacitance,
                  node_a=0.0, node_b=0.0)
    values.update(changes)
    return biquad.Loop(**values)


def test_the_roots_give_the_closed_form_without_poles(typical):
    loop_found = ideal_loop(go_a=2e-6, go_b=1e-6, node_a=0.1e-12, node_b=0.2e-12)
    f0, q = biquad.roots(loop_found)
    assert (f0, q) == pytest.approx(biquad.closed_form(loop_found), rel=1e-9)
    assert typical.q_plain == pytest.approx(2.0, rel=0.05)


def test_q_with_a_pole_against_the_lecture_hand_value():
    # Q grows as Q / (1 - 2 Q dphi) with dphi the lag of each integrator at f0
    pole = 2 * math.pi * 100e6
    _, q = biquad.roots(ideal_loop(pole_a=pole, pole_b=pole))
    hand = 2 / (1 - 2 * 2 * math.atan(0.1))
    assert q == pytest.approx(hand, rel=0.01)
    assert q > 2.5


def test_a_lead_on_the_pole_gives_back_the_ideal_biquad():
    pole = 2 * math.pi * 100e6
    f0, q = biquad.roots(ideal_loop(pole_a=pole, pole_b=pole, tau=1 / pole))
    assert (f0, q) == pytest.approx((10e6, 2.0), rel=1e-6)


def test_the_lag_against_the_arctangent():
    pole = 2 * math.pi * 60e6
    assert biquad.lag_deg(10e6, 1e-4, pole, 1e-12, 0.0) == pytest.approx(math.degrees(math.atan(10 / 60)), rel=1e-9)
    assert biquad.lag_deg(10e6, 1e-4, pole, 1e-12, 0.0, 1 / pole) == pytest.approx(0.0, abs=1e-9)
    # A lead too long turns the lag into a lead, so the sign is held
    assert biquad.lag_deg(10e6, 1e-4, pole, 1e-12, 0.0, 2 / pole) < 0


def test_the_chosen_lead_holds_the_lag_at_tt(sizer, design, typical):
    assert design.lead_um > 0
    assert abs(typical.lags[0]) < sizer.rules["lag_budget_deg"]
    without = biquad.evaluate(sizer, "tt_27", replace(design, lead_um=0.0))
    assert without.lags[0] > sizer.rules["lag_budget_deg"]
    assert without.lags[0] == pytest.approx(math.degrees(math.atan(without.f0_hz / without.node1[0].fold_pole_hz)),
                                            abs=0.2)


# ERROR AMPLIFIER
def test_the_error_amplifier_term_against_a_hand_value(sizer, design):
    figures = biquad.evaluate(sizer, "ss_125", design)
    gain = 10 ** (sizer.rules["error_amplifier_gain_db"] / 20)
    assert gain == pytest.approx(1e4)
    assert figures.terms["error amplifier gain"] == pytest.approx(-figures.vtune / (gain * design.vref), rel=1e-9)
    nominal = biquad.evaluate(sizer, "tt_27", design)
    low, high = loop.TAIL_RANGE
    assert nominal.vtune == pytest.approx(sizer.rules["vtune_span_v"] * (1 - low) / (high - low), rel=1e-9)


def test_the_loop_settles_with_the_error_amplifier_input_error(sizer, design, typical):
    table = read(ROOT / "sizing" / "sizes.toml")
    choice = loop.Choice(table["loop"]["error_amplifier_units"], table["loop"]["window_periods"],
                         table["capacitors"]["loop_filter_units"] * loop.MIM_UNIT)
    corners, _ = tuning.loop_corners(sizer, design, {"tt_27": typical})
    finite = corners[0]
    vtunes, errors = loop.simulate_plain(finite, choice, cycles=4000)
    hand = -vtunes[-1] / (finite.amplifier_gain * finite.vref)
    assert errors[-1] == pytest.approx(hand, rel=0.05)
    assert hand < -1e-4


def test_a_finite_amplifier_gain_leaks_the_integrator():
    # gm of 8 uS per uA puts the lock, 2 C1 / T2 = 40 uS, at 5 uA, inside the tuning range of 4 to 25 uA
    corner = loop.Corner("tt", lambda current: 8 * current, c1=1e-12, c2=0.5e-12, i_nom=10e-6, amplifier_gain=1e4,
                         n=2)
    choice = loop.Choice(1, 1, 300e-15)
    assert corner.leak(choice) == pytest.approx(corner.gm_lock * 25e-9 / 300e-15 / 1e4, rel=1e-9)
    for gain in (0, -1.0, float("nan"), "80"):
        with pytest.raises(loop.LoopError):
            loop.Corner("tt", lambda current: 8 * current, c1=1e-12, c2=0.5e-12, i_nom=10e-6, amplifier_gain=gain, n=2)


# C1 AND ITS PART UNIT
def test_c1_with_a_part_unit_against_the_kit_terms(sizer, design):
    carea, cjsw = mim_plain.kit_terms(None, "typ")
    trial = replace(design, c1_units=7, c1_fraction=0.5)
    side = 10 * math.sqrt(0.5)
    hand = 7 * (carea * 100 + cjsw * 40) + carea * side ** 2 + cjsw * 4 * side
    assert sizer.c1(trial, "tt_27") == pytest.approx(hand * 1e-15, rel=1e-9)


def test_the_t2_edge_against_n(sizer, design):
    assert sizer.edge_pct(replace(design, n=2)) == pytest.approx(0.5)
    assert sizer.edge_pct(replace(design, n=4)) == pytest.approx(0.25)


# AREA FROM THE GENERATORS
def test_the_tail_group_count_against_the_drawn_tail_cell(sizer, design, tmp_path):
    unit_width, count = matching.tail_units(sizer, design)
    cell = read(ROOT / "cells" / "mirror_tails.toml")
    assert (cell["unit_w_um"], cell["unit_l_um"], cell["units"]) == (unit_width, design.sizes["tail"][1],
                                                                      [2, count, 2 * count])
    gds = tmp_path / "mirror_tails.gds"
    built = subprocess.run([sys.executable, "-m", "puddle.layout", str(ROOT / "cells" / "mirror_tails.toml"), str(gds)],
                           cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    layout = klayout.db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    counted = area.device_group("nmos", unit_width, design.sizes["tail"][1], [2, count, 2 * count])
    assert layout.dbu == 0.001
    assert (round(counted.width_um * 1000), round(counted.height_um * 1000)) == (box.width(), box.height())


def test_a_stack_group_is_counted_in_even_units(sizer, typical):
    folded = typical.stack
    found = parts.stack_groups(sizer, "master stack", folded)
    assert [part.name for part in found] == [f"master stack, {role}" for role, _ in parts.STACK_ROLES]
    fold = folded.device("fold")
    unit_width, count = area.even_split(fold.width_um, fold.length_um, sizer.rules["unit_width_most_um"])
    assert count % 2 == 0 and unit_width <= sizer.rules["unit_width_most_um"]
    assert found[0].area_um2 == area.device_group("pmos", unit_width, fold.length_um, [count, count]).area_um2


def test_predictions_with_two_budgets_fail(tmp_path):
    text = (ROOT / "sizing" / "predictions.csv").read_text()
    assert "tt_27,f0_budget,4,%" in text
    path = tmp_path / "predictions.csv"
    path.write_text(text.replace("tt_27,f0_budget,4,%", "tt_27,f0_budget,5,%"))
    done = plot_sizing(path, tmp_path / "sizing.png")
    assert done.returncode == 1 and "not one value" in done.stderr


def test_the_committed_mos_cap_is_the_sized_load():
    sizes = read(ROOT / "sizing" / "sizes.toml")
    rules = inputs()
    cell = read(ROOT / "cells" / "mos_cap_cm.toml")
    assert cell["vg_v"] == sizes["bias"]["vcm_v"]
    assert (cell["unit_w_um"], cell["unit_l_um"]) == (rules["cm_load_unit_w_um"], rules["cm_load_unit_l_um"])
    assert cell["capacitance_ff"] == pytest.approx(sizes["capacitors"]["cm_load_units"] * 151.6, abs=0.05)
    bench = (ROOT / "benches" / "mos_cap.sp").read_text()
    assert f".param vcm={sizes['bias']['vcm_v']:g} " in bench


@pytest.mark.ngspice
def test_the_lead_resistance_against_an_operating_point(sizer, design, typical, tmp_path):
    # The lead device drawn as units of the table's 5 um, its source at the output and 50 mV across it
    cascode = typical.node1[0].device("pcascode")
    units = math.ceil(design.lead_um / 5.0)
    width = design.lead_um / units
    environment = gmid.prepare(tmp_path)
    lines = ["lead device check", f".lib {kit.ngspice_models() / 'cornerMOSlv.lib'} mos_tt", ".temp 27",
             f"Vs s 0 {cascode.vgs}", "Vd d 0 0", "Vg g 0 0"]
    lines += [f"X{k} d g s s sg13_lv_pmos w={width:.4f}u l={cascode.length_um}u ng=1" for k in range(units)]
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for drain in (0.049, 0.051):
        lines += [f"alter vd dc={cascode.vgs - drain}", "op", "print i(vd)"]
    lines += [".endc", ".end"]
    (tmp_path / "lead.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "lead.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    currents = [abs(float(value)) for value in re.findall(r"i\(vd\)\s*=\s*(\S+)", run.stdout)]
    assert len(currents) == 2, run.stdout + run.stderr
    simulated = 0.002 / (currents[1] - currents[0])
    hand = biquad.lead_resistance(sizer.tables["tt_27"]["sg13_lv_pmos"], cascode, design.lead_um)
    print(f"lead device at tt_27: {hand:.0f} ohm from the table, {simulated:.0f} ohm from ngspice")
    assert hand == pytest.approx(simulated, rel=0.1)
