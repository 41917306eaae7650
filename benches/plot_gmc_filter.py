#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from puddle.measure import gmc_filter  # noqa: E402
from benches.plot_gm_cell import CORNERS, PlotError, at_scales, figures  # noqa: E402

SCALES = (0.4, 1, 2.5)


def response(folder, corner):
    """(frequency, complex lowpass gain, post figures) of the filter's run at one corner."""
    run = folder / "gmc_filter" / corner
    path = run / gmc_filter.RESPONSE
    if not path.is_file():
        raise PlotError(f"the filter's response {path} is missing")
    frequency, measured = gmc_filter.response(path.read_text())
    return frequency, measured, figures(run / "post.log")


def plot(folder, path):
    figure, axes = plt.subplots(1, 3, figsize=(13, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, measured, found = response(folder, corner)
        for name in ("gmc_filter_f0_mhz", "gmc_filter_deviation_db"):
            if name not in found:
                raise PlotError(f"the filter's post at {corner} prints no {name}")
        line, = axes[0].semilogx(frequency, 20 * np.log10(np.abs(measured)), linewidth=1, label=corner)
        colour = line.get_color()
        runs = folder / "gmc_filter" / corner / "run.log"
        deck = gmc_filter.figures(runs.read_text()) if runs.is_file() else None
        if deck is None:
            raise PlotError(f"the filter's log {runs} is missing")
        ideal = gmc_filter.biquad(frequency, deck["gmc_filter_gain"], deck["gmc_filter_f0_hz"], deck["gmc_filter_q"])
        inside = frequency <= gmc_filter.SPAN * deck["gmc_filter_f0_hz"]
        axes[1].semilogx(frequency[inside], 20 * np.log10(np.abs(measured[inside]) / np.abs(ideal[inside])), color=colour,
                         linewidth=1, label=f"{corner}, tail {deck['gmc_filter_tail_scale']:.2f}")
        axes[2].plot(SCALES, at_scales(folder, "gmc_integrator", corner, "gmc_integrator_lag_deg"), "o-", color=colour,
                     linewidth=1, markersize=3, label=corner)
    axes[0].set_title("lowpass gain at the tail for 10 MHz")
    axes[0].set_xlabel("Hz")
    axes[0].set_ylabel("dB")
    axes[0].set_ylim(-40, 10)
    axes[1].axhspan(-1, 1, color="0.9")
    axes[1].set_title("against the ideal biquad of the same f0, Q and gain")
    axes[1].set_xlabel("Hz")
    axes[1].set_ylabel("dB")
    axes[2].axhspan(-0.5, 0.5, color="0.9")
    axes[2].set_title("integrator lag at 10 MHz, with lead")
    axes[2].set_xlabel("tail scale")
    axes[2].set_ylabel("degrees")
    for axis in axes:
        axis.legend(fontsize=6)
    figure.suptitle("gmc_filter and gmc_integrator, extracted", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_gmc_filter.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "puddle" / "spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "gmc_filter.png")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.runs, arguments.out)
    except (ValueError, OSError) as error:
        print(f"plot_gmc_filter failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
