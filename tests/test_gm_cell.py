import tomllib
from collections import Counter

import pytest

from puddle import params
from puddle.blocks import gm_cell
from puddle.primitives import cascode
from puddle.primitives.cc_pair import FINGER_GRID_NM
from tests.conftest import ROOT

MASTER = ROOT / "cells" / "gm_cell.toml"
SHARED = ROOT / "cells" / "gm_cell_x3.toml"
SIZES = ROOT / "sizing" / "sizes.toml"
# icmfb over the other references, as the benches drive them
CMFB_REFERENCE = 0.4


def sizes():
    return tomllib.loads(SIZES.read_text())


def table(path=MASTER, **changes):
    found = params.read(path)
    found.update(changes)
    return found


def active(found):
    return [device for device in found if "dummy" not in device.name]


def side_width_nm(found, drain, gate=None):
    return sum(device.width_nm for device in active(found)
               if device.drain == drain and (gate is None or device.gate == gate))


# NETLIST
def test_master_cell_ports_and_nets():
    found = gm_cell.netlist_devices(table())
    assert gm_cell.ports(table()) == ("inp", "inn", "outp", "outn", "sense_p", "sense_n", "vcm", "itail", "ifold",
                                      "isink", "icmfb", "vcp", "vcn", "vdd", "vss")
    nets = {net for device in found for net in device[1:5]}
    assert {"tail", "fold_p", "fold_n", "fold_ref", "sink_p", "sink_n", "cmfb_y", "cmfb_x"} <= nets
    assert len({device.name for device in found}) == len(found)


def test_shared_cell_has_a_pair_and_tail_for_each_input():
    found = gm_cell.netlist_devices(table(SHARED))
    ports = gm_cell.ports(table(SHARED))
    assert ports[:6] == ("inp1", "inn1", "inp2", "inn2", "inp3", "inn3")
    for suffix, units in zip("123", (4, 4, 2)):
        gates = Counter(device.gate for device in active(found) if device.source == f"tail{suffix}")
        assert gates == {f"inp{suffix}": units, f"inn{suffix}": units}


def test_dummies_sit_on_their_ring_net():
    for device in gm_cell.netlist_devices(table()):
        if "dummy" in device.name:
            rail = "vdd" if device.kind == "pmos" else "vss"
            assert device[1:5] == (rail, rail, rail, rail), device


def test_every_pair_device_folds_into_the_opposite_output():
    found = active(gm_cell.netlist_devices(table()))
    assert {device.drain for device in found if device.gate == "inp"} == {"fold_n"}
    assert {device.drain for device in found if device.gate == "inn"} == {"fold_p"}
    assert {(device.source, device.drain) for device in found if device.gate == "vcp"} == {
        ("fold_p", "outp"), ("fold_n", "outn"), ("fold_ref", "ifold")}


# CELL AGAINST THE SIZING
@pytest.mark.parametrize("role", ["fold", "pcascode", "ncascode", "sink"])
def test_master_stack_widths_are_the_sized_ones(role):
    found = active(gm_cell.netlist_devices(table()))
    drains = {"fold": ("fold_p", None), "pcascode": ("outp", "vcp"), "ncascode": ("outp", "vcn"), "sink": ("sink_p", None)}
    drain, gate = drains[role]
    kind = "pmos" if role in ("fold", "pcascode") else "nmos"
    chosen = [device for device in found if device.drain == drain and device.kind == kind
              and (gate is None or device.gate == gate)]
    width = sum(device.width_nm for device in chosen)
    assert abs(width - sizes()[role]["width_um"] * 1000) <= len(chosen) * FINGER_GRID_NM
    assert {device.length_nm for device in chosen} == {round(sizes()[role]["length_um"] * 1000)}


def test_master_pair_and_tail_are_the_sized_ones():
    found = active(gm_cell.netlist_devices(table()))
    pair = sizes()["pair"]
    assert side_width_nm(found, "fold_n", "inp") == round(pair["unit_width_um"] * pair["master_units"] * 1000)
    tail = [device for device in found if device.drain == "tail"]
    assert len(tail) == sizes()["tail"]["master_units"]
    assert {device.width_nm for device in tail} == {round(sizes()["tail"]["unit_width_um"] * 1000)}


def test_cmfb_share_of_the_folding_current():
    found = active(gm_cell.netlist_devices(table()))
    folding = [device for device in found if device.drain == "fold_p" and device.kind == "pmos"]
    steered = [device for device in folding if device.gate == "cmfb_y"]
    share = sum(device.width_nm for device in steered) / sum(device.width_nm for device in folding)
    assert share == pytest.approx(sizes()["currents"]["cmfb_share"])


@pytest.mark.parametrize("path", [MASTER, SHARED])
def test_folding_current_is_the_pairs_and_the_branch(path):
    """With itail, ifold and isink at one current I and icmfb at CMFB_REFERENCE times I, a side's folding current
    at balance equals its pairs' and its branch's, and the CMFB part is the sized share of it."""
    parameters = table(path)
    found = active(gm_cell.netlist_devices(parameters))

    def units(drain, gate):
        return sum(1 for device in found if device.drain == drain and device.gate == gate)

    tracking = units("fold_p", "ifold") / parameters["fold"]["reference"]
    sense_tail = CMFB_REFERENCE * units("cmfb_tail_p", "icmfb") / parameters["cmfb_tail"]["reference"]
    steered = sense_tail * units("fold_p", "cmfb_y") / parameters["cmfb_load"]["reference"]
    pairs = sum(units(f"tail{suffix}", "itail") for suffix in gm_cell.suffixes(parameters)) / parameters["tail"]["reference"] / 2
    branch = units("sink_p", "isink") / parameters["sink"]["reference"]
    assert tracking + steered == pytest.approx(pairs + branch)
    assert steered / (tracking + steered) == pytest.approx(sizes()["currents"]["cmfb_share"])


# REFUSALS
@pytest.mark.parametrize("changes, words", [
    ({"fold": None}, "[fold] is missing"),
    ({"sink": {"unit": [1.86, 2.0], "units": 2}}, "reference is missing"),
    ({"pcascode": {"unit": [2.48, 0.5], "reference": 2, "units": 3}}, "can't be centred"),
    ({"ncascode": {"unit": [3.3, 2.0], "units": 4, "reference": 2}}, "takes no reference"),
    ({"pair_unit": [2.0]}, "pair_unit"),
    ({"pairs": [3]}, "can't be centred"),
    ({"pairs": []}, "must list"),
    ({"tails": [4, 4]}, "one count for each"),
    ({"sense": {"unit": [1.005, 1.0], "units": 2}}, "10 nm grid"),
    ({"tail": {"unit": [3.64, 4.0], "reference": -2}}, "at least 1"),
])
def test_refusals(changes, words):
    parameters = table()
    for key, value in changes.items():
        if value is None:
            del parameters[key]
        else:
            parameters[key] = value
    with pytest.raises(gm_cell.GmCellError) as refusal:
        gm_cell.netlist_devices(parameters)
    assert words in str(refusal.value)


# CASCODE PRIMITIVE
def test_cascode_row_is_centred_with_its_reference():
    assert cascode.pattern(2) == ["a", "b", "b", "a"]
    row = cascode.pattern(2, 2)
    assert sorted(row) == ["a", "a", "b", "b", "r", "r"] and row == row[::-1]


@pytest.mark.parametrize("units, reference", [(3, 0), (3, 1), (1, 0)])
def test_cascode_refuses_what_it_cannot_centre(units, reference):
    with pytest.raises(cascode.CascodeError, match="centred"):
        cascode.pattern(units, reference)
