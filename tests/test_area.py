import math
import subprocess
import sys

import klayout.db as db
import pytest

from puddle import params
from puddle.primitives import cap_array_layout
from puddle.sizing import area
from puddle.sizing.area import (AreaError, array_area, block_total, cap_pair, device_group, drawn, gate_cap, pair_group,
                                plain_cap, split, unit_array)
from tests.conftest import ROOT

# Bounding boxes that signoff measured on the drawn cells, signoff/puddle.toml at c744e1c
DRAWN_UM2 = {"cap_c1_cintg": ([22, 7], 11887.19), "cap_c3": ([2, 2], 3809.27)}


# HAND COUNT
def test_cap_c3_by_hand():
    area = array_area([2, 2])
    assert (area.rows, area.columns) == (2 + 2, 2 + 2)
    assert area.sites == 16
    assert area.dummy_sites == 16 - 4
    assert area.pitch_um == 12.0
    assert area.core_um2 == 16 * 12.0 ** 2

    # Three buses of 2 um at 2 um spaces beyond a 2 um space, the bottom plate's 0.6 um,
    # 1 um to the ring, a ring 0.36 um wide and its pSD 0.05 um past it
    mim = 3 * 12.0 + 10.0
    buses = 2.0 + 3 * 2.0 + 2 * 2.0
    ring = 1.0 + 0.36 + 0.05
    assert area.width_um == pytest.approx(0.6 + buses + ring + mim + 0.6 + ring)
    assert area.height_um == pytest.approx(0.6 + ring + mim + buses + ring)
    assert area.total_um2 == pytest.approx(area.width_um * area.height_um)


def test_cap_c1_cintg_by_hand():
    area = array_area([22, 7])
    assert (area.rows, area.columns) == (5 + 2, 7 + 2)
    assert area.sites == 63
    assert area.dummy_sites == 63 - 29
    assert area.pitch_um == 12.0
    assert area.core_um2 == 63 * 12.0 ** 2

    mim_x, mim_y = 8 * 12.0 + 10.0, 6 * 12.0 + 10.0
    buses = 2.0 + 3 * 2.0 + 2 * 2.0
    ring = 1.0 + 0.36 + 0.05
    assert area.width_um == pytest.approx(0.6 + buses + ring + mim_x + 0.6 + ring)
    assert area.height_um == pytest.approx(0.6 + ring + mim_y + buses + ring)


# AGAINST THE DRAWN ARRAYS
@pytest.mark.parametrize("cell", sorted(DRAWN_UM2))
def test_count_against_signoff_area(cell):
    counts, drawn = DRAWN_UM2[cell]
    assert array_area(counts).total_um2 == pytest.approx(drawn, rel=0.01)


@pytest.mark.parametrize("counts, unit_um", [([2, 2], 10.0), ([22, 7], 10.0), ([7], 10.0), ([3, 4], 10.0),
                                             ([10, 10, 1], 14.0), ([8, 25], 12.0)])
def test_count_against_drawn_bounding_box(counts, unit_um):
    table = {"generator": "cap_array", "name": "drawn", "unit_um": unit_um,
             "capacitors": [{"name": f"c{k}", "units": units} for k, units in enumerate(counts)]}
    canvas = cap_array_layout.build(table)
    box = canvas.top.bbox()
    area = array_area(counts, unit_um)
    assert (area.width_um, area.height_um) == (box.width() / 1000, box.height() / 1000)


# BLOCK TOTAL
@pytest.mark.parametrize("second, miss", [(10000.1, True), (9999.9, False), (10000.0, False)])
def test_just_past_the_limit(second, miss):
    total = block_total([("filter", 20000.0), ("caps", second)])
    assert total.miss is miss
    assert total.total_um2 == pytest.approx(20000.0 + second)
    assert total.margin_um2 == pytest.approx(10000.0 - second)


def test_limit_is_a_parameter():
    assert block_total([("caps", 500.0)], limit=400.0).miss
    assert not block_total([("caps", 500.0)], limit=600.0).miss


