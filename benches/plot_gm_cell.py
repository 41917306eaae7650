#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_27", "ss_125", "ff_m40", "sf_27", "fs_27")
SCALES = ("0.4", "1", "2.5")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)
LEAST = re.compile(r"^gm_cell_least_mv_at_(\w+) = ([-+0-9.eE]+)$", re.M)


class PlotError(ValueError):
    pass


def figures(path):
    if not path.is_file():
        raise PlotError(f"the post's log {path} is missing")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def at_scales(folder, bench, corner, name):
    """The figure at each tail scale of one corner, from the runs that signoff names CORNER_..._tail_SCALE."""
    values = []
    for scale in SCALES:
        found = sorted(folder.glob(f"{bench}/{corner}_*tail_{scale}/post.log"))
        if len(found) != 1:
            raise PlotError(f"{len(found)} runs of {bench} at {corner}, tail {scale} under {folder}, not 1")
        table = figures(found[0])
        if name not in table:
            raise PlotError(f"{found[0]} prints no {name}")
        values.append(table[name])
    return values


def margins(folder, corner):
    """(scales, least margin in mV) of the saturation sweep of one corner."""
    path = folder / "gm_cell" / corner / "post.log"
    if not path.is_file():
        raise PlotError(f"the post's log {path} is missing")
    found = sorted((float(label.replace("p", ".")), float(value)) for label, value in LEAST.findall(path.read_text()))
    if not found:
        raise PlotError(f"{path} prints no least margin over the tail scale")
    return [scale for scale, _ in found], [value for _, value in found]


def plot(folder, path):
    figure, axes = plt.subplots(1, 3, figsize=(13, 3.2), dpi=100)
    scales = [float(scale) for scale in SCALES]
    for corner in CORNERS:
        steps, least = margins(folder, corner)
        line, = axes[0].plot(steps, least, linewidth=1, label=corner)
        colour = line.get_color()
        axes[1].plot(scales, at_scales(folder, "gm_phase", corner, "gm_cell_lag_deg"), "o-", color=colour,
                     linewidth=1, markersize=3, label=f"{corner}, lead")
        axes[1].plot(scales, at_scales(folder, "gm_phase", corner, "gm_cell_lag_bare_deg"), "x:", color=colour,
                     linewidth=1, markersize=4)
        axes[2].plot(scales, at_scales(folder, "gm_cell", corner, "cmfb_offset_mv"), "o-", color=colour,
                     linewidth=1, markersize=3, label=corner)
    axes[0].axhline(50, color="k", linestyle=":", linewidth=1)
    axes[0].axhline(0, color="k", linewidth=0.5)
    axes[0].set_title("least Vds - Vdsat, outputs at vcm +- swing")
    axes[0].set_xlabel("tail scale")
    axes[0].set_ylabel("mV")
    axes[1].axhspan(-0.5, 0.5, color="0.9")
    axes[1].set_title("lag at 10 MHz, with lead (o) and bare (x)")
    axes[1].set_xlabel("tail scale")
    axes[1].set_ylabel("degrees")
    axes[2].axhspan(-10, 10, color="0.9")
    axes[2].set_title("output common mode - vcm")
    axes[2].set_xlabel("tail scale")
    axes[2].set_ylabel("mV")
    for axis in axes:
        axis.legend(fontsize=6)
    figure.suptitle("gm_cell, extracted", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_gm_cell.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "puddle" / "spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "gm_cell.png")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.runs, arguments.out)
    except (ValueError, OSError) as error:
        print(f"plot_gm_cell failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
