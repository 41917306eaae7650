#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puddle.measure import cap_ratio  # noqa: E402

LIMIT_PCT = 0.2


def runs(folder, cells):
    """{corner: {figure: value}} of every run of the capacitor bench."""
    found = {}
    for log in sorted(folder.glob("*/run.log")):
        found[log.parent.name] = dict(cap_ratio.report(log.read_text(), cells))
    if not found:
        raise cap_ratio.RatioError(f"no run of the capacitor bench under {folder}")
    return found


def plot(found, path):
    corners = sorted(found)
    ratios = sorted(name for name in found[corners[0]] if name.startswith("cap_ratio_error_pct_"))
    plates = sorted(name for name in found[corners[0]] if name.startswith("cap_plate_pct_"))

    figure, (ratio, plate) = plt.subplots(1, 2, figsize=(10, 3.4), dpi=100, gridspec_kw={"width_ratios": [2, 3]})

    # RATIO ERROR AT EVERY CORNER
    # Arrays of one ratio fall on each other, so each line has its own dashes
    for k, name in enumerate(ratios):
        ratio.plot(corners, [found[corner][name] for corner in corners], marker="o", markersize=3,
                   linestyle=("-", "--", ":")[k % 3], label=name.removeprefix("cap_ratio_error_pct_"))
    for sign in (1, -1):
        ratio.axhline(sign * LIMIT_PCT, color="k", linestyle="--", linewidth=1)
    ratio.set_title("ratio error against unit counts")
    ratio.set_ylabel("%")
    ratio.tick_params(axis="x", labelsize=7)
    ratio.legend(fontsize=7)

    # PLATE PARASITICS AT TT
    typical = next((corner for corner in corners if corner.startswith("tt")), corners[0])
    names = [name.removeprefix("cap_plate_pct_") for name in plates]
    plate.bar(names, [found[typical][name] for name in plates], color="0.5")
    plate.set_title(f"plate to every other net, {typical}")
    plate.set_ylabel("% of its capacitor")
    plate.tick_params(axis="x", labelsize=6, rotation=60)

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_cap.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "puddle" / "spec" / "cap")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "cap.png")
    arguments = parser.parse_args(argv)
    try:
        plot(runs(arguments.runs, arguments.cells), arguments.out)
    except (ValueError, RuntimeError) as error:
        print(f"plot_cap failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
