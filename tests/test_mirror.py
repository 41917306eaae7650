import dataclasses
import re
from collections import Counter

import klayout.db as db
import pytest

from puddle import kit, layout, params, readback
from puddle.primitives import mirror
from tests import helpers
from tests.conftest import ROOT
from tests.helpers import REMOVE, toml_text
from tests.test_cc_pair_layout import copy_of, erase_gate_poly, to_dbu

CELLS = sorted((ROOT / "cells").glob("mirror_*.toml"))
GRID = kit.rule("grid") * 1000
GOOD = {"generator": "mirror", "device": "nmos", "unit_w_um": 1.0, "unit_l_um": 0.5, "units": [1, 2, 2]}


def changed(**changes):
    return helpers.changed(GOOD, **changes)


def generate(folder, parameters, capsys):
    return helpers.generate(folder, parameters, capsys, "mirror")


def build(folder, table, capsys):
    code, error, gds = generate(folder, toml_text(table), capsys)
    assert code == 0, error
    return gds


# CHECKS OF A READ-BACK MIRROR
def centroid(channels):
    return (sum(channel.x_nm for channel in channels) / len(channels),
            sum(channel.y_nm for channel in channels) / len(channels))


def groups(found):
    """Channels by drain net, the dummies left out."""
    found_groups = {}
    for channel in found.channels:
        if channel.net == "g":
            found_groups.setdefault(channel.right_net, []).append(channel)
    return found_groups


def mirror_faults(found, kind, units):
    faults = []
    found_groups = groups(found)
    expected = {mirror.drain(g): count for g, count in enumerate(units)}
    counts = {net: len(channels) for net, channels in found_groups.items()}
    if counts != expected:
        faults.append(f"units by drain {counts}, {expected} expected")
    for channel in found.channels:
        if channel.net == "g" and channel.left_net != "s":
            faults.append(f"a unit at x = {channel.x_nm:.0f} nm has its source on {channel.left_net}")
    if "dr" in found_groups:
        rx, ry = centroid(found_groups["dr"])
        for net, channels in sorted(found_groups.items()):
            x, y = centroid(channels)
            if abs(x - rx) > GRID or abs(y - ry) > GRID:
                faults.append(f"{net} centroid {x - rx:+.2f}, {y - ry:+.2f} nm from the reference's")
    row = sorted(found.channels, key=lambda channel: channel.x_nm)
    for end, channel in (("left", row[0]), ("right", row[-1])):
        if (channel.net, channel.left_net, channel.right_net) != ("b", "b", "b"):
            faults.append(f"{end} end is not a dummy tied to b")
    if sum(channel.net == "b" for channel in row) != 2:
        faults.append("the row does not hold exactly two dummies")
    ring = found.ring
    if ring.kind != {"nmos": "ptap", "pmos": "ntap"}[kind]:
        faults.append(f"a {ring.kind} ring around {kind} units")
    if not ring.closed or not ring.encloses_channels:
        faults.append("the ring is open or leaves a unit outside")
    faults += [f"no contacts on the {side} side" for side, count in ring.contacts.items() if count == 0]
    return faults


# PATTERN
@pytest.mark.parametrize("units", [[1, 2, 2], [1, 4, 4], [2, 9], [2, 2], [1, 2], [4, 2, 2], [3, 2, 2, 2]])
def test_pattern_centres_every_group(units):
    row = mirror.pattern(units)
    assert row == row[::-1]
    assert Counter(row) == dict(enumerate(units))


@pytest.mark.parametrize("units", [[1, 1], [1, 3], [3, 3, 2], [1, 1, 2]])
def test_two_odd_counts_cannot_be_centred(units):
    with pytest.raises(mirror.MirrorError, match="centred"):
        mirror.pattern(units)


def test_pattern_spreads_the_outputs():
    assert mirror.pattern([1, 2, 2]) == [1, 2, 0, 2, 1]
    assert mirror.pattern([1, 4, 4]) == [1, 2, 1, 2, 0, 2, 1, 2, 1]


# BAD PARAMETERS
BAD = [
    pytest.param(changed(device=REMOVE), ["device"], id="device-missing"),
    pytest.param(changed(device="cmos"), ["device", "cmos"], id="device-unknown"),
    pytest.param(changed(unit_w_um=0.29), ["unit_w_um", "least"], id="width-under-least"),
    pytest.param(changed(unit_w_um=1.005), ["unit_w_um", "grid"], id="width-off-grid"),
    pytest.param(changed(unit_l_um=0.12), ["unit_l_um", "least"], id="length-under-least"),
    pytest.param(changed(device="pmos", unit_l_um=0.12), ["unit_l_um", "least"], id="pmos-length-under-least"),
    pytest.param(changed(unit_l_um=0.505), ["unit_l_um", "grid"], id="length-off-grid"),
    pytest.param(changed(unit_w_um=10.01), ["largest"], id="width-over-kit"),
    pytest.param(changed(unit_l_um=10.01), ["largest"], id="length-over-kit"),
    pytest.param(changed(unit_w_um=float("nan")), ["unit_w_um"], id="width-nan"),
    pytest.param(changed(unit_l_um=float("inf")), ["unit_l_um"], id="length-infinite"),
    pytest.param(changed(unit_w_um=REMOVE), ["unit_w_um", "missing"], id="width-missing"),
    pytest.param(changed(units=REMOVE), ["units"], id="units-missing"),
    pytest.param(changed(units=3), ["units"], id="units-not-a-list"),
    pytest.param(changed(units=[2]), ["units", "at least one output"], id="reference-only"),
    pytest.param(changed(units=[1, 0, 2]), ["units[1]"], id="output-zero"),
    pytest.param(changed(units=[0, 2, 2]), ["units[0]"], id="reference-zero"),
    pytest.param(changed(units=[1, -2, 2]), ["units[1]"], id="output-negative"),
    pytest.param(changed(units=[1, 2.0, 2]), ["units[1]"], id="output-float"),
    pytest.param(changed(units=[1, "2", 2]), ["units[1]"], id="output-string"),
    pytest.param(changed(units=[1, True, 2]), ["units[1]"], id="output-bool"),
    pytest.param(changed(units=[1, 1]), ["centred"], id="ratio-1-1"),
    pytest.param(changed(units=[1, 3, 2]), ["centred"], id="two-odd-counts"),
    pytest.param('generator = "mirror"\nunits = [1, 2\n', ["can't be read"], id="garbled-toml"),
]


