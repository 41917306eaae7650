import math

import pytest

from puddle.primitives import cap_array_layout
from puddle.sizing.area import AreaError, array_area, block_total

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
