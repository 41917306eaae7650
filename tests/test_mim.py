import tomllib
from collections import Counter
from types import SimpleNamespace

import klayout.db as db
import pytest

from puddle import kit, layout, layout_check, params
from puddle.devices import Capacitor
from puddle.draw import rule_nm
from puddle.primitives import cap_array_layout, guard_ring, mim_pair, mim_plain
from tests import helpers
from tests.conftest import ROOT
from tests.helpers import REMOVE

PLAIN = {"generator": "mim_plain", "capacitance_ff": 909.6}
PAIR = {"generator": "mim_pair", "capacitance_ff": 303.2}
SIZES = ROOT / "sizing" / "sizes.toml"
CELLS = {"mim_c2": "c2_units", "mim_lf": "loop_filter_units", "mim_c3": "c3_units"}
GDS = ROOT / "build" / "gds"


def hand_ff(side_um):
    # 1.5 fF/um2 over the square and 40 aF/um along its perimeter
    return 1.5 * side_um ** 2 + 0.04 * 4 * side_um


def at_side(side_um, units=1):
    return units * mim_plain.value_ff(side_um, side_um)


def read_gds(cell):
    path = GDS / f"{cell}.gds"
    assert path.is_file(), f"{path} is not built; run make all"
    found = db.Layout()
    found.read(str(path))
    return found, found.top_cell()


def region(found, top, name):
    index = found.find_layer(*kit.layer(name))
    return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def texts(found, top, metal):
    index = found.find_layer(*kit.layer(f"{metal}.pin"))
    return {shape.text_string: shape.text.position() for shape in top.each_shape(index) if shape.is_text()}


# KIT TERMS AND SIZES
def test_kit_value_matches_the_hand_value():
    assert mim_plain.value_ff(10.0, 10.0) == pytest.approx(151.6, rel=1e-9)
    assert mim_plain.value_ff(5.0, 10.0) == pytest.approx(1.5 * 50 + 2 * 0.04 * 15, rel=1e-9)


def test_kit_capacitance_rules():
    assert mim_plain.kit_ff("cmim_minC") == pytest.approx(1.0)
    assert mim_plain.kit_ff("cmim_maxC") == pytest.approx(8000.0)


def test_garbled_or_missing_kit_models_fail(tmp_path):
    with pytest.raises(mim_plain.MimError, match="can't be read"):
        mim_plain.kit_terms(tmp_path)
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea CJSW=4O-18)\n")
    with pytest.raises(mim_plain.MimError, match="CJSW"):
        mim_plain.kit_terms(tmp_path)


def test_corner_area_terms_are_products_of_the_typical():
    typical, perimeter = mim_plain.kit_terms()
    assert mim_plain.kit_terms(corner="bcs") == pytest.approx((0.9 * typical, perimeter), rel=1e-12)
    assert mim_plain.kit_terms(corner="wcs") == pytest.approx((1.1 * typical, perimeter), rel=1e-12)


def test_garbled_or_missing_corner_fails(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_bcs\n.param cap_carea = 0.9*x\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea CJSW=40E-18)\n")
    with pytest.raises(mim_plain.MimError, match="not a number"):
        mim_plain.kit_terms(tmp_path, "bcs")
    with pytest.raises(mim_plain.MimError, match="cap_wcs"):
        mim_plain.kit_terms(tmp_path, "wcs")


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_drawn_size_gives_the_asked_value(cell):
    table = params.read(ROOT / "cells" / f"{cell}.toml")
    module = mim_pair if table["generator"] == "mim_pair" else mim_plain
    units = 2 if module is mim_pair else 1
    side = module.check(table) / 1000
    assert units * hand_ff(side) == pytest.approx(table["capacitance_ff"], rel=0.005)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cells_hold_the_sized_unit_counts(cell):
    sizes = tomllib.loads(SIZES.read_text())["capacitors"]
    table = params.read(ROOT / "cells" / f"{cell}.toml")
    assert table["capacitance_ff"] == pytest.approx(sizes[CELLS[cell]] * hand_ff(sizes["unit_um"]), abs=0.05)