@pytest.mark.parametrize("parameters, words", BAD)
def test_bad_parameters_fail_and_write_nothing(tmp_path, capsys, parameters, words):
    helpers.assert_refused(tmp_path, parameters, capsys, "mirror", words)


# GOOD PARAMETERS AT THE EDGES
GOOD_EDGES = [
    pytest.param(changed(), id="nmos-1-2-2"),
    pytest.param(changed(device="pmos"), id="pmos-1-2-2"),
    pytest.param(changed(unit_w_um=0.3, unit_l_um=0.13), id="smallest-unit"),
    pytest.param(changed(unit_w_um=0.31), id="width-on-grid"),
    pytest.param(changed(unit_w_um=10.0), id="width-kit-largest"),
    pytest.param(changed(units=[2, 9]), id="ratio-2-9"),
    pytest.param(changed(units=[2, 2]), id="ratio-2-2"),
    pytest.param(changed(device="pmos", units=[1, 4, 4]), id="pmos-1-4-4"),
]


@pytest.mark.parametrize("parameters", GOOD_EDGES)
def test_good_parameters_build_a_sound_mirror(tmp_path, capsys, parameters):
    gds = build(tmp_path, parameters, capsys)
    assert mirror_faults(readback.read(gds, "mirror"), parameters["device"], parameters["units"]) == []


# COMMITTED CELLS
@pytest.fixture(scope="module", params=CELLS, ids=lambda path: path.stem)
def committed(request, tmp_path_factory):
    gds = tmp_path_factory.mktemp(request.param.stem) / f"{request.param.stem}.gds"
    assert layout.main([str(request.param), str(gds)]) == 0
    kind, _, _, units = mirror.check(params.read(request.param))
    return request.param.stem, gds, kind, units, readback.read(gds, request.param.stem)


def test_committed_cells_exist():
    assert [path.stem for path in CELLS] == ["mirror_load", "mirror_tail", "mirror_tails"]


def test_committed_cell_is_sound(committed):
    _, _, kind, units, found = committed
    assert mirror_faults(found, kind, units) == []


# PLANTED FAULTS
def test_shifted_output_fails_centroid_check(committed, tmp_path):
    name, gds, kind, units, found = committed
    channel = groups(found)["d1"][0]
    planted, top = copy_of(gds, name)
    centre = to_dbu(planted, channel.box_nm).center()
    holders = [instance for instance in top.each_inst() if instance.bbox().contains(centre)]
    assert len(holders) == 1

    # One grid over the output's count moves its centroid by one grid, so plant twice that
    holders[0].transform(db.Trans(int(round(2 * GRID * units[1] / (planted.dbu * 1000))), 0))
    path = tmp_path / "shifted.gds"
    planted.write(str(path))
    faults = mirror_faults(readback.read(path, name), kind, units)
    assert len(faults) == 1 and faults[0].startswith("d1 centroid +10.00")


def test_missing_dummy_fails(committed, tmp_path):
    name, gds, kind, units, found = committed
    dummy = min(found.channels, key=lambda channel: channel.x_nm)
    planted, top = copy_of(gds, name)
    erase_gate_poly(planted, top, to_dbu(planted, dummy.box_nm), flatten=True)
    path = tmp_path / "missing_dummy.gds"
    planted.write(str(path))
    faults = mirror_faults(readback.read(path, name), kind, units)
    assert "left end is not a dummy tied to b" in faults


def test_output_on_the_wrong_rail_fails(committed):
    name, gds, kind, units, found = committed
    moved = groups(found)["d1"][0]
    channels = [dataclasses.replace(channel, right_net="d2") if channel is moved else channel for channel in found.channels]
    faults = mirror_faults(readback.Readback(name, channels, found.ring), kind, units)
    assert any(fault.startswith("units by drain") for fault in faults)


# NETLISTS
@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_netlist_holds_the_expected_devices(cell):
    kind, width, length, units = mirror.check(params.read(cell))
    path = ROOT / "build" / "netlist" / f"{cell.stem}.spice"
    assert path.is_file(), f"{path} is not built; run make all"
    size = (f"{width / 1000:g}u", f"{length / 1000:g}u", "1")
    expected = Counter({(mirror.drain(g), "g", "s", "b", f"sg13_lv_{kind}", *size): count for g, count in enumerate(units)})
    expected[("b", "b", "b", "b", f"sg13_lv_{kind}", *size)] = 2
    assert Counter(helpers.instances(path, 4)) == expected


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_netlist_ports(cell):
    text = (ROOT / "build" / "netlist" / f"{cell.stem}.spice").read_text()
    header = re.search(r"(?im)^\.subckt\s+(\S+)\s*\n\+\s*(.*)$", text)
    assert header and header[1] == cell.stem
    assert header[2].split() == ["dr", "d1", "d2", "g", "s", "b"]
