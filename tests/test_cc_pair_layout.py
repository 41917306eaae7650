import subprocess
import sys

import klayout.db as db
import pytest

from puddle import kit, layout, params, readback
from puddle.primitives import cc_pair
from tests import helpers
from tests.conftest import ROOT
from tests.helpers import REMOVE, toml_text

CELLS = sorted((ROOT / "cells").glob("cc_pair_*.toml"))
LEAST_L = kit.rule("nmos_minL")
GRID = kit.rule("grid") * 1000
GOOD = {"generator": "cc_pair", "unit_w_um": 0.6, "unit_l_um": 1.0, "units_per_side": 2}


# HELPERS
def changed(**changes):
    return helpers.changed(GOOD, **changes)


def generate(folder, parameters, capsys):
    return helpers.generate(folder, parameters, capsys, "pair")


def build(folder, parameters, capsys):
    code, error, gds = generate(folder, parameters, capsys)
    assert code == 0, error
    assert gds.is_file()
    return gds


def rows_of(found):
    rows = {}
    for channel in found.channels:
        rows.setdefault(round(channel.y_nm), []).append(channel)
    return [sorted(row, key=lambda channel: channel.x_nm) for _, row in sorted(rows.items(), reverse=True)]


def centroid(channels):
    return (sum(channel.x_nm for channel in channels) / len(channels),
            sum(channel.y_nm for channel in channels) / len(channels))


def on(found, net):
    return [channel for channel in found.channels if channel.net == net]


# CHECKS OF A READ-BACK PAIR
# Each returns a list of faults, so that a planted layout can show which check caught it.
def centroid_faults(found):
    a, b = on(found, "ga"), on(found, "gb")
    if not a or not b:
        return [f"A has {len(a)} channels and B has {len(b)}"]
    (ax, ay), (bx, by) = centroid(a), centroid(b)
    faults = []
    if abs(ax - bx) > GRID:
        faults.append(f"centroids {ax - bx:+.2f} nm apart in x")
    if abs(ay - by) > GRID:
        faults.append(f"centroids {ay - by:+.2f} nm apart in y")
    return faults


def dummy_faults(found, units):
    rows = rows_of(found)
    faults = []
    if len(rows) != len(cc_pair.pattern(units)):
        faults.append(f"{len(rows)} rows read back, {len(cc_pair.pattern(units))} expected")
    for number, row in enumerate(rows):
        for end, channel in (("left", row[0]), ("right", row[-1])):
            if channel.net != "b":
                faults.append(f"row {number} {end} end is a channel on {channel.net}, not a dummy on b")
        dummies = sum(channel.net == "b" for channel in row)
        if dummies != 2:
            faults.append(f"row {number} has {dummies} dummies")
    return faults


def count_faults(found, units):
    faults = []
    for net in ("ga", "gb"):
        if len(on(found, net)) != units:
            faults.append(f"{len(on(found, net))} channels on {net}, {units} expected")
    strays = [channel.net for channel in found.channels if channel.net not in ("ga", "gb", "b")]
    if strays:
        faults.append(f"channels on unexpected nets {strays}")
    return faults


def ring_faults(found):
    ring = found.ring
    faults = []
    if not ring.closed:
        faults.append(f"ring is {ring.polygons} polygons with {ring.holes} holes")
    if not ring.encloses_channels:
        faults.append("a channel lies outside the ring's hole")
    for side, count in ring.contacts.items():
        if count == 0:
            faults.append(f"no contacts on the {side} side")
    return faults


def pair_faults(found, units):
    return centroid_faults(found) + dummy_faults(found, units) + count_faults(found, units) + ring_faults(found)


