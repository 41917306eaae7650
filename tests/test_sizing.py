import math
import re
import statistics
import subprocess
import sys
from types import SimpleNamespace

import pytest

from puddle import mismatch
from puddle.sizing import area, biquad, gmid, limits, loop, matching, operating_point, pair_sweep, search, stack, tuning
from puddle.sizing.design import design_from_sizes
from puddle.sizing.sizer import Sizer
from puddle.sizing.specification import SizingError, inputs, read, targets
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
NMOS = "sg13_lv_nmos"


@pytest.fixture(scope="module")
def sizer(tmp_path_factory):
    return Sizer(runs=tmp_path_factory.mktemp("sizing"))


@pytest.fixture(scope="module")
def design():
    return design_from_sizes()


@pytest.fixture(scope="module")
def typical(sizer, design):
    return biquad.evaluate(sizer, "tt_27", design)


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
                                      ("tail_scales = [1, 2, 4]", "tail_scales = []")])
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
    assert typical.f0_hz == pytest.approx(hand, rel=0.01)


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
                  node_gain=200.0, stack=SimpleNamespace(devices=()), current=5e-6, sigma={"f0": 0.001}, supply=0.5e-3)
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
    ("f0_worst_pct", 4.99, 5.01),
    ("node_gain", 100.1, 99.9),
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


@pytest.mark.parametrize("residual, missed", [(0.29, 0), (0.31, 2)])
def test_offset_just_past_one_millivolt_is_a_miss(sizer, residual, missed):
    # 3 sigma plus the 0.1 mV allowance for injection
    result = fake(offset={"residual": residual, "loop": residual})
    assert len(limits.misses(sizer, result)) == missed


def test_a_q_outside_the_row_is_a_miss(sizer):
    assert len(limits.misses(sizer, fake(q=1.79, q_range=(1.81, 1.85)))) == 1
    assert len(limits.misses(sizer, fake(q=2.0, q_range=(1.79, 2.1)))) == 1


# PICKING
def test_the_greatest_is_picked_in_both_orders():
    assert search.greatest({"tt_27": 1.0, "ss_125": 2.0}) == "ss_125"
    assert search.greatest({"ss_125": 2.0, "tt_27": 1.0}) == "ss_125"
    assert search.greatest({"a": 1.0, "b": 1.0}) == "a"
    with pytest.raises(SizingError):
        search.greatest({})


def candidate(units, worst, supply):
    return (units, SimpleNamespace(), {"tt_27": SimpleNamespace(f0_worst_pct=worst, supply=supply)})


def test_the_least_fitting_count_is_picked_in_both_orders(sizer):
    fits, misses = candidate(12, 4.0, 0.8e-3), candidate(8, 5.2, 0.6e-3)
    assert search.pick(sizer, [misses, fits])[0] == 12
    assert search.pick(sizer, [fits, misses])[0] == 12
    smaller, larger = candidate(12, 4.0, 0.8e-3), candidate(16, 3.0, 1.0e-3)
    assert search.pick(sizer, [larger, smaller])[0] == 12
    assert search.pick(sizer, [smaller, larger])[0] == 12
    with pytest.raises(SizingError):
        search.pick(sizer, [(8, None, None)])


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
        assert operating_point.short(each.stack, sizer.rules["margin_v"]) == []
        assert each.node_gain >= sizer.rules["gain_least"]


def test_the_committed_sizing_is_current():
    result = subprocess.run([sys.executable, "-m", "puddle.sizing", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr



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
    tail_sigma = matching.current_sigma(tail.width_um, tail.length_um, tail.gm / tail.current, nmos)
    pair_sigma = matching.beta_sigma(design.unit_width_um, 1.0, nmos)
    alpha = typical.alpha
    master = math.hypot(alpha * tail_sigma, (1 - alpha) * pair_sigma / math.sqrt(4))
    slave = math.hypot(alpha * tail_sigma / math.sqrt(2), (1 - alpha) * pair_sigma / math.sqrt(8))
    assert matching.master_to_slave(sizer, typical, design)["gm"] == pytest.approx(math.sqrt(slave ** 2 / 2 + master ** 2), rel=1e-9)
