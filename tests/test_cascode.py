from collections import Counter

import pytest

from puddle import kit, readback
from puddle.primitives import cascode
from tests import helpers
from tests.helpers import REMOVE, toml_text

GRID = kit.rule("grid") * 1000
GOOD = {"generator": "cascode", "device": "nmos", "unit_w_um": 1.0, "unit_l_um": 0.5, "units_per_side": 2, "reference": 1}


def changed(**changes):
    return helpers.changed(GOOD, **changes)


# PATTERN
@pytest.mark.parametrize("units, reference", [(2, 0), (2, 1), (4, 2), (4, 0), (2, 3), (14, 2)])
def test_pattern_centres_every_group(units, reference):
    row = cascode.pattern(units, reference)
    assert row == row[::-1]
    assert Counter(row) == {group: count for group, count in zip("rab", (reference, units, units)) if count}


@pytest.mark.parametrize("units, reference", [(3, 1), (3, 3), (1, 1)])
def test_two_odd_counts_cannot_be_centred(units, reference):
    with pytest.raises(cascode.CascodeError, match="centred"):
        cascode.pattern(units, reference)


# BAD PARAMETERS
BAD = [
    pytest.param(changed(units_per_side=3), ["centred"], id="sides-3-reference-1"),
    pytest.param(changed(units_per_side=1, reference=3), ["centred"], id="sides-1-reference-3"),
    pytest.param(changed(unit_w_um=1.005), ["unit_w_um", "grid"], id="width-off-grid"),
    pytest.param(changed(unit_l_um=0.505), ["unit_l_um", "grid"], id="length-off-grid"),
    pytest.param(changed(device=REMOVE), ["device"], id="device-missing"),
    pytest.param(changed(device="cmos"), ["device", "cmos"], id="device-unknown"),
    pytest.param(changed(units_per_side=REMOVE), ["units_per_side", "missing"], id="units-missing"),
    pytest.param(changed(unit_l_um=REMOVE), ["unit_l_um", "missing"], id="length-missing"),
    pytest.param(changed(reference=0), ["reference", "at least 1"], id="reference-zero"),
    pytest.param(changed(unit_w_um=10.01), ["largest"], id="width-over-kit"),
]


@pytest.mark.parametrize("parameters, words", BAD)
def test_bad_parameters_fail_and_write_nothing(tmp_path, capsys, parameters, words):
    helpers.assert_refused(tmp_path, toml_text(parameters), capsys, "cascode", words)


# A BUILT CASCODE READ BACK
@pytest.mark.parametrize("parameters", [
    pytest.param(changed(), id="nmos-2-reference-1"),
    pytest.param(changed(device="pmos", reference=REMOVE), id="pmos-2"),
    pytest.param(changed(units_per_side=4, reference=2), id="nmos-4-reference-2"),
])
def test_devices_read_back(tmp_path, capsys, parameters):
    code, error, gds = helpers.generate(tmp_path, toml_text(parameters), capsys, "cascode")
    assert code == 0, error
    found = readback.read(gds, "cascode")

    expected = Counter((device.gate, device.source, device.drain) for device in cascode.netlist_devices(parameters))
    assert Counter((channel.net, channel.left_net, channel.right_net) for channel in found.channels) == expected

    row = sorted(found.channels, key=lambda channel: channel.x_nm)
    assert [(end.net, end.left_net, end.right_net) for end in (row[0], row[-1])] == [("b", "b", "b")] * 2
    middles = {}
    for channel in row[1:-1]:
        middles.setdefault(channel.right_net, []).append(channel.x_nm)
    centres = [sum(places) / len(places) for places in middles.values()]
    assert max(centres) - min(centres) <= GRID

    assert found.ring.kind == {"nmos": "ptap", "pmos": "ntap"}[parameters["device"]]
    assert found.ring.closed and found.ring.encloses_channels