def test_sides_of_the_cells():
    assert mim_plain.check(PLAIN) == 24570
    assert mim_pair.check(PAIR) == 10000


# REFUSALS
def just_under(side_um, units=1):
    """A value whose square rounds to one grid step under the side."""
    return at_side(side_um - kit.rule("grid") / 2, units) * 0.9999


def just_over(side_um, units=1):
    """A value whose square rounds to the side."""
    return at_side(side_um - kit.rule("grid") / 2, units) * 1.0001


def refusals(good, units):
    """Each bad table with words of its error, with values just past each of the kit's limits."""
    return [
        (helpers.changed(good, capacitance_ff=-1.0), ["negative"]),
        (helpers.changed(good, capacitance_ff=float("nan")), ["not a finite number"]),
        (helpers.changed(good, capacitance_ff=float("inf")), ["not a finite number"]),
        (helpers.changed(good, capacitance_ff="900"), ["not a number"]),
        (helpers.changed(good, capacitance_ff=True), ["not a number"]),
        (helpers.changed(good, capacitance_ff=REMOVE), ["capacitance_ff is missing"]),
        (helpers.changed(good, capacitance_ff=0.0), ["needs no unit", "cmim_minC"]),
        (helpers.changed(good, capacitance_ff=units * 0.999), ["needs no unit", "cmim_minC"]),
        (helpers.changed(good, capacitance_ff=just_under(kit.rule("cmim_minLW"), units)), ["needs no unit", "cmim_minLW"]),
        (helpers.changed(good, capacitance_ff=units * 8000.01), ["over the kit's largest", "cmim_maxC"]),
        (helpers.changed(good, unit_um=10.0), ["unit_um is not a parameter"]),
    ]


PLAIN_REFUSALS = refusals(PLAIN, 1) + [
    (helpers.changed(PLAIN, capacitance_ff=just_under(mim_plain.least_drawn_nm() / 1000)), ["2.4 um", "two rows of Vmim"]),
]
PAIR_REFUSALS = refusals(PAIR, 2) + [
    (helpers.changed(PAIR, capacitance_ff=just_under(mim_pair.least_side_nm() / 1000, 2)), ["9.895 um square", "under the 9.9 um"]),
]


@pytest.mark.parametrize("table, words", PLAIN_REFUSALS)
def test_plain_refused(tmp_path, capsys, table, words):
    helpers.assert_refused(tmp_path, table, capsys, "plain", words)


@pytest.mark.parametrize("table, words", PAIR_REFUSALS)
def test_pair_refused(tmp_path, capsys, table, words):
    helpers.assert_refused(tmp_path, table, capsys, "pair", words)


def test_values_at_each_limit_are_taken():
    least = mim_plain.least_drawn_nm()
    assert mim_plain.check(helpers.changed(PLAIN, capacitance_ff=just_over(least / 1000))) == least
    assert mim_plain.check(helpers.changed(PLAIN, capacitance_ff=8000.0)) > 0
    least = mim_pair.least_side_nm()
    assert mim_pair.check(helpers.changed(PAIR, capacitance_ff=just_over(least / 1000, 2))) == least
    assert mim_pair.check(helpers.changed(PAIR, capacitance_ff=16000.0)) > 0


@pytest.mark.parametrize("generator, value", [
    ("mim_pair", just_over(mim_pair.least_side_nm() / 1000, 2)),
    ("mim_plain", just_over(mim_plain.least_drawn_nm() / 1000)),
    ("mim_plain", 8000.0),
])
def test_each_least_and_largest_is_drawn(tmp_path, capsys, generator, value):
    code, error, gds = helpers.generate(tmp_path, {"generator": generator, "capacitance_ff": value}, capsys, "edge")
    assert code == 0, error
    found = db.Layout()
    found.read(str(gds))
    top = found.top_cell()
    assert region(found, top, "MIM.drawing").count() == (4 if generator == "mim_pair" else 1)
    for metal in ("TopMetal1", "Metal5", "TopMetal2", "Metal4"):
        for position in texts(found, top, metal).values():
            assert position.x % 5 == 0 and position.y % 5 == 0


