#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puddle.measure import cap_sigma  # noqa: E402

SAMPLE = re.compile(r"_sample_\d+$")
LIMITS = (0.7, 1.2)


def runs(folder, cells):
    """{ratio: [error over the kit's sigma, one a sample]} of the mismatch samples of the capacitor sigma bench."""
    found = {}
    for log in sorted(folder.glob("*/run.log")):
        if not SAMPLE.search(log.parent.name):
            continue
        for name, value in cap_sigma.report(log.read_text(), cells):
            if name.startswith("cap_sigma_ratio_"):
                found.setdefault(name.removeprefix("cap_sigma_ratio_"), []).append(value)
    if not found:
        raise cap_sigma.SigmaError(f"no mismatch sample of the capacitor sigma bench under {folder}")
    return found


def plot(found, path):
    names = sorted(found)
    figure, axes = plt.subplots(1, len(names), figsize=(3 * len(names), 3), dpi=100, squeeze=False, sharey=True)
    for axis, name in zip(axes[0], names):
        values = found[name]
        mean, sigma = statistics.mean(values), statistics.stdev(values)

        # Centred on the samples' mean, since the row takes the sigma about it
        centred = [value - mean for value in values]
        axis.hist(centred, bins=12, range=(-4, 4), color="0.6")
        scale = len(values) * 8 / 12
        points = [-4 + 8 * k / 100 for k in range(101)]
        axis.plot(points, [scale * math.exp(-x * x / 2) / math.sqrt(2 * math.pi) for x in points], "k--", linewidth=1,
                  label="kit sigma")
        axis.set_title(f"{name}: sigma {sigma:.2f}", fontsize=9)
        axis.set_xlabel("(error - mean) / kit sigma")
        axis.legend(fontsize=7)
    axes[0][0].set_ylabel(f"samples of {len(found[names[0]])}, row {LIMITS[0]:g} to {LIMITS[1]:g}")

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_cap_sigma.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "puddle" / "spec" / "cap_sigma")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "cap_sigma.png")
    arguments = parser.parse_args(argv)
    try:
        plot(runs(arguments.runs, arguments.cells), arguments.out)
    except (ValueError, RuntimeError) as error:
        print(f"plot_cap_sigma failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
