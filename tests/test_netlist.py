import re
from collections import Counter

import pytest

from puddle import params
from tests import helpers
from tests.conftest import ROOT

CELLS = sorted((ROOT / "cells").glob("cc_pair_*.toml"))


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_netlist_holds_the_expected_devices(cell):
    table = params.read(cell)
    units = table["units_per_side"]
    rows = 1 if units == 2 else 2
    width, length = f"{table['unit_w_um']}u", f"{table['unit_l_um']:g}u"
    path = ROOT / "build" / "netlist" / f"{cell.stem}.spice"
    assert path.is_file(), f"{path} is not built; run make all"

    expected = Counter({
        ("da", "ga", "s", "b", "sg13_lv_nmos", width, length, "1"): units,
        ("db", "gb", "s", "b", "sg13_lv_nmos", width, length, "1"): units,
        ("b", "b", "b", "b", "sg13_lv_nmos", width, length, "1"): 2 * rows,
    })
    assert Counter(helpers.instances(path, 4)) == expected


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_netlist_ports(cell):
    text = (ROOT / "build" / "netlist" / f"{cell.stem}.spice").read_text()
    header = re.search(r"(?im)^\.subckt\s+(\S+)\s*\n\+\s*(.*)$", text)
    assert header and header[1] == cell.stem
    assert header[2].split() == ["da", "db", "ga", "gb", "s", "b"]
