import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tests import helpers  # noqa: E402
from tests.conftest import ROOT  # noqa: E402

OUT = ROOT / "tests" / "cases" / "cap_sigma_equal_units_tt_27.txt"


def main():
    with tempfile.TemporaryDirectory() as folder:
        log = helpers.cap_sigma_bench(Path(folder) / "run", "cap_typ", 1)
    OUT.write_text("* written by tests/write_cap_sigma_case.py (make cap-sigma-case), ngspice's output of "
                   "benches/cap_sigma.sp on the schematic netlists at cap_typ, seed 1\n" + log)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
