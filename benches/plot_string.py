#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puddle import params, rppd_model  # noqa: E402
from puddle.measure import string_ratio  # noqa: E402
from puddle.primitives import rstring  # noqa: E402


def runs(folder, table):
    """{run folder name: {tap: error in percent}} of every run of the string bench."""
    found = {}
    for log in sorted(folder.glob("*/run.log")):
        figures = string_ratio.figures(log.read_text(), table)
        found[log.parent.name] = {int(name.rsplit("_", 1)[1]): value for name, value in figures.items() if name.startswith("string_error_pct_")}
    if not found:
        raise string_ratio.RatioError(f"no run of the string bench under {folder}")
    return found


def plot(found, table, path):
    width, length, units, _ = rstring.check(table)
    unit_sigma = rppd_model.unit_sigma_pct(width / 1000, length / 1000, rppd_model.kit_parameters())
    taps = list(range(1, units))
    corners = {name: errors for name, errors in found.items() if "_sample_" not in name}
    samples = [errors for name, errors in found.items() if "_sample_" in name]

    figure, (nominal, spread) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)

    # NOMINAL CORNERS
    for name, errors in sorted(corners.items()):
        nominal.plot(taps, [1e4 * errors[k] for k in taps], marker="o", markersize=3, label=name)
    nominal.set_title("nominal, every corner")
    nominal.set_xlabel("tap k")
    nominal.set_ylabel("ratio error e_k (ppm)")
    if corners:
        nominal.legend(fontsize=7)

    # MISMATCH SAMPLES AGAINST THE HAND SIGMA
    for errors in samples:
        spread.plot(taps, [errors[k] for k in taps], color="0.7", linewidth=0.6)
    hand = [rppd_model.span_sigma_pct(unit_sigma, k, units) for k in taps]
    for scale, style in ((1, "--"), (3, ":")):
        spread.plot(taps, [scale * value for value in hand], "k" + style, linewidth=1, label=f"{scale} sigma, kit model")
        spread.plot(taps, [-scale * value for value in hand], "k" + style, linewidth=1)
    spread.set_title(f"{len(samples)} mismatch samples at tt")
    spread.set_xlabel("tap k")
    spread.set_ylabel("ratio error e_k (%)")
    spread.legend(fontsize=7)

    for axes in (nominal, spread):
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_string.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "puddle" / "spec" / "string")
    parser.add_argument("--cell", type=Path, default=ROOT / "cells" / "rstring16.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "string.png")
    arguments = parser.parse_args(argv)
    try:
        table = params.read(arguments.cell)
        plot(runs(arguments.runs, table), table, arguments.out)
    except (ValueError, RuntimeError) as error:
        print(f"plot_string failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
