import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
SIZING_LOGS = ROOT / "tests" / "cases" / "sizing"

from puddle.sizing import biquad  # noqa: E402
from puddle.sizing.design import design_from_sizes  # noqa: E402
from puddle.sizing.sizer import Sizer  # noqa: E402


# SIZING AT THE COMMITTED SIZES
# The pair sweeps come from the logs that make sizing writes, so a figure whose sweep has no log fails
@pytest.fixture(scope="module")
def sizer(tmp_path_factory):
    return Sizer(runs=tmp_path_factory.mktemp("sizing"), logs=SIZING_LOGS)


@pytest.fixture(scope="module")
def design():
    return design_from_sizes()


@pytest.fixture(scope="module")
def typical(sizer, design):
    return biquad.evaluate(sizer, "tt_27", design)
