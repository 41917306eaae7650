import json
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from puddle import kit, layout, params
from puddle.primitives import rstring, rstring_layout
from puddle.draw import Canvas, rule_nm
from tests import helpers
from tests.conftest import ROOT
from tests.helpers import REMOVE, toml_text

CELL = ROOT / "cells" / "rstring16.toml"
GOOD = {"generator": "rstring", "unit_w_um": 1.0, "unit_l_um": 4.0, "units": 4}
LEAST_W = kit.rule("rppd_minW")
LEAST_L = kit.rule("rppd_minL")
GRID_UM = kit.rule("grid")


# HELPERS
def changed(**changes):
    return helpers.changed(GOOD, **changes)


def generate(folder, parameters, capsys):
    return helpers.generate(folder, parameters, capsys, "string")


def read_back(gds, cell):
    """The read-back runs in a process of its own, which has not loaded the kit's PCells."""
    done = subprocess.run([sys.executable, "-m", "puddle.string_readback", str(gds), cell], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def longest_length_um(width_nm, units):
    """The longest unit on the grid whose guard ring still reaches the middle of the string (LU.b)."""
    probe = rstring_layout.Segment(Canvas("probe"), width_nm, 4000)
    grid = round(GRID_UM * 1000)
    around = rstring_layout.inner_box(probe, units).height() - probe.body.height()
    return (2 * rule_nm("LU_b") + 1 - around) // grid * grid / 1000


# CHECKS OF A READ-BACK STRING
# Each returns a list of faults, so that a planted layout can show which check caught it.
def body_faults(found, width_nm, length_nm, units):
    bodies = found["bodies"]
    faults = []
    if len(bodies) != units + 2:
        faults.append(f"{len(bodies)} rppd bodies, {units + 2} expected")
    for number, body in enumerate(bodies):
        x0, y0, x1, y1 = body["box"]
        if not body["rectangle"] or (x1 - x0, y1 - y0) != (width_nm, length_nm):
            faults.append(f"body {number} is {x1 - x0:g} by {y1 - y0:g} nm{'' if body['rectangle'] else ', bent'}")
        if not body["extblock"]:
            faults.append(f"body {number} has no EXTBlock of the top cell over it")
    if len({body["box"][1] for body in bodies}) > 1:
        faults.append("the bodies are not in one row")
    pitches = {round(after["box"][0] - before["box"][0], 3) for before, after in zip(bodies, bodies[1:])}
    if pitches != {width_nm + rstring_layout.segment_gap()}:
        faults.append(f"pitches {sorted(pitches)} nm, not {width_nm + rstring_layout.segment_gap()} nm alone")
    return faults


def dummy_faults(found):
    bodies = found["bodies"]
    return [f"the {end} end of the row is on {body['ends']}, not a dummy on b"
            for end, body in (("left", bodies[0]), ("right", bodies[-1])) if body["ends"] != ["b", "b"]]


def order_faults(found, units):
    inner = [body["ends"] for body in found["bodies"][1:-1]]
    expected = [sorted([f"t{k}", f"t{k + 1}"]) for k in range(units)]
    if len(inner) != units or [sorted(map(str, ends)) for ends in inner] != expected:
        return [f"units read back on {inner}, not tap k to tap k + 1 in order"]
    return []


def label_faults(found, taps):
    seen = Counter((label["text"], label["layer"]) for label in found["labels"])
    expected = Counter({(f"t{k}", "Metal1.pin"): 1 for k in taps} | {("b", "Metal1.pin"): 1})
    return [] if seen == expected else [f"labels {dict(seen)}, expected {dict(expected)}"]


def ring_faults(found):
    ring = found["ring"]
    faults = []
    if not ring["closed"]:
        faults.append(f"ring is {ring['polygons']} polygons with {ring['holes']} holes")
    if not ring["encloses_channels"]:
        faults.append("a body lies outside the ring's hole")
    faults += [f"no contacts on the {side} side" for side, count in ring["contacts"].items() if count == 0]
    return faults


def string_faults(found, table):
    width, length, units, taps = rstring.check(table)
    faults = body_faults(found, width, length, units) + dummy_faults(found) + ring_faults(found) + label_faults(found, taps)
    if taps == list(range(units + 1)):
        faults += order_faults(found, units)
    return faults


# BAD PARAMETERS
BAD = [
    pytest.param(changed(unit_w_um=round(LEAST_W - GRID_UM, 3)), ["unit_w_um", "least"], id="width-under-least"),
    pytest.param(changed(unit_w_um=1.002), ["unit_w_um", "grid"], id="width-off-grid"),
    pytest.param(changed(unit_l_um=round(LEAST_L - GRID_UM, 3)), ["unit_l_um", "least"], id="length-under-least"),
    pytest.param(changed(unit_l_um=4.001), ["unit_l_um", "grid"], id="length-off-grid"),
    pytest.param(changed(unit_w_um=0), ["unit_w_um", "positive"], id="width-zero"),
    pytest.param(changed(unit_l_um=-4.0), ["unit_l_um", "positive"], id="length-negative"),
    pytest.param(changed(units=0), ["units", "at least 1"], id="units-0"),
    pytest.param(changed(units=-4), ["units", "at least 1"], id="units-negative"),
    pytest.param(changed(units=4.0), ["units", "whole"], id="units-float"),
    pytest.param(changed(units="4"), ["units", "not a number"], id="units-string"),
    pytest.param(changed(units=True), ["units", "not a number"], id="units-bool"),
    pytest.param(changed(unit_w_um="1.0"), ["unit_w_um", "not a number"], id="width-string"),
    pytest.param(changed(unit_l_um=True), ["unit_l_um", "not a number"], id="length-bool"),
    pytest.param(changed(unit_w_um=float("inf")), ["unit_w_um", "finite"], id="width-infinite"),
    pytest.param(changed(unit_l_um=float("nan")), ["unit_l_um", "finite"], id="length-nan"),
    pytest.param(changed(unit_w_um=REMOVE), ["unit_w_um", "missing"], id="width-missing"),
    pytest.param(changed(unit_l_um=REMOVE), ["unit_l_um", "missing"], id="length-missing"),
    pytest.param(changed(units=REMOVE), ["units", "missing"], id="units-missing"),
    pytest.param(changed(generator=REMOVE), ["generator"], id="generator-missing"),
    pytest.param(changed(generator="rladder"), ["generator", "rladder"], id="generator-unknown"),
    pytest.param(changed(taps=[-1]), ["tap -1", "outside"], id="tap-below-0"),
    pytest.param(changed(taps=[0, 5]), ["tap 5", "outside"], id="tap-past-top"),
    pytest.param(changed(taps=[2.0]), ["whole tap index"], id="tap-float"),
    pytest.param(changed(taps=[True]), ["whole tap index"], id="tap-bool"),
    pytest.param(changed(taps=["t2"]), ["whole tap index"], id="tap-name"),
    pytest.param(changed(taps=2), ["not a list"], id="taps-not-a-list"),
    pytest.param(changed(taps=[2, 2]), ["twice"], id="tap-twice"),
    pytest.param(changed(b=1), ["bends", "straight"], id="bent-b"),
    pytest.param(changed(unit_bends=2), ["bends", "straight"], id="bent-unit-bends"),
    pytest.param(changed(unit_width_um=1.0), ["unit_width_um", "not a parameter"], id="unknown-key"),
    pytest.param('generator = "rstring"\nunit_w_um = = 1.0\n', ["can't be read"], id="garbled-toml"),
]


@pytest.mark.parametrize("parameters, words", BAD)
def test_bad_parameters_fail_and_write_nothing(tmp_path, capsys, parameters, words):
    helpers.assert_refused(tmp_path, parameters, capsys, "string", words)


@pytest.mark.parametrize("parameters", [entry.values[0] for entry in BAD if isinstance(entry.values[0], dict)
                                        and entry.values[0].get("generator") == "rstring"])
def test_bad_parameters_raise_a_parameter_error(parameters):
    with pytest.raises(params.ParameterError):
        rstring.check(parameters)


def test_string_error_is_a_parameter_error():
    assert issubclass(rstring.StringError, params.ParameterError)


@pytest.mark.parametrize("parameters", [
    pytest.param(changed(unit_w_um=round(LEAST_W - GRID_UM, 3)), id="width-under-least"),
    pytest.param(changed(unit_l_um=4.001), id="length-off-grid"),
    pytest.param(changed(units=0), id="units-0"),
    pytest.param(changed(taps=[5]), id="tap-past-top"),
    pytest.param(changed(b=1), id="bent"),
    pytest.param(changed(units="4"), id="units-string"),
    pytest.param(changed(unit_l_um=REMOVE), id="length-missing"),
])
def test_bad_parameters_write_no_netlist(tmp_path, parameters):
    command = helpers.NETLIST_COMMANDS[helpers.netlister()]
    assert Path(command[0]).is_file(), f"{command[0]} is missing; run make venv"
    source = tmp_path / "string.toml"
    source.write_text(toml_text(parameters))
    spice = tmp_path / "out" / "string.spice"
    done = subprocess.run([*command, str(source), str(spice)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and "Traceback" not in done.stderr
    assert not spice.exists()


def test_too_long_for_the_ring_fails_and_writes_nothing(tmp_path, capsys):
    longest = longest_length_um(1000, 24)
    code, error, gds = generate(tmp_path, changed(units=24, unit_l_um=round(longest + GRID_UM, 3)), capsys)
    assert code == 1
    assert "LU.b" in error and "Traceback" not in error
    assert not gds.exists()


# GOOD PARAMETERS AT THE EDGES
GOOD_EDGES = [
    pytest.param(changed(unit_w_um=LEAST_W), id="width-least"),
    pytest.param(changed(unit_w_um=1.005), id="width-on-grid"),
    pytest.param(changed(unit_l_um=LEAST_L), id="length-least"),
    pytest.param(changed(unit_l_um=4.005), id="length-on-grid"),
    pytest.param(changed(unit_w_um=LEAST_W, unit_l_um=LEAST_L), id="smallest-unit"),
    pytest.param(changed(units=1), id="units-1"),
    pytest.param(changed(units=3), id="units-3-odd"),
    pytest.param(changed(taps=[0, 4]), id="taps-both-ends"),
    pytest.param(changed(taps=[2]), id="taps-middle-only"),
    pytest.param(changed(taps=[0, 1, 2, 3, 4]), id="taps-every-one"),
]


@pytest.mark.parametrize("parameters", GOOD_EDGES)
def test_good_parameters_build_a_sound_string(tmp_path, capsys, parameters):
    code, error, gds = generate(tmp_path, parameters, capsys)
    assert code == 0, error
    assert string_faults(read_back(gds, "string"), parameters) == []


def test_longest_unit_inside_the_ring_builds(tmp_path, capsys):
    parameters = changed(units=24, unit_l_um=longest_length_um(1000, 24))
    code, error, gds = generate(tmp_path, parameters, capsys)
    assert code == 0, error
    assert string_faults(read_back(gds, "string"), parameters) == []


def test_ports_follow_the_taps():
    assert rstring.ports(GOOD) == ("t0", "t1", "t2", "t3", "t4", "b")
    assert rstring.ports(changed(taps=[2])) == ("t0", "t2", "t4", "b")
    assert rstring.ports(changed(taps=[3, 1])) == ("t0", "t1", "t3", "t4", "b")


def test_devices_of_a_string():
    found = rstring.netlist_devices(GOOD)
    assert [device.name for device in found] == ["dummyl", "r0", "r1", "r2", "r3", "dummyr"]
    assert [(device.plus, device.minus) for device in found] == [("b", "b"), ("t1", "t0"), ("t2", "t1"), ("t3", "t2"), ("t4", "t3"), ("b", "b")]
    assert {(device.bulk, device.model, device.width_nm, device.length_nm) for device in found} == {("b", "rppd", 1000, 4000)}


# COMMITTED CELL
@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    gds = tmp_path_factory.mktemp("rstring16") / "rstring16.gds"
    assert layout.main([str(CELL), str(gds)]) == 0
    return params.read(CELL), gds, read_back(gds, "rstring16")


def test_committed_cell_is_sixteen_units_of_one_by_four(committed):
    table, _, _ = committed
    assert rstring.check(table) == (1000, 4000, 16, list(range(17)))


def test_committed_cell_reads_back_sound(committed):
    table, _, found = committed
    assert string_faults(found, table) == []


def test_taps_alternate_top_and_bottom(committed):
    _, _, found = committed
    bottom, top = found["bodies"][0]["box"][1], found["bodies"][0]["box"][3]
    for label in found["labels"]:
        if label["text"] != "b":
            k = int(label["text"][1:])
            assert (label["y"] > top) == (k % 2 == 1) and (label["y"] < bottom) == (k % 2 == 0)


# PLANTED FAULTS
def planted(gds, cell, edit, path):
    copy = db.Layout()
    copy.read(str(gds))
    edit(copy, copy.cell(cell))
    copy.write(str(path))
    return read_back(path, cell)


def instances_by_x(top):
    return sorted(top.each_inst(), key=lambda instance: instance.bbox().left)


def test_missing_dummy_is_seen(committed, tmp_path):
    table, gds, _ = committed
    seen = planted(gds, "rstring16", lambda copy, top: instances_by_x(top)[-1].delete(), tmp_path / "no_dummy.gds")
    assert body_faults(seen, 1000, 4000, 16)
    assert dummy_faults(seen)


def test_shifted_unit_is_seen(committed, tmp_path):
    table, gds, _ = committed
    seen = planted(gds, "rstring16", lambda copy, top: instances_by_x(top)[5].transform(db.Trans(10, 0)), tmp_path / "shifted.gds")
    assert any("pitches" in fault for fault in body_faults(seen, 1000, 4000, 16))


def test_missing_tap_label_is_seen(committed, tmp_path):
    table, gds, _ = committed

    def drop_t3(copy, top):
        shapes = top.shapes(copy.layer(*kit.layer("Metal1.pin")))
        shapes.erase(next(shape for shape in shapes.each() if shape.is_text() and shape.text_string == "t3"))

    seen = planted(gds, "rstring16", drop_t3, tmp_path / "no_t3.gds")
    assert label_faults(seen, range(17))
    assert order_faults(seen, 16)


def test_missing_extblock_is_seen(committed, tmp_path):
    table, gds, _ = committed
    seen = planted(gds, "rstring16", lambda copy, top: top.shapes(copy.layer(*kit.layer("EXTBlock.drawing"))).clear(),
                   tmp_path / "no_extblock.gds")
    assert sum("EXTBlock" in fault for fault in body_faults(seen, 1000, 4000, 16)) == 18


def test_broken_ring_is_seen(committed, tmp_path):
    table, gds, found = committed

    def cut_left_side(copy, top):
        active = top.shapes(copy.layer(*kit.layer("Activ.drawing")))
        ring = db.Region(active).merged()
        inner = db.Polygon(list(next(ring.each()).each_point_hole(0))).bbox()
        gap = db.Box(ring.bbox().left, inner.center().y - 200, inner.left, inner.center().y + 200)
        active.clear()
        active.insert(ring - db.Region(gap))

    seen = planted(gds, "rstring16", cut_left_side, tmp_path / "broken_ring.gds")
    assert found["ring"]["closed"]
    assert ring_faults(seen)


# READ-BACK ERRORS
def test_readback_of_a_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "puddle.string_readback", str(tmp_path / "absent.gds"), "string"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "missing" in done.stderr and not done.stdout


def test_readback_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    done = subprocess.run([sys.executable, "-m", "puddle.string_readback", str(path), "string"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "can't be read" in done.stderr and not done.stdout


def test_readback_of_a_wrong_cell_fails(committed):
    _, gds, _ = committed
    done = subprocess.run([sys.executable, "-m", "puddle.string_readback", str(gds), "rstring8"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no cell rstring8" in done.stderr


# NETLIST
def devices(path):
    return helpers.instances(path, 3)


@pytest.fixture(scope="module")
def written():
    path = ROOT / "build" / "netlist" / "rstring16.spice"
    assert path.is_file(), f"{path} is not built; run make all"
    return path


def test_netlist_holds_the_expected_devices(written):
    expected = Counter({("b", "b", "b", "rppd", "1u", "4u", "1"): 2})
    expected.update((f"t{k + 1}", f"t{k}", "b", "rppd", "1u", "4u", "1") for k in range(16))
    assert Counter(devices(written)) == expected


def test_netlist_ports(written):
    header = re.search(r"(?im)^\.subckt\s+(\S+)\s*\n\+\s*(.*)$", written.read_text())
    assert header and header[1] == "rstring16"
    assert header[2].split() == [f"t{k}" for k in range(17)] + ["b"]


def test_string_generator_is_registered():
    assert layout.generator({"generator": "rstring"}) is rstring_layout
