import math
import re
import tomllib

import pytest

from puddle import params
from puddle.measure import mirror_ratio
from puddle.primitives import mirror
from puddle.primitives.cc_pair import FINGER_GRID_NM
from puddle.sizing import matching
from puddle.sizing.operating_point import NMOS
from tests.conftest import ROOT

CELL = ROOT / "cells" / "mirror_tails.toml"
DECK = ROOT / "benches" / "mirror.sp"
SIZES = ROOT / "sizing" / "sizes.toml"
PREDICTIONS = ROOT / "sizing" / "predictions.csv"
SCALE = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def sizes():
    return tomllib.loads(SIZES.read_text())


def deck_parameter(name):
    match = re.search(rf"(?m)^\.param\b.*\b{name}=([0-9.eE+-]+)([mun]?)(\s|$)", DECK.read_text())
    assert match, f"{DECK} sets no .param {name}"
    return float(match[1]) * SCALE[match[2]]


@pytest.fixture(scope="module")
def tail(sizer, typical):
    return typical.stack, sizer.coefficients[NMOS]


# CELL AGAINST THE SIZING
def test_master_output_is_the_sized_tail():
    kind, width, length, units = mirror.check(params.read(CELL))
    tail = sizes()["tail"]
    assert kind == "nmos"
    assert length == round(tail["length_um"] * 1000)
    assert width == round(tail["unit_width_um"] * 1000)
    assert units[:2] == [2, tail["master_units"]]
    assert abs(units[1] * width - tail["width_um"] * 1000) <= units[1] * FINGER_GRID_NM


def test_slave_output_is_twice_the_master():
    _, _, _, units = mirror.check(params.read(CELL))
    assert len(units) == 3 and units[2] == 2 * units[1]


# DECK AGAINST THE SIZING
def test_deck_puts_the_sized_current_in_the_master():
    _, _, _, units = mirror.check(params.read(CELL))
    master_ua = 1e6 * deck_parameter("iref_tails") * units[1] / units[0]
    assert master_ua == pytest.approx(sizes()["currents"]["master_tail_ua"], rel=0.01)


def test_deck_drains_sit_at_the_sized_tail_node(tail):
    stack, _ = tail
    assert abs(deck_parameter("vds_tails") - stack.tail_node) <= 0.005


# PREDICTION AGAINST THE MATCHING MODEL
def test_committed_prediction_is_the_matching_model(tail):
    # The master's units against twice as many for the slave
    stack, coefficients = tail
    device = stack.device("tail")
    table = sizes()["tail"]
    unit = matching.current_sigma(table["unit_width_um"], table["length_um"], device.gm / device.current, coefficients)
    expected = 100 * unit / math.sqrt(table["master_units"]) * math.sqrt(1 + 1 / 2)
    assert mirror_ratio.predicted_sigma_pct(PREDICTIONS, "tail_ratio_sigma") == pytest.approx(expected, rel=1e-5)
