#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARTS = (("f0_error", "nominal"), ("f0_matching_3sigma", "matching, 3 sigma"),
         ("f0_offset_3sigma", "loop offset, 3 sigma"), ("f0_t2_edge", "T2 edge"), ("f0_worst_error", "worst"),
         ("f0_budget", "sizing budget"))
LIMIT_PCT = 5.0


def read(path):
    """{corner: {figure: value}} of the sizing code's predictions."""
    if not path.is_file():
        raise ValueError(f"the predictions {path} are missing")
    found = {}
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(rows):
        try:
            found.setdefault(row["corner"], {})[row["figure"]] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: the row {row} can't be read") from None
    for corner, figures in found.items():
        for figure, _ in PARTS:
            if figure not in figures:
                raise ValueError(f"{path} gives no {figure} at {corner}")
    if not found:
        raise ValueError(f"{path} holds no prediction")
    return found


def plot(found, path):
    corners = list(found)
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)

    # F0 ERROR STACKED BY TERM
    # The random terms add as a root sum of squares, so they share one bar
    nominal = [abs(found[corner]["f0_error"]) for corner in corners]
    edge = [found[corner]["f0_t2_edge"] for corner in corners]
    random = [found[corner]["f0_worst_error"] - low - high for corner, low, high in zip(corners, nominal, edge)]
    axes.bar(corners, nominal, label="nominal")
    axes.bar(corners, random, bottom=nominal, label="matching and loop offset, 3 sigma")
    axes.bar(corners, edge, bottom=[low + middle for low, middle in zip(nominal, random)], label="T2 edge")
    axes.axhline(LIMIT_PCT, color="k", linestyle="--", linewidth=1, label="f0 row")
    budgets = {found[corner]["f0_budget"] for corner in corners}
    if len(budgets) != 1:
        raise ValueError(f"the predictions give the sizing budget as {sorted(budgets)}, not one value")
    axes.axhline(budgets.pop(), color="k", linestyle=":", linewidth=1, label="sizing budget")
    axes.set_title("predicted worst f0 error by term")
    axes.set_ylabel("%")
    axes.legend(fontsize=7)

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_sizing.py")
    parser.add_argument("--predictions", type=Path, default=ROOT / "sizing" / "predictions.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "sizing.png")
    arguments = parser.parse_args(argv)
    try:
        plot(read(arguments.predictions), arguments.out)
    except (ValueError, RuntimeError) as error:
        print(f"plot_sizing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
