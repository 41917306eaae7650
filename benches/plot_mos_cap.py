#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puddle.measure import mos_cap_cv  # noqa: E402


def runs(folder, cells):
    """{cell: {corner: (gate voltages, fF)}} of every run of the MOS capacitor bench, and the cells' tables."""
    tables = {cell: found[0] for cell, found in mos_cap_cv.capacitors(cells).items()}
    corners = sorted(path.parent.name for path in folder.glob("*/run.log"))
    if not corners:
        raise mos_cap_cv.CvError(f"no run of the MOS capacitor bench under {folder}")
    curves = {}
    for cell in tables:
        for corner in corners:
            path = folder / corner / f"mos_cap_cv_{mos_cap_cv.suffix(cell)}.txt"
            if not path.is_file():
                raise mos_cap_cv.CvError(f"the run at {corner} wrote no curve {path}")
            curves.setdefault(cell, {})[corner] = mos_cap_cv.curve(path.read_text(), str(path))
    return curves, tables


def plot(curves, tables, path):
    figure, axes = plt.subplots(1, len(curves), figsize=(4.5 * len(curves), 3), dpi=100, squeeze=False)
    for axis, (cell, found) in zip(axes[0], curves.items()):
        for corner, (voltages, values) in found.items():
            axis.plot(voltages, values, linewidth=1, label=corner)
        table = tables[cell]
        axis.axvline(table["vg_v"], color="k", linestyle=":", linewidth=1)
        axis.plot([table["vg_v"]], [table["capacitance_ff"]], "k+", markersize=8, label="asked")
        axis.set_title(f"{cell}, extracted, 1 MHz")
        axis.set_xlabel("gate voltage (V), b at 0 V")
        axis.set_ylabel("C (fF)")
        axis.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_mos_cap.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "puddle" / "spec" / "mos_cap")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "mos_cap.png")
    arguments = parser.parse_args(argv)
    try:
        plot(*runs(arguments.runs, arguments.cells), arguments.out)
    except (ValueError, RuntimeError) as error:
        print(f"plot_mos_cap failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
