from collections import Counter

import klayout.db as db
import pytest

from puddle import kit, params
from puddle.primitives import cap_array
from tests import helpers
from tests.conftest import ROOT
from tests.helpers import REMOVE

GOOD = {"generator": "cap_array", "unit_um": 10.0,
        "capacitors": [{"name": "c1", "units": 22}, {"name": "cintg", "units": 7}]}
LEAST_UM = kit.rule("cmim_minLW")


def changed(**changes):
    return helpers.changed(GOOD, **changes)


def sites_of(counts):
    rows = cap_array.pattern(counts)
    return {(r, c): k for r, row in enumerate(rows) for c, k in enumerate(row)}


# PATTERN
@pytest.mark.parametrize("counts", [[22, 7], [2, 2], [7], [1], [3, 4], [10, 10, 1], [8, 25]])
def test_every_capacitor_is_centred_and_counted(counts):
    rows = cap_array.pattern(counts)
    sites = sites_of(counts)
    middle = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    assert Counter(k for k in sites.values() if k is not None) == dict(enumerate(counts))
    for k in range(len(counts)):
        placed = [site for site, label in sites.items() if label == k]
        assert sum(r for r, _ in placed) / len(placed) == middle[0]
        assert sum(c for _, c in placed) / len(placed) == middle[1]


@pytest.mark.parametrize("counts", [[22, 7], [2, 2], [5]])
def test_ring_of_dummies(counts):
    rows = cap_array.pattern(counts)
    assert all(k is None for k in rows[0] + rows[-1])
    assert all(row[0] is None and row[-1] is None for row in rows)


def test_plan_array_is_five_by_seven_inside_its_ring():
    rows = cap_array.pattern([22, 7])
    assert (len(rows), len(rows[0])) == (7, 9)
    assert rows[3][4] == 1


def test_small_pair_is_cross_coupled():
    rows = cap_array.pattern([2, 2])
    assert [row[1:3] for row in rows[1:3]] == [[0, 1], [1, 0]]


def test_two_odd_counts_are_refused():
    with pytest.raises(cap_array.ArrayError, match="can't be centred"):
        cap_array.pattern([3, 5])


# PARAMETERS
def test_good_table():
    side, found = cap_array.check(GOOD)
    assert side == 10000
    assert found == [("c1", 22), ("cintg", 7)]


@pytest.mark.parametrize("table, words", [
    (changed(unit_um=round(LEAST_UM - 0.005, 3)), ["unit_um", "under the least"]),
    (changed(unit_um=9.995), ["at most 1 capacitors"]),
    (changed(unit_um=10.001), ["off the 5 nm grid"]),
    (changed(unit_um=REMOVE), ["unit_um is missing"]),
    (changed(capacitors=[{"name": "c1", "units": 0}, {"name": "cintg", "units": 7}]), ["units = 0", "at least 1"]),
    (changed(capacitors=[{"name": "c1", "units": 21}, {"name": "cintg", "units": 7}]), ["21:7", "can't be centred"]),
    (changed(capacitors=[{"name": "c1", "units": 2.5}]), ["not a whole count"]),
    (changed(capacitors=[]), ["must list each capacitor"]),
    (changed(capacitors="c1"), ["must list each capacitor"]),
    (changed(capacitors=[{"name": "c1"}]), ["exactly name and units"]),
    (changed(capacitors=[{"name": "b", "units": 2}]), ["not b"]),
    (changed(capacitors=[{"name": "C1", "units": 2}]), ["lower-case"]),
    (changed(capacitors=[{"name": "c1", "units": 2}, {"name": "c1", "units": 2}]), ["name one twice"]),
    (changed(capacitors=[{"name": "a", "units": 2}, {"name": "b2", "units": 2}, {"name": "c", "units": 2}]), ["at most 2 capacitors"]),
    (changed(halves=True), ["halves is not a parameter"]),
    (changed(dummy_ring="quarter"), ["dummy_ring = 'quarter'", "none of full, half"]),
    (changed(dummy_ring="half", unit_um=10.005), ["half of unit_um = 10.005 um", "off the 5 nm grid"]),
])
def test_refused(tmp_path, capsys, table, words):
    helpers.assert_refused(tmp_path, table, capsys, "array", words)