@pytest.mark.parametrize("parts", [[("c1", 11887.19), ("c3", 3809.27)], [("c3", 3809.27), ("c1", 11887.19)]])
def test_largest_part_in_either_order(parts):
    total = block_total(parts)
    assert (total.largest, total.largest_um2) == ("c1", 11887.19)


# GARBLED INPUTS
@pytest.mark.parametrize("parts, words", [
    ([("caps", "3809")], "not a number"),
    ([("caps", None)], "not a number"),
    ([("caps", True)], "not a number"),
    ([("caps", math.nan)], "not a finite number"),
    ([("caps", -1.0)], "negative"),
    ([("caps",)], "must be (name, area_um2)"),
    ([], "must list each part"),
    (None, "must list each part"),
    ([(None, 10.0)], "not a name"),
])
def test_garbled_parts_are_refused(parts, words):
    with pytest.raises(AreaError) as error:
        block_total(parts)
    assert words in str(error.value)


@pytest.mark.parametrize("limit", [0.0, -30000.0, "30000", math.inf])
def test_garbled_limit_is_refused(limit):
    with pytest.raises(AreaError):
        block_total([("caps", 1.0)], limit=limit)


@pytest.mark.parametrize("counts, unit_um, words", [
    ([3, 5], 10.0, "can't be centred"),
    ([0, 2], 10.0, "at least 1"),
    ([2.5, 2], 10.0, "not a whole count"),
    ([], 10.0, "must list each capacitor"),
    ("22,7", 10.0, "must list the units"),
    ([2, 2, 2], 10.0, "at most 2 capacitors"),
    ([2, 2], 10.001, "off the 5 nm grid"),
])
def test_refused_counts_pass_on_the_message(counts, unit_um, words):
    with pytest.raises(AreaError) as error:
        array_area(counts, unit_um)
    assert words in str(error.value)