# BAD PARAMETERS
BAD = [
    pytest.param(changed(unit_w_um=0.29), ["unit_w_um", "least"], id="width-under-least"),
    pytest.param(changed(unit_w_um=0.305), ["unit_w_um", "grid"], id="width-off-grid"),
    pytest.param(changed(unit_l_um=round(LEAST_L - 0.01, 3)), ["unit_l_um", "least"], id="length-under-least"),
    pytest.param(changed(unit_l_um=1.005), ["unit_l_um", "grid"], id="length-off-grid"),
    pytest.param(changed(units_per_side=0), ["units_per_side"], id="units-0"),
    pytest.param(changed(units_per_side=-2), ["units_per_side"], id="units-negative"),
    pytest.param(changed(units_per_side=1), ["centred"], id="units-1"),
    pytest.param(changed(units_per_side=3), ["centred"], id="units-3"),
    pytest.param(changed(units_per_side=5), ["centred"], id="units-5"),
    pytest.param(changed(units_per_side=2.0), ["units_per_side", "whole"], id="units-float"),
    pytest.param(changed(unit_w_um=0), ["unit_w_um", "positive"], id="width-zero"),
    pytest.param(changed(unit_w_um=-0.6), ["unit_w_um", "positive"], id="width-negative"),
    pytest.param(changed(unit_l_um=0.0), ["unit_l_um", "positive"], id="length-zero"),
    pytest.param(changed(unit_l_um=-1.0), ["unit_l_um", "positive"], id="length-negative"),
    pytest.param(changed(unit_w_um=10.01), ["largest"], id="width-over-kit"),
    pytest.param(changed(unit_l_um=10.01), ["largest"], id="length-over-kit"),
    pytest.param(changed(unit_w_um=REMOVE), ["unit_w_um", "missing"], id="width-missing"),
    pytest.param(changed(unit_l_um=REMOVE), ["unit_l_um", "missing"], id="length-missing"),
    pytest.param(changed(units_per_side=REMOVE), ["units_per_side", "missing"], id="units-missing"),
    pytest.param(changed(generator=REMOVE), ["generator"], id="generator-missing"),
    pytest.param(changed(generator="cc_quad"), ["generator", "cc_quad"], id="generator-unknown"),
    pytest.param(changed(unit_w_um="0.6"), ["unit_w_um", "not a number"], id="width-string"),
    pytest.param(changed(unit_l_um=True), ["unit_l_um", "not a number"], id="length-bool"),
    pytest.param(changed(units_per_side="2"), ["units_per_side", "not a number"], id="units-string"),
    pytest.param(changed(units_per_side=True), ["units_per_side", "not a number"], id="units-bool"),
    pytest.param('generator = "cc_pair"\nunit_w_um = = 0.6\n', ["can't be read"], id="garbled-toml"),
    pytest.param('generator = "cc_pair"\n[unit_w_um\n', ["can't be read"], id="garbled-table"),
    pytest.param(changed(unit_w_um=float("inf")), ["unit_w_um"], id="width-infinite"),
    pytest.param(changed(unit_w_um=float("nan")), ["unit_w_um"], id="width-nan"),
]


@pytest.mark.parametrize("parameters, words", BAD)
def test_bad_parameters_fail_and_write_nothing(tmp_path, capsys, parameters, words):
    helpers.assert_refused(tmp_path, parameters, capsys, "pair", words)


def test_missing_parameter_file_fails(tmp_path, capsys):
    gds = tmp_path / "out" / "pair.gds"
    assert layout.main([str(tmp_path / "pair.toml"), str(gds)]) == 1
    error = capsys.readouterr().err
    assert "pair.toml" in error and "missing" in error
    assert not gds.exists()


def test_command_line_exit_status(tmp_path):
    (tmp_path / "bad.toml").write_text(toml_text(changed(units_per_side=3)))
    (tmp_path / "good.toml").write_text(toml_text(GOOD))

    def run(name):
        return subprocess.run([sys.executable, "-m", "puddle.layout", str(tmp_path / f"{name}.toml"),
                               str(tmp_path / f"{name}.gds")], cwd=ROOT, capture_output=True, text=True)

    bad, good, missing = run("bad"), run("good"), run("absent")
    assert bad.returncode == 1 and bad.stderr.startswith("error: ")
    assert missing.returncode == 1 and "missing" in missing.stderr
    assert good.returncode == 0, good.stderr
    assert not (tmp_path / "bad.gds").exists()
    assert not (tmp_path / "absent.gds").exists()
    assert (tmp_path / "good.gds").is_file()


