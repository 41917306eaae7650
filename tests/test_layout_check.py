import os
import subprocess
import sys

import klayout.db as db
import pytest

from puddle import kit, layout_check
from tests import helpers
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
REAL = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))


# HELPERS
@pytest.fixture(scope="module")
def cases():
    helpers.write_layout_cases(CASES)
    return CASES


def run(capsys, folder, *cells):
    code = layout_check.main([*cells, "--gds", str(folder), "--intent", str(folder)])
    return code, capsys.readouterr().out.splitlines()


def worst(lines):
    assert lines[-1].startswith("layout check: worst group ")
    return lines[-1]


# REAL CELLS
def test_real_cells_pass(capsys):
    code = layout_check.main([*REAL, "--gds", str(ROOT / "build" / "gds"), "--intent", str(ROOT / "cells")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, "\n".join(lines)

    # A block such as gm_cell gives one line a group
    named = [line.split()[0] for line in lines[:-1]]
    assert list(dict.fromkeys(named)) == REAL
    assert all(line.endswith(": PASS") for line in lines[:-1])
    assert worst(lines).endswith(": PASS")


def test_command_line_runs_from_the_root():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "puddle.layout_check", "cc_pair_master", "rstring16"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].endswith(": PASS")


def test_cases_are_drawn_the_same_each_time(cases, tmp_path):
    helpers.write_layout_cases(tmp_path)
    for path in tmp_path.iterdir():
        assert (cases / path.name).read_bytes() == path.read_bytes(), path.name


# PLANTED CASES
# Each case is a cell of tests/cases; the text is what the failing line must hold.
PLANTED = [
    ("row_good", None),
    ("centroid_on_grid", None),
    ("centroid_past_grid", "pair centroid: member centroids differ by 6.0 nm, over one grid of 5 nm"),
    ("centroid_two_grids", "pair centroid: member centroids differ by 10.0 nm"),
    ("dummy_missing", "pair dummy: row 1 of 1 (y 300 nm) right end: no device beyond"),
    ("dummy_far", "pair dummy: row 1 of 1 (y 300 nm) right end: the nearest dummy is 3000 nm from the last member, past one pitch of 1500 nm"),
    ("dummy_size_at_grid", None),
    ("dummy_size_past_grid", "pair dummy: row 1 of 1 (y 300 nm) right end: a dummy of 210 by 600 nm is not the size of the member beside it"),
    ("ring_missing", "pair ring: no ptap ring"),
    ("ring_ntap", "pair ring: no ptap ring"),
    ("ring_gap", "pair ring: the ptap ring is open"),
    ("ring_notch", "pair ring: the right side of the ptap ring is 0.150 um wide, under its 0.36 um by more than one grid of 5 nm"),
    ("ring_wrong_net", "pair ring: the ptap ring is on net vdd, not b"),
    ("side_bare", "pair contacts: the top side of the ptap ring has no contact"),
    ("side_bare_left", "pair contacts: the left side of the ptap ring has no contact"),
    ("side_single", None),
    ("stretch_at_limit", None),
    ("stretch_past_limit", "pair contacts: the bottom side of the ptap ring has 2.005 um without a contact, over 2 um"),
    ("stray_between", "pair stray: row 1 of 1 (y 300 nm) holds mos at x 5000 nm, y 300 nm (gate gx, diffusion s/dx), neither"),
    ("member_short", "pair member: member b on gb has 2 units in the GDS, 3 in the intent"),
    ("member_absent", "pair member: member c on gc is not in the GDS"),
    ("mim_good", None),
    ("mim_corner_missing", "caps dummy: site 4, 4 from the lower left of 4 by 4 on the array's edge holds no device"),
    ("mim_edge_missing", "caps dummy: site 1, 3 from the lower left of 4 by 4 on the array's edge holds no device"),
]


@pytest.mark.parametrize("cell, text", PLANTED, ids=[cell for cell, _ in PLANTED])
def test_planted_case(cases, capsys, cell, text):
    code, lines = run(capsys, cases, cell)
    if text is None:
        assert code == 0, "\n".join(lines)
        assert worst(lines).endswith(": PASS")
        assert not any(line.startswith("FAIL") for line in lines)
    else:
        assert code == 1
        assert f"FAIL {cell} {text}" in "\n".join(lines)
        assert worst(lines).endswith(": FAIL")


def test_notched_ring_is_closed(cases, capsys):
    _, lines = run(capsys, cases, "ring_notch")
    assert "ring ptap closed on b" in lines[0]


def test_centroid_spread_is_printed(cases, capsys):
    _, lines = run(capsys, cases, "centroid_on_grid", "centroid_past_grid")
    assert "centroid_on_grid pair: centroid spread 5.0 nm" in lines[0]
    assert "centroid_past_grid pair: centroid spread 6.0 nm" in lines[1]


def test_capacitor_plates_are_read_up_the_stack(cases):
    cell = layout_check.open_cell(cases / "mim_good.gds", "mim_good")
    plates = sorted(device.nets["plates"] for device in layout_check.find_devices(cell, "mim"))
    assert plates == sorted([("c1p", "c1n")] * 2 + [("c2p", "c2n")] * 2 + [("b", "b")] * 12)


# FAULTS PLANTED IN THE BUILT CELLS
# Each case copies a cell of build/gds (make all) flat into tmp_path, plants one fault in the copy and checks it.
BUILT = ROOT / "build" / "gds"
GRID = 5


def built(name):
    cell = layout_check.open_cell(BUILT / f"{name}.gds", name)
    assert cell.scale == 1, "the planted cases are drawn in nm"
    return cell


def check_copy(capsys, cell, folder, intent=None):
    cell.layout.write(str(folder / f"{cell.name}.gds"))
    (folder / f"{cell.name}.intent").write_text(intent or (ROOT / "cells" / f"{cell.name}.intent").read_text())
    return run(capsys, folder, cell.name)


def redraw(cell, layer, region):
    shapes = cell.top.shapes(cell.layout.layer(*kit.layer(layer)))
    shapes.clear()
    shapes.insert(region)


def ring_boxes(cell):
    """The outer box of the cell's tap ring and the box of its hole."""
    taps = cell.region("Activ.drawing").merged().not_interacting(cell.region("GatPoly.drawing"))
    [ring] = [polygon for polygon in taps.each() if polygon.holes()]
    return ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()


def cut_implant(cell, layer, side, length, offset=0):
    """The implant taken off the whole band of one side, over a length in the middle of the side or offset from it."""
    outer, inner = ring_boxes(cell)
    x, y = inner.center().x - length // 2 + offset, inner.center().y - length // 2 + offset
    cut = {"left": db.Box(outer.left - 1000, y, inner.left + 1000, y + length),
           "right": db.Box(inner.right - 1000, y, outer.right + 1000, y + length),
           "bottom": db.Box(x, outer.bottom - 1000, x + length, inner.bottom + 1000),
           "top": db.Box(x, inner.top - 1000, x + length, outer.top + 1000)}[side]
    redraw(cell, layer, cell.region(layer) - db.Region(cut))


def thin_side(cell, side, by, part=(0, 1), inner=None):
    """One side of the ring narrowed from inside, along the whole hole or the part of it between two fractions."""
    inner = inner or ring_boxes(cell)[1]
    low, high = (round(inner.bottom + fraction * inner.height()) for fraction in part)
    start, end = (round(inner.left + fraction * inner.width()) for fraction in part)
    cut = {"left": db.Box(inner.left - by, low, inner.left, high),
           "right": db.Box(inner.right, low, inner.right + by, high),
           "bottom": db.Box(start, inner.bottom - by, end, inner.bottom),
           "top": db.Box(start, inner.top, end, inner.top + by)}[side]
    redraw(cell, "Activ.drawing", cell.region("Activ.drawing") - db.Region(cut))


def thin_twice(cell, side, first, second):
    _, inner = ring_boxes(cell)
    thin_side(cell, side, first, (0, 0.5), inner)
    thin_side(cell, side, second, (0.5, 1), inner)


def unit_at(cell, kind, x, y):
    [device] = [device for device in layout_check.find_devices(cell, kind) if (device.x, device.y) == (x, y)]
    return device


def move_unit(cell, kind, x, y, dx, dy, margin):
    """Every shape wholly within margin of the unit at x, y, on every layer, moved by dx, dy."""
    zone = unit_at(cell, kind, x, y).box.enlarged(*margin)
    for index in cell.layout.layer_indexes():
        for shape in list(cell.top.shapes(index).each()):
            if shape.bbox().inside(zone):
                shape.transform(db.Trans(dx, dy))


def moved(unit, x, y, dx, dy):
    _, kind, margin = unit
    return lambda cell: move_unit(cell, kind, x, y, dx, dy, margin)


# A MOS unit of cc_pair_x4 and a MIM unit of cap_c1_cintg, with the room between them and their neighbours
ROW_UNIT = ("cc_pair_x4", "mos", (489, 500))
MIM_UNIT = ("cap_c1_cintg", "mim", (999, 999))
ROW_SITE = "the row's pitch of 1980 nm"
MIM_SITE = "from the lower left of 9 by 7"
MIM_PITCH = "on a pitch of 12000 by 12000 nm"
FOLD_UNIT = ("gm_cell", "mos", (480, 500))
FOLD_SITE = "the row's pitch of 1480 nm"
BUILT_PLANTS = [
    ("implant_cut", "cc_pair_master", lambda cell: cut_implant(cell, "pSD.drawing", "left", 2000),
     "pair ring: the left side of the ptap ring has 2.000 um without pSD.drawing"),
    ("implant_cut_one_grid", "cc_pair_master", lambda cell: cut_implant(cell, "pSD.drawing", "bottom", GRID),
     "pair ring: the bottom side of the ptap ring has 0.005 um without pSD.drawing"),
    ("implant_cut_ntap", "mirror_load", lambda cell: cut_implant(cell, "nSD.drawing", "top", 2000),
     "mirror ring: the top side of the ntap ring has 2.000 um without nSD.drawing"),
    ("implant_cut_twice", "cc_pair_master",
     lambda cell: (cut_implant(cell, "pSD.drawing", "top", 1000), cut_implant(cell, "pSD.drawing", "top", 1000, 500)),
     "pair ring: the top side of the ptap ring has 1.500 um without pSD.drawing"),
    ("ring_thinned", "cc_pair_master", lambda cell: thin_side(cell, "left", 60),
     "pair ring: the left side of the ptap ring is 0.300 um wide, under its 0.36 um by more than one grid of 5 nm"),
    ("ring_thinned_lower_half_more", "cc_pair_master", lambda cell: thin_twice(cell, "left", 60, 30),
     "pair ring: the left side of the ptap ring is 0.300 um wide, under its 0.36 um by more than one grid of 5 nm"),
    ("ring_thinned_upper_half_more", "cc_pair_master", lambda cell: thin_twice(cell, "left", 30, 60),
     "pair ring: the left side of the ptap ring is 0.300 um wide, under its 0.36 um by more than one grid of 5 nm"),
    ("ring_thinned_one_grid", "cc_pair_master", lambda cell: thin_side(cell, "right", GRID), None),
    ("ring_thinned_two_grids", "cc_pair_master", lambda cell: thin_side(cell, "right", 2 * GRID),
     "pair ring: the right side of the ptap ring is 0.350 um wide, under its 0.36 um by more than one grid of 5 nm"),
    ("ntap_thinned_two_grids", "mirror_load", lambda cell: thin_side(cell, "bottom", 2 * GRID),
     "mirror ring: the bottom side of the ntap ring is 0.990 um wide, under its 1 um by more than one grid of 5 nm"),
    ("row_unit_moved", ROW_UNIT[0], moved(ROW_UNIT, 6780, 300, 40, 0),
     f"pair pitch: row 1 of 2 (y 300 nm): member b at x 6820 nm is off its site 4 at x 6780 nm by +40 nm, on {ROW_SITE}"),
    ("row_unit_one_grid", ROW_UNIT[0], moved(ROW_UNIT, 6780, 300, GRID, 0), None),
    ("row_unit_two_grids", ROW_UNIT[0], moved(ROW_UNIT, 6780, 300, -2 * GRID, 0),
     f"pair pitch: row 1 of 2 (y 300 nm): member b at x 6770 nm is off its site 4 at x 6780 nm by -10 nm, on {ROW_SITE}"),
    ("row_first_dummy_two_grids", ROW_UNIT[0], moved(ROW_UNIT, 840, -6100, -2 * GRID, 0),
     f"pair pitch: row 2 of 2 (y -6100 nm): dummy at x 830 nm is off its site 1 at x 840 nm by -10 nm, on {ROW_SITE}"),
    ("mim_unit_moved", MIM_UNIT[0], moved(MIM_UNIT, 29000, 17000, 100, 0),
     f"caps pitch: member c1 at x 29100 nm, y 17000 nm is off its site 3, 2 {MIM_SITE} by +100 nm in x and +0 nm in y, {MIM_PITCH}"),
    ("mim_unit_one_grid", MIM_UNIT[0], moved(MIM_UNIT, 29000, 17000, GRID, -GRID), None),
    ("mim_unit_two_grids", MIM_UNIT[0], moved(MIM_UNIT, 41000, 41000, 0, 2 * GRID),
     f"caps pitch: member c1 at x 41000 nm, y 41010 nm is off its site 4, 4 {MIM_SITE} by +0 nm in x and +10 nm in y, {MIM_PITCH}"),
    ("mim_dummy_two_grids", MIM_UNIT[0], moved(MIM_UNIT, 5000, 29000, 2 * GRID, 0),
     f"caps pitch: the dummy at x 5010 nm, y 29000 nm is off its site 1, 3 {MIM_SITE} by +10 nm in x and +0 nm in y, {MIM_PITCH}"),
    ("fold_unit_two_grids", FOLD_UNIT[0], moved(FOLD_UNIT, -29040, -15340, 2 * GRID, 0),
     f"fold pitch: row 1 of 1 (y -15340 nm): member out_p at x -29030 nm is off its site 5 at x -29040 nm by +10 nm, on {FOLD_SITE}"),
    ("fold_unit_one_grid", FOLD_UNIT[0], moved(FOLD_UNIT, -29040, -15340, GRID, 0), None),
]


@pytest.mark.parametrize("case, name, plant, text", BUILT_PLANTS, ids=[case for case, *_ in BUILT_PLANTS])
def test_fault_planted_in_a_built_cell(capsys, tmp_path, case, name, plant, text):
    cell = built(name)
    plant(cell)
    code, lines = check_copy(capsys, cell, tmp_path)
    failures = [line for line in lines if line.startswith("FAIL")]
    if text is None:
        assert code == 0 and not failures, "\n".join(lines)
    else:
        assert code == 1
        assert failures == [f"FAIL {name} {text}"], "\n".join(lines)


@pytest.mark.parametrize("old, new, text", [
    ("scope gate ifold\n", "", "fold member: member out_p on fold_p has 14 units in the GDS, 8 in the intent"),
    ("scope gate ifold\n", "scope gate ifolded\n", "fold member: member out_p on fold_p is not in the GDS"),
    ("scope diffusion cmfb_tail_p\n", "scope diffusion cmfb_tail_n\n", "sense_p member: member a on sense_p is not in the GDS"),
], ids=["scope_left_out", "scope_on_no_net", "scope_on_the_other_tail"])
def test_scope_keeps_a_block_to_its_own_devices(capsys, tmp_path, old, new, text):
    """Every net of a block in gm_cell reaches another block, so a group without its scope, or scoped to the wrong
    net, can't find its members."""
    intent = (ROOT / "cells" / "gm_cell.intent").read_text()
    assert old in intent
    code, lines = check_copy(capsys, built("gm_cell"), tmp_path, intent.replace(old, new, 1))
    assert code == 1
    assert f"FAIL gm_cell {text}" in lines, "\n".join(lines)


def test_dummy_removed_fault_text(capsys, tmp_path):
    """The text that the dummy_removed fault of sign-off expects, on the cell with its right end dummy taken out."""
    cell = built("cc_pair_master")
    zone = unit_at(cell, "mos", 10740, 300).box.enlarged(489, 500)
    for index in cell.layout.layer_indexes():
        for shape in list(cell.top.shapes(index).each()):
            if shape.bbox().inside(zone):
                shape.delete()
    code, lines = check_copy(capsys, cell, tmp_path)
    assert code == 1
    assert any(line.startswith("FAIL cc_pair_master pair dummy: row 1 of 1 (y 300 nm) right end: no device beyond")
               for line in lines), "\n".join(lines)


def test_moved_unit_moves_no_other_site(capsys, tmp_path):
    cell = built(MIM_UNIT[0])
    moved(MIM_UNIT, 29000, 17000, 100, 0)(cell)
    _, lines = check_copy(capsys, cell, tmp_path)
    assert lines[0].startswith("cap_c1_cintg caps: centroid spread 4.5 nm, dummies 28/28, ring ptap closed on b")


# NEW INTENT FORMS
def halve_ring_dummies(cell, shift=(0, 0)):
    """cap_c3's ring dummies cut to half width or height, or both at the corners, keeping their inner edges;
    the dummy left of the lower member is then moved by shift."""
    members = [device for device in layout_check.find_devices(cell, "mim") if device.nets["plates"] != ("b", "b")]
    low = db.Point(min(device.box.left for device in members), min(device.box.bottom for device in members))
    high = db.Point(max(device.box.right for device in members), max(device.box.top for device in members))
    mim = cell.region("MIM.drawing")
    for device in layout_check.find_devices(cell, "mim"):
        box, centre = device.box, device.box.center()
        if device.nets["plates"] != ("b", "b") or low.x < centre.x < high.x and low.y < centre.y < high.y:
            continue
        half = db.Box(centre.x if centre.x < low.x else box.left, centre.y if centre.y < low.y else box.bottom,
                      centre.x if centre.x > high.x else box.right, centre.y if centre.y > high.y else box.top)
        if centre.x < low.x and low.y < centre.y < low.y + 12000:
            half = half.moved(*shift)
        mim = mim - db.Region(box) + db.Region(half)
    redraw(cell, "MIM.drawing", mim)


def remove_mim(cell, gone):
    mim = cell.region("MIM.drawing")
    for device in layout_check.find_devices(cell, "mim"):
        if gone(device):
            mim -= db.Region(device.box)
    redraw(cell, "MIM.drawing", mim)


def remove_ring_dummies(cell):
    remove_mim(cell, lambda device: device.nets["plates"] == ("b", "b"))


C3 = (ROOT / "cells" / "cap_c3.intent").read_text()
C3_SITE = "from the lower left of 4 by 4"
FORMS = [
    ("half_dummies", halve_ring_dummies, C3.replace("dummy b", "dummy b half"), None),
    ("half_dummies_one_grid", lambda cell: halve_ring_dummies(cell, (-GRID, 0)), C3.replace("dummy b", "dummy b half"), None),
    ("half_dummies_two_grids", lambda cell: halve_ring_dummies(cell, (-2 * GRID, 0)), C3.replace("dummy b", "dummy b half"),
     f"caps pitch: the dummy at x 7490 nm, y 17000 nm is off its site 1, 2 {C3_SITE} by -10 nm in x and +0 nm in y, "
     "on a pitch of 12000 by 12000 nm"),
    ("half_dummies_as_full", halve_ring_dummies, C3,
     f"caps dummy: site 1, 1 {C3_SITE} holds a dummy of 5000 by 5000 nm, not 10000 by 10000 nm"),
    ("full_dummies_as_half", lambda cell: None, C3.replace("dummy b", "dummy b half"),
     f"caps dummy: site 1, 1 {C3_SITE} holds a dummy of 10000 by 10000 nm, not 5000 by 5000 nm"),
    ("no_dummies", remove_ring_dummies, C3.replace("dummy b", "dummy none"), None),
    ("no_dummies_drawn_ones_ignored", lambda cell: None, C3.replace("dummy b", "dummy none"), None),
    ("no_dummies_but_claimed", remove_ring_dummies, C3, f"caps dummy: site 1, 1 {C3_SITE} on the array's edge holds no device"),
]


@pytest.mark.parametrize("case, plant, intent, text", FORMS, ids=[case for case, *_ in FORMS])
def test_dummy_forms_on_cap_c3(capsys, tmp_path, case, plant, intent, text):
    cell = built("cap_c3")
    plant(cell)
    code, lines = check_copy(capsys, cell, tmp_path, intent)
    if text is None:
        assert code == 0, "\n".join(lines)
    else:
        assert code == 1
        assert f"FAIL cap_c3 {text}" in lines, "\n".join(lines)


C3_ROW = C3.replace("dummy b", "dummy none").replace(" 2\n", " 1\n").replace("array common-centroid", "array")


def c3_row(cell, x=None, dy=0):
    """cap_c3 without dummies and its upper row of members, one MIM unit of each member left in one row;
    the unit at x is then moved by dy."""
    remove_mim(cell, lambda device: device.nets["plates"] == ("b", "b") or device.y > 20000)
    if x is not None:
        move_unit(cell, "mim", x, 17000, 0, dy, (999, 999))


ONE_ROW = [
    (lambda cell: c3_row(cell), None),
    (lambda cell: c3_row(cell, 29000, GRID), None),
    (lambda cell: c3_row(cell, 29000, 2 * GRID),
     "caps pitch: member c3b at x 29000 nm, y 17010 nm is off its site 2, 1 from the lower left of 2 by 1 by +0 nm in x "
     "and +10 nm in y, on a pitch of 12000 by - nm"),
    (lambda cell: c3_row(cell, 17000, 2 * GRID),
     "caps pitch: member c3a at x 17000 nm, y 17010 nm is off its site 1, 1 from the lower left of 2 by 1 by +0 nm in x "
     "and +10 nm in y, on a pitch of 12000 by - nm"),
]


@pytest.mark.parametrize("plant, text", ONE_ROW, ids=["on_line", "one_grid", "right_two_grids", "left_two_grids"])
def test_array_without_dummies_in_one_row(capsys, tmp_path, plant, text):
    cell = built("cap_c3")
    plant(cell)
    code, lines = check_copy(capsys, cell, tmp_path, C3_ROW)
    failures = [line for line in lines if line.startswith("FAIL")]
    if text is None:
        assert code == 0 and not failures, "\n".join(lines)
    else:
        assert failures == [f"FAIL cap_c3 {text}"], "\n".join(lines)


def test_no_dummies_are_counted(capsys, tmp_path):
    cell = built("cap_c3")
    remove_ring_dummies(cell)
    _, lines = check_copy(capsys, cell, tmp_path, C3.replace("dummy b", "dummy none"))
    assert lines[0].startswith("cap_c3 caps: centroid spread 0.0 nm, no dummies, ring ptap closed on b")


GATE_CAP = "group cap\ndevice mos gate\nmember c g {units}\ndummy {dummy}\npattern {pattern}\nring ptap b 0.36\n"


def gate_caps(folder, units):
    """MOS gate capacitors in a row, gate on g, sources and drains on b, in a ptap ring on b."""
    sketch = helpers.Sketch("gate_cap")
    for column in range(units):
        helpers.mos(sketch, column * helpers.UNIT_PITCH, 0, "g", "b", "b")
    helpers.ring_around(sketch)
    sketch.write(folder)


GATE_CAPS = [
    (4, GATE_CAP.format(units=4, dummy="none", pattern="rows"), None),
    (1, GATE_CAP.format(units=1, dummy="none", pattern="single"), None),
    (2, GATE_CAP.format(units=1, dummy="none", pattern="single"), "cap member: member c on g has 2 units in the GDS, 1 in the intent"),
    (4, GATE_CAP.format(units=4, dummy="b", pattern="rows"),
     "cap dummy: row 1 of 1 (y 300 nm) left end: no device beyond mos at x 500 nm, y 300 nm (gate g, diffusion b/b)"),
]


@pytest.mark.parametrize("units, intent, text", GATE_CAPS, ids=["rows", "single", "single_of_two", "claimed_dummies"])
def test_gate_capacitors_are_members(capsys, tmp_path, units, intent, text):
    gate_caps(tmp_path, units)
    (tmp_path / "gate_cap.intent").write_text(intent)
    code, lines = run(capsys, tmp_path, "gate_cap")
    if text is None:
        assert code == 0, "\n".join(lines)
        assert lines[0].startswith("gate_cap cap: centroid not claimed, no dummies, ring ptap closed on b")
    else:
        assert code == 1
        assert f"FAIL gate_cap {text}" in lines, "\n".join(lines)


GARBLED = [
    ("ring ptap b 0.36", "ring ptap b wide", "ring width 'wide' is not a width in um above zero"),
    ("ring ptap b 0.36", "ring ptap b 0", "ring width '0' is not a width in um above zero"),
    ("ring ptap b 0.36", "ring ptap b -0.36", "ring width '-0.36' is not a width in um above zero"),
    ("dummy b", "dummy b half", "has half-width dummies, which only pattern array takes, not rows"),
    ("pattern rows common-centroid", "pattern single", "of pattern single needs one member of one unit, not 2 member(s) of 4 unit(s)"),
]


@pytest.mark.parametrize("old, new, text", GARBLED, ids=[new for _, new, _ in GARBLED])
def test_garbled_new_lines_fail_the_cell(capsys, tmp_path, old, new, text):
    cell = built("cc_pair_master")
    intent = (ROOT / "cells" / "cc_pair_master.intent").read_text()
    assert old in intent
    code, lines = check_copy(capsys, cell, tmp_path, intent.replace(old, new))
    assert code == 1
    assert lines[1].startswith("FAIL cc_pair_master input: ") and text in lines[1]
    assert worst(lines) == "layout check: worst group cc_pair_master (1 failed, input): FAIL"


# WORST GROUP
@pytest.mark.parametrize("cell", ["twin_pass_lr", "twin_pass_rl"])
def test_worst_passing_group_is_the_larger_spread(cases, capsys, cell):
    code, lines = run(capsys, cases, cell)
    assert code == 0
    assert worst(lines).startswith(f"layout check: worst group {cell} right (0 failed, centroid spread 5.0 nm)")


@pytest.mark.parametrize("cell", ["twin_fail_lr", "twin_fail_rl"])
def test_worst_failing_group_has_more_failures(cases, capsys, cell):
    code, lines = run(capsys, cases, cell)
    assert code == 1
    assert worst(lines) == f"layout check: worst group {cell} right (2 failed, centroid spread 0.0 nm): FAIL"


@pytest.mark.parametrize("order", [["row_good", "centroid_on_grid"], ["centroid_on_grid", "row_good"]])
def test_worst_of_passing_cells(cases, capsys, order):
    code, lines = run(capsys, cases, *order)
    assert code == 0
    assert "worst group centroid_on_grid pair" in worst(lines)


@pytest.mark.parametrize("order", [["dummy_missing", "side_bare"], ["side_bare", "dummy_missing"]])
def test_worst_of_failing_cells(cases, capsys, order):
    code, lines = run(capsys, cases, *order)
    assert code == 1
    assert "worst group side_bare pair (2 failed" in worst(lines)


def test_one_failing_cell_fails_the_run(cases, capsys):
    code, lines = run(capsys, cases, "row_good", "dummy_missing", "mim_good")
    assert code == 1
    assert worst(lines).endswith(": FAIL")


# INPUTS THAT MUST FAIL
MISSING = [
    ("garbled", "input", "garbled.intent:4: member b needs a whole count of units of at least 1, not two"),
    ("nocell", "cell", "unknown cell: neither"),
    ("no_gds", "input", "no_gds.gds is missing"),
    ("no_intent", "input", "no_intent.intent is missing"),
]


@pytest.mark.parametrize("cell, rule, text", MISSING, ids=[cell for cell, _, _ in MISSING])
def test_bad_input_fails(cases, capsys, cell, rule, text):
    code, lines = run(capsys, cases, cell)
    assert code == 1
    assert lines[0] == f"{cell}: not checked: FAIL"
    assert lines[1].startswith(f"FAIL {cell} {rule}: ") and text in lines[1]
    assert worst(lines) == f"layout check: worst group {cell} (1 failed, {rule}): FAIL"


def test_bad_input_is_worse_than_a_failing_group(cases, capsys):
    _, lines = run(capsys, cases, "side_bare", "no_gds")
    assert "worst group no_gds (1 failed" in worst(lines)


def test_gds_without_the_cell_fails(cases, capsys, tmp_path):
    (tmp_path / "other.gds").write_bytes((cases / "row_good.gds").read_bytes())
    (tmp_path / "other.intent").write_text(helpers.PAIR_INTENT)
    code, lines = run(capsys, tmp_path, "other")
    assert code == 1
    assert lines[1].startswith("FAIL other input: layout ") and "has no cell other" in lines[1]


def test_unreadable_gds_fails(capsys, tmp_path):
    (tmp_path / "broken.gds").write_bytes(b"not a stream file")
    (tmp_path / "broken.intent").write_text(helpers.PAIR_INTENT)
    code, lines = run(capsys, tmp_path, "broken")
    assert code == 1
    assert lines[1].startswith("FAIL broken input: layout ") and "can't be read" in lines[1]


def test_crash_fails(cases, capsys, monkeypatch):
    def broken(cell, kind):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(layout_check, "find_devices", broken)
    code, lines = run(capsys, cases, "row_good")
    assert code == 1
    assert lines[1] == "FAIL row_good crash: ZeroDivisionError: planted"


# INTENT SYNTAX
GROUP = helpers.PAIR_INTENT
SINGLE = "group cap\ndevice mos gate\nmember c g 1\ndummy none\npattern single\nring ptap b 0.36\n"
BAD_INTENT = [
    ("", "names no group"),
    ("# only a comment\n", "names no group"),
    ("device mos gate\n" + GROUP, "comes before any group line"),
    (GROUP + "colour blue\n", "'colour blue' is not understood"),
    (GROUP.replace("device mos gate", "device mos source"), "device mos source is none of"),
    (GROUP.replace("device mos gate", "device bjt gate"), "device bjt gate is none of"),
    (GROUP.replace("member a ga 2", "member a ga 2 3"), "expected member NAME NET UNITS"),
    (GROUP.replace("member a ga 2", "member a ga 0"), "not 0"),
    (GROUP.replace("member a ga 2", "member a ga/gb 2"), "needs one net, not ga/gb"),
    (GROUP.replace("member b gb 2", "member a gc 2"), "member a on gc repeats member a on ga"),
    (GROUP.replace("member b gb 2", "member b ga 2"), "member b on ga repeats member a on ga"),
    (GROUP.replace("ring ptap b", "ring deepn b"), "ring deepn is none of"),
    (GROUP.replace("ring ptap b 0.36\n", ""), "has no ring line"),
    (GROUP.replace("dummy b\n", ""), "has no dummy line"),
    (GROUP.replace("pattern rows common-centroid\n", ""), "has no pattern line"),
    (GROUP.replace("device mos gate\n", ""), "comes before the group's device line"),
    ("group pair\ndevice mos gate\ndummy b\npattern rows\nring ptap b 0.36\n", "has no member line"),
    (GROUP.replace("pattern rows common-centroid", "pattern rows centroid"), "is not pattern rows or array"),
    (GROUP.replace("pattern rows common-centroid", "pattern spiral"), "is not pattern rows or array"),
    (GROUP + "dummy b\n", "has a second dummy line"),
    (GROUP + "pattern rows\n", "has a second pattern line"),
    (GROUP.replace("dummy b", "dummy ga"), "dummy net ga on a member"),
    (GROUP + GROUP, "group pair is named twice"),
    (GROUP.replace("group pair", "group"), "expected group NAME"),
    (GROUP.replace("member a ga 2", "member a g,a 2"), "'g,a' is not a net or group name"),
    ("group string\ndevice rppd ends\nmember u0 t0 1\n", "needs two nets joined by /, not t0"),
    ("group caps\ndevice mim plates\nmember c1 c1p/c1n/c1x 1\n", "needs two nets joined by /"),
    (GROUP.replace("ring ptap b 0.36", "ring ptap b"), "expected ring KIND NET WIDTH, got ptap b"),
    (GROUP.replace("ring ptap b 0.36", "ring ptap b wide"), "ring width 'wide' is not a width in um above zero"),
    (GROUP.replace("ring ptap b 0.36", "ring ptap b 0"), "ring width '0' is not a width in um above zero"),
    (GROUP.replace("ring ptap b 0.36", "ring ptap b -0.36"), "ring width '-0.36' is not a width in um above zero"),
    (GROUP.replace("ring ptap b 0.36", "ring ptap b nan"), "ring width 'nan' is not a width in um above zero"),
    (GROUP.replace("ring ptap b 0.36", "ring ptap b 0.36um"), "ring width '0.36um' is not a width in um above zero"),
    (GROUP.replace("dummy b", "dummy b half"), "has half-width dummies, which only pattern array takes, not rows"),
    (GROUP.replace("dummy b", "dummy none half"), "'dummy none half' is not dummy NET, dummy NET half or dummy none"),
    (GROUP.replace("dummy b", "dummy b full"), "'dummy b full' is not dummy NET, dummy NET half or dummy none"),
    (GROUP.replace("dummy b", "dummy"), "'dummy' is not dummy NET, dummy NET half or dummy none"),
    (GROUP.replace("dummy b", "dummy none") + "dummy b\n", "has a second dummy line"),
    (GROUP.replace("dummy b", "dummy none").replace("pattern rows common-centroid", "pattern single"),
     "of pattern single needs one member of one unit, not 2 member(s) of 4 unit(s)"),
    (SINGLE.replace("member c g 1", "member c g 2"), "of pattern single needs one member of one unit, not 1 member(s) of 2 unit(s)"),
    (SINGLE.replace("dummy none", "dummy b"), "of pattern single needs dummy none"),
    (SINGLE.replace("pattern single", "pattern single common-centroid"), "is not pattern rows or array"),
    (GROUP + "scope source ga\n", "scope source needs a mos group and one of gate, diffusion"),
    (GROUP + "scope gate\n", "expected scope TERMINAL NET, got gate"),
    (GROUP + "scope gate ga\nscope gate gb\n", "has a second scope line"),
    (GROUP + "scope gate g,a\n", "'g,a' is not a net or group name"),
    ("group caps\ndevice mim plates\nscope gate c1p\n", "scope gate needs a mos group"),
]


@pytest.mark.parametrize("text, words", BAD_INTENT)
def test_bad_intent_is_refused(tmp_path, text, words):
    path = tmp_path / "cell.intent"
    path.write_text(text)
    with pytest.raises(layout_check.CheckError) as raised:
        layout_check.read_intent(path)
    assert words in str(raised.value)
    assert str(path) in str(raised.value)


def test_binary_intent_is_refused(tmp_path):
    path = tmp_path / "cell.intent"
    path.write_bytes(b"\xff\xfe\x00group")
    with pytest.raises(layout_check.CheckError, match="is not text"):
        layout_check.read_intent(path)


def test_intent_reads_every_keyword(tmp_path):
    path = tmp_path / "cell.intent"
    path.write_text("# caps\n\ngroup caps   # the array\ndevice mim plates\nmember c1 c1p/c1n 4\nmember c2 c2p/c2n 4\n"
                    "dummy b half\npattern array common-centroid\nring ntap vdd 1.2\n" + SINGLE)
    group, single = layout_check.read_intent(path)
    assert (group.name, group.device, group.role, group.dummy, group.dummies) == ("caps", "mim", "plates", "b", "half")
    assert (group.shape, group.centroid, group.ring, group.ring_net, group.ring_width_nm) == ("array", True, "ntap", "vdd", 1200)
    assert [(member.name, member.nets, member.units) for member in group.members] == [
        ("c1", ("c1p", "c1n"), 4), ("c2", ("c2p", "c2n"), 4)]
    assert (single.shape, single.centroid, single.dummy, single.dummies, single.ring_width_nm) == ("single", False, None, "none", 360)


@pytest.mark.parametrize("cell", REAL)
def test_real_intent_files_read(cell):
    assert layout_check.read_intent(ROOT / "cells" / f"{cell}.intent")