# NETLIST
def test_layouts_are_registered():
    assert layout.GENERATORS["mim_plain"].__name__.endswith("mim_plain_layout")
    assert layout.GENERATORS["mim_pair"].__name__.endswith("mim_pair_layout")


def test_plain_ports_and_device():
    assert mim_plain.ports(PLAIN) == ("p", "n", "b")
    assert mim_plain.netlist_devices(PLAIN) == [Capacitor("c", "p", "n", "cap_cmim", 24570, 24570)]


def test_pair_ports_and_devices():
    assert mim_pair.ports(PAIR) == ("ap", "an", "bp", "bn", "b")
    devices = mim_pair.netlist_devices(PAIR)
    assert [(device.name, device.top, device.bottom) for device in devices] == [
        ("a_0_0", "ap", "an"), ("b_0_1", "bp", "bn"), ("b_1_0", "bp", "bn"), ("a_1_1", "ap", "an")]
    assert {(device.model, device.width_nm, device.length_nm) for device in devices} == {("cap_cmim", 10000, 10000)}


@pytest.mark.parametrize("cell, expected", [
    ("mim_c2", {("p", "n", "cap_cmim", "20.055u", "20.055u", "1"): 1}),
    ("mim_lf", {("p", "n", "cap_cmim", "10u", "10u", "1"): 1}),
    ("mim_c3", {("ap", "an", "cap_cmim", "10u", "10u", "1"): 2, ("bp", "bn", "cap_cmim", "10u", "10u", "1"): 2}),
])
def test_built_netlists(cell, expected):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is not built; run make all"
    assert Counter(helpers.instances(path, 2)) == expected


# LAYOUT
def test_plain_cell_is_one_square_in_a_ring():
    found, top = read_gds("mim_c2")
    mim = region(found, top, "MIM.drawing")
    assert [(box.width(), box.height()) for box in (polygon.bbox() for polygon in mim.each())] == [(20055, 20055)]
    assert set(texts(found, top, "TopMetal1")) == {"p"}
    assert set(texts(found, top, "Metal5")) == {"n"}
    assert set(texts(found, top, "Metal1")) == {"b"}
    [device] = layout_check.find_devices(layout_check.open_cell(GDS / "mim_c2.gds", "mim_c2"), "mim")
    assert device.nets["plates"] == ("p", "n")


def test_pair_units_are_cross_coupled():
    cell = layout_check.open_cell(GDS / "mim_c3.gds", "mim_c3")
    plates = {(round(device.x), round(device.y)): device.nets["plates"] for device in layout_check.find_devices(cell, "mim")}
    (left, right), (bottom, top) = sorted({x for x, _ in plates}), sorted({y for _, y in plates})
    assert plates == {(left, bottom): ("ap", "an"), (right, top): ("ap", "an"),
                      (right, bottom): ("bp", "bn"), (left, top): ("bp", "bn")}


def test_pair_turned_by_a_quarter_swaps_its_capacitors():
    found, top = read_gds("mim_c3")
    middle = region(found, top, "MIM.drawing").bbox().center()
    turn = db.Trans(1, False, middle.x + middle.y, middle.y - middle.x)
    for index in found.layer_indexes():
        info = found.get_info(index)
        # The guard ring spreads its contacts from its own corners, so they are the one layer left out
        if info.datatype != 0 or (info.layer, info.datatype) == kit.layer("Cont.drawing"):
            continue
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        assert (shapes ^ shapes.transformed(turn)).is_empty(), str(info)
    for metal in ("TopMetal2", "Metal4"):
        labels = texts(found, top, metal)
        plate = "p" if metal == "TopMetal2" else "n"
        assert labels[f"b{plate}"] == turn * labels[f"a{plate}"]


