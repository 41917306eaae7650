#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puddle.measure import mim_value  # noqa: E402

LIMITS = (0.98, 1.02)


def runs(folder, cells):
    """{corner: {figure: value}} of every nominal run of the plain MIM bench."""
    found = {}
    for log in sorted(folder.glob("*/run.log")):
        found[log.parent.name] = dict(mim_value.report(log.read_text(), cells))
    if not found:
        raise mim_value.MimValueError(f"no run of the plain MIM bench under {folder}")
    return found


def plot(found, path):
    corners = sorted(found)
    values = sorted(name for name in found[corners[0]] if name.startswith("mim_value_"))

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for k, name in enumerate(values):
        axis.plot(corners, [found[corner][name] for corner in corners], marker="o", markersize=3,
                  linestyle=("-", "--", ":")[k % 3], label=name.removeprefix("mim_value_"))
    for limit in LIMITS:
        axis.axhline(limit, color="k", linestyle="--", linewidth=1)
    axis.set_title("extracted over the bare kit cap_cmim of the drawn size")
    axis.set_ylabel("ratio")
    axis.tick_params(axis="x", labelsize=7)
    axis.legend(fontsize=7)

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_mim.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "puddle" / "spec" / "mim")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "mim.png")
    arguments = parser.parse_args(argv)
    try:
        plot(runs(arguments.runs, arguments.cells), arguments.out)
    except (ValueError, RuntimeError) as error:
        print(f"plot_mim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