# GOOD PARAMETERS AT THE EDGES
GOOD_EDGES = [
    pytest.param(changed(unit_w_um=0.3), id="width-least"),
    pytest.param(changed(unit_w_um=0.31), id="width-on-grid"),
    pytest.param(changed(unit_l_um=LEAST_L), id="length-least"),
    pytest.param(changed(unit_w_um=0.3, unit_l_um=LEAST_L, units_per_side=6), id="smallest-unit-6"),
    pytest.param(changed(unit_w_um=10.0), id="width-kit-largest"),
    pytest.param(changed(units_per_side=2), id="units-2"),
    pytest.param(changed(units_per_side=4), id="units-4"),
    pytest.param(changed(units_per_side=6), id="units-6"),
]


@pytest.mark.parametrize("parameters", GOOD_EDGES)
def test_good_parameters_build_a_sound_pair(tmp_path, capsys, parameters):
    gds = build(tmp_path, parameters, capsys)
    assert pair_faults(readback.read(gds, "pair"), parameters["units_per_side"]) == []


# COMMITTED CELLS
@pytest.fixture(scope="module", params=CELLS, ids=lambda path: path.stem)
def committed(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param.stem)
    gds = folder / f"{request.param.stem}.gds"
    assert layout.main([str(request.param), str(gds)]) == 0
    _, _, units = cc_pair.check(params.read(request.param))
    return request.param.stem, gds, units, readback.read(gds, request.param.stem)


def test_committed_cells_exist():
    assert CELLS


def test_centroids_agree(committed):
    _, _, _, found = committed
    assert centroid_faults(found) == []


def test_rows_end_in_dummies_on_b(committed):
    _, _, units, found = committed
    assert dummy_faults(found, units) == []


def test_channel_counts(committed):
    _, _, units, found = committed
    assert count_faults(found, units) == []
    assert len(found.channels) == 2 * units + 2 * len(cc_pair.pattern(units))


def test_ring_is_closed_and_encloses_the_pair(committed):
    _, _, _, found = committed
    assert ring_faults(found) == []


# PLANTED FAULTS
def copy_of(gds, cell):
    planted = db.Layout()
    planted.read(str(gds))
    return planted, planted.cell(cell)


def to_dbu(planted, box_nm):
    scale = planted.dbu * 1000
    return db.Box(*(int(round(value / scale)) for value in box_nm))


def erase_gate_poly(planted, top, box, flatten):
    """Delete the top cell's GatPoly shapes that make up the gate over the box."""
    index = planted.layer(*kit.layer("GatPoly.drawing"))
    gate = db.Region(top.begin_shapes_rec(index)).merged().interacting(db.Region(box))
    if flatten:
        planted.flatten(top.cell_index(), -1, True)
    shapes = top.shapes(index)
    doomed = [shape for shape in shapes.each() if not db.Region(shape.polygon).interacting(gate).is_empty()]
    assert doomed
    for shape in doomed:
        shapes.erase(shape)


def test_missing_end_dummy_is_seen(committed, tmp_path):
    name, gds, units, found = committed
    dummy = rows_of(found)[0][0]
    planted, top = copy_of(gds, name)

    # Flatten before deleting, because the unit's own gate sits in the PCell variant that every unit shares
    erase_gate_poly(planted, top, to_dbu(planted, dummy.box_nm), flatten=True)
    path = tmp_path / "missing_dummy.gds"
    planted.write(str(path))

    seen = readback.read(path, name)
    assert len(seen.channels) == len(found.channels) - 1
    assert rows_of(seen)[0][0].net == "ga"
    assert dummy_faults(seen, units)
    assert count_faults(seen, units) == []


def test_floating_end_dummy_is_seen(committed, tmp_path):
    name, gds, units, found = committed
    dummy = rows_of(found)[-1][-1]
    planted, top = copy_of(gds, name)
    erase_gate_poly(planted, top, to_dbu(planted, dummy.box_nm), flatten=False)
    path = tmp_path / "floating_dummy.gds"
    planted.write(str(path))

    seen = readback.read(path, name)
    assert len(seen.channels) == len(found.channels)
    assert rows_of(seen)[-1][-1].net is None
    assert dummy_faults(seen, units)


def shift_unit(gds, name, channel, dx, path):
    planted, top = copy_of(gds, name)
    centre = to_dbu(planted, channel.box_nm).center()
    holders = [instance for instance in top.each_inst() if instance.bbox().contains(centre)]
    assert len(holders) == 1
    holders[0].transform(db.Trans(int(round(dx / (planted.dbu * 1000))), 0))
    planted.write(str(path))
    return readback.read(path, name)