# DRAWN OUTLINES AGAINST THE BUILT GDS
def built_box(folder, cell):
    """The top cell's bounding box of cells/CELL.toml built as the Makefile builds it, in nm."""
    gds = folder / f"{cell}.gds"
    run = subprocess.run([sys.executable, "-m", "puddle.layout", str(ROOT / "cells" / f"{cell}.toml"), str(gds)],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.dbu == 0.001
    tops = layout.top_cells()
    assert len(tops) == 1
    return tops[0].bbox()


def assert_same_outline(outline, box):
    assert (round(outline.width_um * 1000), round(outline.height_um * 1000)) == (box.width(), box.height())
    assert (outline.width_um, outline.height_um) == (box.width() / 1000, box.height() / 1000)
    assert outline.area_um2 == box.width() * box.height() / 1e6


def intent(cell):
    return params.read(ROOT / "cells" / f"{cell}.toml")


def tail(table):
    return device_group(table["device"], table["unit_w_um"], table["unit_l_um"], table["units"])


def half_array(table):
    assert table["dummy_ring"] == "half"
    return unit_array([entry["units"] for entry in table["capacitors"]], table["unit_um"], "half")


def slave_pair(table):
    return pair_group(table["unit_w_um"], table["unit_l_um"], table["units_per_side"])


@pytest.mark.parametrize("cell, caller", [("mirror_tail", tail), ("cap_c1_cintg_half", half_array), ("cc_pair_slave", slave_pair)])
def test_caller_meets_the_built_cell_exactly(tmp_path, cell, caller):
    assert_same_outline(caller(intent(cell)), built_box(tmp_path, cell))


@pytest.mark.parametrize("cell", sorted(path.stem for path in (ROOT / "cells").glob("*.toml")))
def test_every_cell_drawn_meets_its_gds_exactly(tmp_path, cell):
    assert_same_outline(drawn(intent(cell)), built_box(tmp_path, cell))


# THE FORMULA AGAINST THE DRAWN ARRAY
# The drawn outline is the count. array_area counts a full ring only and must meet the drawn one exactly.
@pytest.mark.parametrize("counts, unit_um", [([2, 2], 10.0), ([22, 7], 10.0), ([6, 6], 10.0), ([43], 10.0),
                                             ([3, 4], 10.0), ([8, 25], 12.0)])
def test_formula_meets_the_drawn_full_ring(counts, unit_um):
    counted, outline = array_area(counts, unit_um), unit_array(counts, unit_um, "full")
    assert (counted.width_um, counted.height_um) == (outline.width_um, outline.height_um)
    assert counted.total_um2 == pytest.approx(outline.area_um2, rel=1e-12)


# CACHE
def test_same_content_is_drawn_once():
    table = {"generator": "cc_pair", "unit_w_um": 0.6, "unit_l_um": 1.0, "units_per_side": 2}
    first = drawn(table)
    assert drawn(dict(table)) is first
    assert drawn(dict(table, name="another")) is first
    assert table == {"generator": "cc_pair", "unit_w_um": 0.6, "unit_l_um": 1.0, "units_per_side": 2}


def test_cache_keeps_types_apart():
    assert pair_group(0.6, 1.0, 2).area_um2 > 0
    with pytest.raises(AreaError, match="not a whole count"):
        pair_group(0.6, 1.0, 2.0)
    with pytest.raises(AreaError, match="not a number"):
        pair_group(0.6, 1.0, True)


def test_refusal_is_kept_and_named_each_time():
    table = {"generator": "mirror", "device": "nmos", "unit_w_um": 4.0, "unit_l_um": 2.0, "units": [3, 3]}
    for name, part in ((None, "mirror (device = 'nmos'"), ("cascodes", "mirror cascodes: ")):
        with pytest.raises(AreaError) as error:
            drawn(table if name is None else dict(table, name=name))
        assert str(error.value).startswith(part)
        assert "can't be centred" in str(error.value)
        assert area.SCRATCH not in str(error.value)


def test_missing_kit_fails_and_is_not_kept(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(AreaError, match="PDK_ROOT"):
        pair_group(0.61, 1.0, 2)
    monkeypatch.undo()
    assert pair_group(0.61, 1.0, 2).area_um2 > 0


# CALLERS
def test_callers_draw_their_generators():
    assert plain_cap(909.6) == drawn({"generator": "mim_plain", "capacitance_ff": 909.6})
    assert cap_pair(303.2) == drawn({"generator": "mim_pair", "capacitance_ff": 303.2})
    cell = intent("mos_cap_cm")
    assert gate_cap(cell["capacitance_ff"], cell["vg_v"], cell["unit_w_um"], cell["unit_l_um"]) == drawn(
        dict(cell, name="scratch"))
    assert device_group("pmos", 4.0, 2.0, (1, 4, 4)) == drawn(intent("mirror_load"))


@pytest.mark.parametrize("counts", [[6, 6], [43], [22, 7]])
def test_half_ring_is_smaller(counts):
    assert unit_array(counts, 10.0, "half").area_um2 < unit_array(counts, 10.0, "full").area_um2


@pytest.mark.parametrize("units, more", [([1, 2], [1, 4]), ([1, 4], [1, 2]), ([2, 2], [2, 2, 2])])
def test_more_units_draw_wider(units, more):
    first, second = device_group("nmos", 2.0, 1.0, units), device_group("nmos", 2.0, 1.0, more)
    assert (second.width_um > first.width_um) == (sum(more) > sum(units))


@pytest.mark.parametrize("width, drawn_ok", [(10.0, True), (10.01, False), (40.0, False)])
def test_unit_width_at_the_kit_limit(width, drawn_ok):
    if drawn_ok:
        assert device_group("nmos", width, 8.0, [1, 2]).area_um2 > 0
    else:
        with pytest.raises(AreaError, match="over the kit's largest nmos"):
            device_group("nmos", width, 8.0, [1, 2])


# REFUSALS
BAD_NUMBERS = [0, 0.0, -1.0, math.nan, math.inf, "3.0", None, True, [3.0]]
WIDTH_CALLERS = {"pair_group": lambda value: pair_group(value, 1.0, 2),
                 "device_group": lambda value: device_group("nmos", value, 1.0, [1, 2]),
                 "gate_cap": lambda value: gate_cap(303.2, 0.657, value, 2.0),
                 "unit_array": lambda value: unit_array([2, 2], value, "full")}
LENGTH_CALLERS = {"pair_group": lambda value: pair_group(3.0, value, 2),
                  "device_group": lambda value: device_group("pmos", 3.0, value, [1, 2]),
                  "gate_cap": lambda value: gate_cap(303.2, 0.657, 6.4, value)}
CAPACITANCE_CALLERS = {"plain_cap": plain_cap, "cap_pair": cap_pair,
                       "gate_cap": lambda value: gate_cap(value, 0.657, 6.4, 2.0)}


@pytest.mark.parametrize("value", BAD_NUMBERS)
@pytest.mark.parametrize("caller", sorted(WIDTH_CALLERS))
def test_bad_width_is_refused(caller, value):
    with pytest.raises(AreaError):
        WIDTH_CALLERS[caller](value)


@pytest.mark.parametrize("value", BAD_NUMBERS)
@pytest.mark.parametrize("caller", sorted(LENGTH_CALLERS))
def test_bad_length_is_refused(caller, value):
    with pytest.raises(AreaError):
        LENGTH_CALLERS[caller](value)


@pytest.mark.parametrize("value", BAD_NUMBERS)
@pytest.mark.parametrize("caller", sorted(CAPACITANCE_CALLERS))
def test_bad_capacitance_is_refused(caller, value):
    with pytest.raises(AreaError):
        CAPACITANCE_CALLERS[caller](value)


@pytest.mark.parametrize("call, words", [
    (lambda: unit_array([6, 6], 10.0, "quarter"), "is none of full, half"),
    (lambda: unit_array([6, 6], 10.0, None), "is none of full, half"),
    (lambda: unit_array("6,6", 10.0, "full"), "must list the units"),
    (lambda: unit_array([], 10.0, "full"), "must list each capacitor"),
    (lambda: device_group("cmos", 4.0, 2.0, [1, 2]), "is none of nmos, pmos"),
    (lambda: device_group(None, 4.0, 2.0, [1, 2]), "is none of nmos, pmos"),
    (lambda: device_group("nmos", 4.0, 2.0, [3, 3]), "can't be centred"),
    (lambda: device_group("nmos", 4.0, 2.0, [4]), "at least one output"),
    (lambda: device_group("nmos", 4.0, 2.0, [1, 0]), "not a whole count"),
    (lambda: device_group("nmos", 4.0, 2.0, None), "must list the reference"),
    (lambda: pair_group(3.0, 1.0, 3), "can't be centred"),
    (lambda: gate_cap(303.2, 0.657, 6.4, 3.0), "not in the sg13_lv_nmos table"),
    (lambda: gate_cap(303.2, 5.0, 6.4, 2.0), "outside the sg13_lv_nmos table"),
    (lambda: gate_cap(1e6, 0.657, 6.4, 2.0), "over the 64"),
    (lambda: plain_cap(9000.0), "over the kit's largest"),
])
def test_refused_parts(call, words):
    with pytest.raises(AreaError) as error:
        call()
    assert words in str(error.value)


@pytest.mark.parametrize("table, words", [
    (None, "is not a cell intent table"),
    ([("generator", "mirror")], "is not a cell intent table"),
    ({}, "generator None is none of"),
    ({"generator": "nokit"}, "generator 'nokit' is none of"),
    ({"generator": ["mirror"]}, "is none of"),
    ({"generator": "cc_pair", "unit_w_um": 3.0, "unit_l_um": 1.0}, "units_per_side is missing"),
    ({"generator": "mim_plain", "capacitance_ff": 909.6, "units": 2}, "units is not a parameter"),
    ({"generator": "cap_array", "unit_um": 10.0, "capacitors": [{"name": "c1"}]}, "must hold exactly name and units"),
    ({"generator": "cap_array", "unit_um": 10.0, "capacitors": [None]}, "must hold exactly name and units"),
    ({"generator": "mirror", "device": "nmos", "unit_w_um": 4.0, "unit_l_um": 2.0, "units": [1, "2"]}, "not a whole count"),
    ({"generator": "mos_cap", "capacitance_ff": 303.2, "vg_v": "high", "unit_w_um": 6.4, "unit_l_um": 2.0}, "not a number"),
])
def test_garbled_tables_are_refused(table, words):
    with pytest.raises(AreaError) as error:
        drawn(table)
    assert words in str(error.value)


# SPLIT INTO UNITS
@pytest.mark.parametrize("width, expected", [
    (20.0, (10.0, 2)),
    (20.01, (10.0, 2)),
    (20.011, (6.67, 3)),
    (20.02, (6.67, 3)),
    (10.0, (10.0, 1)),
    (10.011, (5.01, 2)),
])
def test_width_just_over_a_multiple_takes_one_more_unit(width, expected):
    assert split(width, 2.0, 10.0) == expected


@pytest.mark.parametrize("width, most, expected", [(7.0, 10.0, (7.0, 1)), (10.0, 7.0, (5.0, 2))])
def test_width_and_largest_unit_in_both_orders(width, most, expected):
    assert split(width, 2.0, most) == expected


@pytest.mark.parametrize("widths", [(15.0, 25.0), (25.0, 15.0)])
def test_least_count_for_unequal_widths_in_both_orders(widths):
    found = {width: split(width, 4.0, 10.0) for width in widths}
    assert found == {15.0: (7.5, 2), 25.0: (8.33, 3)}


@pytest.mark.parametrize("width, length, most", [(12.5, 2.0, 10.0), (25.0, 4.0, 10.0), (50.0, 8.0, 10.0), (38.0, 0.5, 10.0),
                                                 (40.0, 8.0, 10.0), (0.3, 0.13, 10.0), (0.295, 1.0, 10.0), (33.333, 10.0, 4.0)])
def test_split_keeps_its_promises_and_draws(width, length, most):
    unit, count = split(width, length, most)
    assert isinstance(count, int) and count >= 1
    assert 0.3 <= unit <= most
    assert round(unit * 1000) % 10 == 0
    assert count * unit >= width - 0.01 - 1e-9
    assert unit <= width / count + 0.01 + 1e-9
    if count > 1:
        assert (width - 0.01) / (count - 1) > most
    assert device_group("nmos", unit, length, [1, 2]).area_um2 > 0


def test_forty_by_eight_is_four_units():
    assert split(40.0, 8.0, 10.0) == (10.0, 4)


@pytest.mark.parametrize("width", [0, -1.0, math.nan, math.inf, -math.inf, "5", None, True, [5.0]])
def test_split_refuses_bad_widths(width):
    with pytest.raises(AreaError):
        split(width, 2.0, 10.0)


@pytest.mark.parametrize("width, length, most, words", [
    (0.28, 2.0, 10.0, "under the least unit"),
    (0.35, 2.0, 0.3, "under the least"),
    (5.0, 2.0, 10.01, "outside the units"),
    (5.0, 2.0, 40.0, "outside the units"),
    (5.0, 2.0, 0.29, "outside the units"),
    (5.0, 2.0, 0.0, "finite positive"),
    (5.0, 2.0, math.nan, "finite positive"),
    (5.0, 10.01, 10.0, "over the kit's longest"),
    (5.0, 0.12, 10.0, "under the least"),
    (5.0, 0.125, 10.0, "off the 10 nm grid"),
    (5.0, 0.0, 10.0, "must be positive"),
    (5.0, "2", 10.0, "not a number"),
])
def test_split_refuses_what_the_mirror_cannot_draw(width, length, most, words):
    with pytest.raises(AreaError) as error:
        split(width, length, most)
    assert words in str(error.value)


def test_split_at_the_edges_draws():
    assert split(5.0, 10.0, 10.0) == (5.0, 1)
    assert split(5.0, 0.13, 0.3) == (0.3, 17)
    assert split(0.29, 2.0, 10.0) == (0.3, 1)
