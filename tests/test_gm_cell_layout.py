from collections import Counter

import klayout.db as db
import pytest

from puddle import kit, layout, layout_check, params
from puddle.blocks import gm_cell
from tests import helpers
from tests.conftest import ROOT
from tests.helpers import REMOVE, toml_text

CELLS = sorted((ROOT / "cells").glob("gm_cell*.toml"))
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


@pytest.fixture(scope="module", params=CELLS, ids=lambda path: path.stem)
def built(request, tmp_path_factory):
    gds = tmp_path_factory.mktemp(request.param.stem) / f"{request.param.stem}.gds"
    assert layout.main([str(request.param), str(gds)]) == 0
    return request.param.stem, params.read(request.param), gds


# DEVICES
def drawn_devices(gds, name):
    """Kind, width, length, gate and both diffusion nets of every channel, read from the flattened GDS."""
    cell = layout_check.open_cell(gds, name)
    well = cell.region("NWell.drawing")
    found = Counter()
    for device in layout_check.find_devices(cell, "mos"):
        kind = "nmos" if db.Region(device.box).inside(well).is_empty() else "pmos"
        length, width = (round(side) for side in device.size)
        found[(kind, width, length, device.nets["gate"][0], tuple(sorted(device.nets["diffusion"], key=str)))] += 1
    return found


def netlist_devices(table):
    return Counter((device.kind, device.width_nm, device.length_nm, device.gate, tuple(sorted((device.drain, device.source))))
                   for device in gm_cell.netlist_devices(table))


def test_cells_exist():
    assert [path.stem for path in CELLS] == ["gm_cell", "gm_cell_x3"]


def test_devices_match_the_netlist_in_count_size_and_kind(built):
    name, table, gds = built
    drawn, expected = drawn_devices(gds, name), netlist_devices(table)
    assert sum(drawn.values()) == sum(expected.values())
    assert Counter(key[:3] for key in drawn.elements()) == Counter(key[:3] for key in expected.elements())


def test_devices_sit_on_the_netlist_nets(built):
    name, table, gds = built
    assert drawn_devices(gds, name) == netlist_devices(table)


# LABELS
def test_every_net_is_labelled_once(built):
    name, table, gds = built
    found = layout_check.open_cell(gds, name)
    texts = Counter()
    for metal in METALS:
        index = found.layout.find_layer(*kit.layer(f"{metal}.pin"))
        if index is not None:
            texts.update(shape.text.string for shape in found.top.shapes(index).each() if shape.is_text())
    nets = {net for block in gm_cell.blocks(table) for net in block.nets.values()}
    assert set(gm_cell.ports(table)) <= nets
    assert texts == Counter(nets)


# REFUSALS
GOOD = params.read(ROOT / "cells" / "gm_cell.toml")
del GOOD["name"]

BAD = [
    pytest.param(helpers.changed(GOOD, sink=REMOVE), ["[sink] is missing"], id="group-missing"),
    pytest.param(helpers.changed(GOOD, tails=[4, 4]), ["tails", "one count for each of the 1 pairs"], id="tails-uneven"),
    pytest.param(helpers.changed(GOOD, cmfb_x={"unit": [0.34, 0.5], "reference": 3, "units": 3}), ["cmfb_x", "centred"],
                 id="block-refused"),
    pytest.param(helpers.changed(GOOD, fold={"unit": [0.345, 0.5], "reference": 5, "units": 8}), ["fold", "grid"],
                 id="unit-off-grid"),
]


@pytest.mark.parametrize("parameters, words", BAD)
def test_bad_table_fails_and_writes_nothing(tmp_path, capsys, parameters, words):
    helpers.assert_refused(tmp_path, toml_text(parameters), capsys, "gm_cell", words)