def test_shifted_unit_moves_centroid(committed, tmp_path):
    name, gds, units, found = committed
    seen = shift_unit(gds, name, on(found, "ga")[0], 10, tmp_path / "shifted.gds")
    assert count_faults(seen, units) == []
    assert centroid(on(seen, "ga"))[0] - centroid(on(found, "ga"))[0] == pytest.approx(10 / units, abs=0.5)
    assert centroid(on(seen, "gb")) == centroid(on(found, "gb"))


def test_shifted_unit_fails_centroid_check(tmp_path, capsys):
    gds = build(tmp_path, GOOD, capsys)
    found = readback.read(gds, "pair")

    # Of two units a side, a 10 nm shift moves the centroid by exactly the 5 nm tolerance, so plant 20 nm
    seen = shift_unit(gds, "pair", on(found, "ga")[0], 20, tmp_path / "shifted.gds")
    assert centroid_faults(found) == []
    assert centroid_faults(seen) == ["centroids +10.00 nm apart in x"]


# READBACK ERRORS
@pytest.fixture(scope="module")
def master(tmp_path_factory):
    folder = tmp_path_factory.mktemp("master")
    gds = folder / "pair.gds"
    source = folder / "pair.toml"
    source.write_text(toml_text(GOOD))
    assert layout.main([str(source), str(gds)]) == 0
    return gds


def test_readback_missing_gds(tmp_path):
    with pytest.raises(readback.ReadbackError, match="missing"):
        readback.read(tmp_path / "absent.gds", "pair")


def test_readback_wrong_top_cell(master):
    with pytest.raises(readback.ReadbackError, match="no cell cc_pair_other"):
        readback.read(master, "cc_pair_other")


def test_readback_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(readback.ReadbackError, match="can't be read"):
        readback.read(path, "pair")


@pytest.mark.parametrize("name", ["GatPoly.drawing", "Activ.drawing", "Cont.drawing", "pSD.drawing"])
def test_readback_empty_layer(master, tmp_path, name):
    planted, top = copy_of(master, "pair")
    planted.clear_layer(planted.layer(*kit.layer(name)))
    path = tmp_path / "emptied.gds"
    planted.write(str(path))
    with pytest.raises(readback.ReadbackError, match=name):
        readback.read(path, "pair")


def test_readback_takes_pcell_shapes_from_the_file(master, tmp_path):
    planted, top = copy_of(master, "pair")
    units = {instance.cell for instance in top.each_inst()}
    assert len(units) == 1
    units.pop().shapes(planted.layer(*kit.layer("GatPoly.drawing"))).clear()
    path = tmp_path / "gateless_units.gds"
    planted.write(str(path))
    with pytest.raises(readback.ReadbackError, match="no transistor channel"):
        readback.read(path, "pair")


def test_readback_without_labels(master, tmp_path):
    planted, top = copy_of(master, "pair")
    for name in ("Metal1.pin", "Metal2.pin"):
        planted.clear_layer(planted.layer(*kit.layer(name)))
    path = tmp_path / "unlabelled.gds"
    planted.write(str(path))
    with pytest.raises(readback.ReadbackError, match="label"):
        readback.read(path, "pair")


def test_readback_broken_ring(master, tmp_path):
    planted, top = copy_of(master, "pair")
    active = top.shapes(planted.layer(*kit.layer("Activ.drawing")))
    ring = max(active.each(), key=lambda shape: shape.bbox().area())

    # Stream files carry no holes, so merge the ring to find its inner edge
    polygon = next(db.Region(ring.polygon).merged().each())
    assert polygon.holes() == 1
    outer = polygon.bbox()
    inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    gap = db.Box(outer.left, inner.center().y - 500, inner.left, inner.center().y + 500)
    active.erase(ring)
    active.insert(db.Region(polygon) - db.Region(gap))
    path = tmp_path / "broken_ring.gds"
    planted.write(str(path))

    seen = readback.read(path, "pair")
    assert readback.read(master, "pair").ring.closed
    assert (seen.ring.polygons, seen.ring.holes, seen.ring.closed) == (1, 0, False)
    assert not seen.ring.encloses_channels
    assert ring_faults(seen)