@pytest.mark.parametrize("cell", ["mim_c2", "mim_lf", "mim_c3", "cap_c1_cintg_half"])
def test_ring_width_in_the_intent_is_the_drawn_one(cell):
    lines = (ROOT / "cells" / f"{cell}.intent").read_text().splitlines()
    [ring] = [line.split() for line in lines if line.startswith("ring ")]
    assert ring[:3] == ["ring", "ptap", "b"]
    assert round(float(ring[3]) * 1000) == guard_ring.ring_width_nm("ptap") == 360
    found, top = read_gds(cell)
    taps = region(found, top, "Activ.drawing")
    outer = taps.bbox()
    hole = (db.Region(outer) - taps).bbox()
    assert {hole.left - outer.left, outer.right - hole.right, hole.bottom - outer.bottom, outer.top - hole.top} == {360}


# WIDE PLATES
# signoff's DRC passes MIM bottom plates closer than Mn.f, so these tests hold the plates' Metal5 space instead
EVERY_CELL = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))


def wider(shapes, width_nm):
    return shapes.sized(-(width_nm // 2)).sized(width_nm // 2)


def wide_space_faults(metal, width_nm, space_nm, run_nm):
    """Edge pairs closer than space_nm between a polygon wider than width_nm and any other, along a run over run_nm."""
    merged = metal.merged()
    faults = []
    for polygon in merged.each():
        one = db.Region(polygon)
        if wider(one, width_nm).is_empty():
            continue
        faults += list(one.separation_check(merged - one, space_nm, False, db.Metrics.Projection, None,
                                            run_nm + 1, None).each())
    return faults


def mn_f_faults(metal):
    return wide_space_faults(metal, rule_nm("Mn_f_w"), rule_nm("Mn_f"), rule_nm("Mn_f_cr"))


def boxes(*corners):
    return db.Region([db.Box(*corner) for corner in corners])


@pytest.mark.parametrize("side, space, faults", [(10005, 595, 1), (10005, 600, 0), (10000, 500, 0)])
def test_wide_plates_side_by_side(side, space, faults):
    plates = boxes((0, 0, side, side), (side + space, 0, 2 * side + space, side))
    assert len(mn_f_faults(plates)) == 2 * faults


@pytest.mark.parametrize("run, faults", [(10000, 0), (10005, 1)])
def test_run_beside_a_wide_plate_in_both_orders(run, faults):
    plate, strip = (0, 0, 20000, 20000), (20500, 0, 21500, run)
    assert len(mn_f_faults(boxes(plate, strip))) == faults
    turned = db.Trans(db.Trans.M90)
    assert len(mn_f_faults(boxes(plate, strip).transformed(turned))) == faults


@pytest.mark.parametrize("width, height, space", [
    (10000, 10000, "Mn_e"), (10005, 10005, "Mn_f"), (10005, 20000, "Mn_f"), (20000, 10005, "Mn_f"),
    (390, 2000, "Mn_b"), (395, 2000, "Mn_e"), (395, 1000, "Mn_b"), (395, 1005, "Mn_e"), (1005, 395, "Mn_e"),
])
def test_plate_space_by_width_and_run(width, height, space):
    unit = SimpleNamespace(bottom=db.Box(0, 0, width, height))
    assert cap_array_layout.plate_space(unit) == rule_nm(space)


@pytest.mark.parametrize("cell", EVERY_CELL)
def test_wide_metal5_is_spaced(cell):
    found, top = read_gds(cell)
    metal = region(found, top, "Metal5.drawing")
    if not region(found, top, "MIM.drawing").is_empty():
        assert not wider(metal, rule_nm("Mn_f_w")).is_empty(), f"{cell} draws MIM but no Metal5 plate wider than Mn_f_w"
    assert [str(pair.bbox().center()) for pair in mn_f_faults(metal)] == []


def test_pair_plates_are_the_wide_rule_apart():
    found, top = read_gds("mim_c3")
    plates = [polygon.bbox() for polygon in region(found, top, "Metal5.drawing").each()]
    assert len(plates) == 4
    assert {min(plate.width(), plate.height()) for plate in plates} == {11200}
    lefts, rights = sorted({plate.left for plate in plates}), sorted({plate.right for plate in plates})
    bottoms, tops = sorted({plate.bottom for plate in plates}), sorted({plate.top for plate in plates})
    assert (lefts[1] - rights[0], bottoms[1] - tops[0]) == (rule_nm("Mn_f"), rule_nm("Mn_f"))