def test_unparsed_file_is_refused(tmp_path, capsys):
    helpers.assert_refused(tmp_path, "capacitors = [{name = ", capsys, "array", ["can't be read"])


# NETLIST
def test_ports_and_units_of_the_plan_cell():
    table = params.read(ROOT / "cells" / "cap_c1_cintg.toml")
    assert cap_array.ports(table) == ("c1p", "c1n", "cintgp", "cintgn", "b")
    found = Counter((device.top, device.bottom) for device in cap_array.netlist_devices(table))
    assert found == {("c1p", "c1n"): 22, ("cintgp", "cintgn"): 7, ("b", "b"): 63 - 29}
    assert {(device.width_nm, device.length_nm, device.model) for device in cap_array.netlist_devices(table)} == {(10000, 10000, "cap_cmim")}


# LAYOUT
def test_units_sit_on_one_pitch(tmp_path, capsys):
    code, error, gds = helpers.generate(tmp_path, changed(capacitors=[{"name": "a", "units": 2}, {"name": "c", "units": 2}]), capsys, "array")
    assert code == 0, error
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("array")
    mim = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("MIM.drawing")))).merged()
    boxes = sorted((box.left, box.bottom) for box in (polygon.bbox() for polygon in mim.each()))
    assert len(boxes) == 16
    assert {box.width() for box in (polygon.bbox() for polygon in mim.each())} == {10000}
    columns = sorted({x for x, _ in boxes})
    steps = {b - a for a, b in zip(columns, columns[1:])}
    assert steps == {12000}
    texts = {shape.text_string for shape in top.each_shape(layout.layer(*kit.layer("TopMetal1.pin"))) if shape.is_text()}
    texts |= {shape.text_string for shape in top.each_shape(layout.layer(*kit.layer("Metal5.pin"))) if shape.is_text()}
    assert texts == {"ap", "an", "cp", "cn", "b"}


# HALF DUMMY RING
def test_half_ring_sizes_in_the_netlist():
    table = params.read(ROOT / "cells" / "cap_c1_cintg_half.toml")
    found = Counter((device.top, device.width_nm, device.length_nm) for device in cap_array.netlist_devices(table))
    assert found == {("c1p", 10000, 10000): 22, ("cintgp", 10000, 10000): 7, ("b", 10000, 10000): 6,
                     ("b", 5000, 5000): 4, ("b", 5000, 10000): 2 * 5, ("b", 10000, 5000): 2 * 7}


def test_full_ring_is_the_default():
    assert cap_array.ring(GOOD) == "full"
    assert {(device.width_nm, device.length_nm) for device in cap_array.netlist_devices(GOOD)} == {(10000, 10000)}


def mim_boxes(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is not built; run make all"
    layout = db.Layout()
    layout.read(str(path))
    mim = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer("MIM.drawing")))).merged()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in mim.each()))


def test_half_dummies_are_the_inner_halves_of_the_full_ones():
    # The half-ring array is the full one less the outer half of each ring unit, moved down and left by that half
    full, half = mim_boxes("cap_c1_cintg"), mim_boxes("cap_c1_cintg_half")
    left, bottom = min(box[0] for box in full), min(box[1] for box in full)
    right, top = max(box[2] for box in full), max(box[3] for box in full)
    expected = []
    for x0, y0, x1, y1 in full:
        x0, x1 = x0 + 5000 * (x0 == left), x1 - 5000 * (x1 == right)
        y0, y1 = y0 + 5000 * (y0 == bottom), y1 - 5000 * (y1 == top)
        expected.append((x0 - 5000, y0 - 5000, x1 - 5000, y1 - 5000))
    assert half == sorted(expected)
    rows = sorted(half, key=lambda box: (box[1], box[0]))
    gaps = {b[0] - a[2] for a, b in zip(rows, rows[1:]) if a[1] == b[1]}
    assert gaps == {2000}
