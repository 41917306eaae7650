import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = Path("build/signoff/puddle/spec/mirror")
FIGURE = re.compile(r"(?m)^(mirror_error_pct|mirror_sigma_kit_pct)_(\w+)_(\d+) = (\S+)$")
CORNERS = ("tt_27", "ss_125", "ff_m40", "sf_27", "fs_27")


def read(folder):
    path = folder / "post.log"
    if not path.is_file():
        raise SystemExit(f"plot_mirror: {path} is missing; run signoff first")
    found = {}
    for figure, cell, output, value in FIGURE.findall(path.read_text()):
        found[(figure, f"{cell} {output}")] = float(value)
    if not found:
        raise SystemExit(f"plot_mirror: {path} holds no mirror figure")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plot_mirror.py")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=Path("doc/mirror.png"))
    arguments = parser.parse_args(argv)
    runs, output = arguments.runs, arguments.out

    nominal = {corner: read(runs / corner) for corner in CORNERS}
    samples = sorted(runs.glob("tt_27_sample_*"))
    if not samples:
        raise SystemExit(f"plot_mirror: no mismatch samples under {runs}")
    sampled = [read(folder) for folder in samples]
    outputs = sorted({name for _, name in nominal["tt_27"]})

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))

    # NOMINAL ERROR BY CORNER
    width = 0.8 / len(outputs)
    for k, name in enumerate(outputs):
        left.bar([i + k * width for i in range(len(CORNERS))], [nominal[c][("mirror_error_pct", name)] for c in CORNERS],
                 width, label=name)
    left.set_xticks([i + 0.4 - width / 2 for i in range(len(CORNERS))], CORNERS)
    left.set_ylabel("ratio error (%)")
    left.set_title("nominal, extracted")
    left.legend(fontsize=7)

    # SAMPLED ERROR AGAINST THE KIT'S SIGMA
    for k, name in enumerate(outputs):
        errors = [found[("mirror_error_pct", name)] for found in sampled]
        sigma = sampled[0][("mirror_sigma_kit_pct", name)]
        right.plot([k] * len(errors), errors, "o", alpha=0.4, markersize=3)
        right.plot([k - 0.3, k + 0.3], [sigma, sigma], "k-")
        right.plot([k - 0.3, k + 0.3], [-sigma, -sigma], "k-")
    right.set_xticks(range(len(outputs)), outputs)
    right.set_ylabel("ratio error (%)")
    right.set_title(f"{len(sampled)} samples at tt_27, lines at the kit's sigma")

    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
