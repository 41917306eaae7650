#!/usr/bin/env python3
import argparse
import csv
import itertools
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_\d+$")


class CompareError(ValueError):
    pass


def rows(config, benches):
    """(row name, bench, figure name, at, samples) of every spec row of the benches, in the file's order."""
    found = []
    for spec in tomllib.loads(config.read_text())["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        if bench in benches:
            found.append((spec["name"], bench, figure, spec.get("at", {}), spec.get("samples", 0)))
    return found


def suffixes(at):
    """The run-folder suffixes of every combination of a row's parameters, as signoff names its runs."""
    names = sorted(at)
    return ["".join(f"_{name}_{value:g}" for name, value in zip(names, values))
            for values in itertools.product(*(at[name] for name in names))]


def runs_of(runs, corners, at, samples):
    """The runs that judge a row: its mismatch samples, its parameter combinations at every corner, or the corners."""
    if samples:
        chosen = [run for run in runs if SAMPLE.search(run)]
    elif at:
        chosen = [run for run in runs if any(run == corner + suffix for corner in corners for suffix in suffixes(at))]
    else:
        chosen = [run for run in runs if run in corners]
    if not chosen:
        raise CompareError("no run judges the row")
    return chosen


def figure(run, name):
    """The figure as printed: the post's line, else the deck's last line in run.log."""
    for log in ("post.log", "run.log"):
        path = run / log
        if not path.is_file():
            raise CompareError(f"{path} is missing")
        values = [value for key, value in LINE.findall(path.read_text()) if key == name]
        if values:
            return values[-1]
    raise CompareError(f"{run} prints no {name}")


def compare(config, baseline, reworked, benches, corners):
    table = []
    for row, bench, name, at, samples in rows(config, benches):
        folder = baseline / bench
        if not folder.is_dir():
            raise CompareError(f"{folder} is missing")
        runs = sorted(path.name for path in folder.iterdir() if path.is_dir())
        try:
            chosen = runs_of(runs, corners, at, samples)
        except CompareError as error:
            raise CompareError(f"{row} in {folder}: {error}") from None
        for run in chosen:
            before = figure(baseline / bench / run, name)
            after = figure(reworked / bench / run, name)
            difference = float(after) - float(before)
            table.append([bench, run, row, name, before, after, f"{difference:.4g}", "same" if difference == 0 else "moved"])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/rework_figures.py")
    parser.add_argument("baseline", type=Path, help="signoff spec folder of the baseline runs")
    parser.add_argument("reworked", type=Path, help="folder of the reworked decks' runs on the same cells.spice")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "puddle.toml")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--note", default="", help="what made the runs, for the file's first line")
    arguments = parser.parse_args(argv)
    try:
        corners = [corner["name"] for corner in tomllib.loads((ROOT / "signoff" / "puddle.limits.toml").read_text())["corner"]]
        table = compare(arguments.config, arguments.baseline, arguments.reworked, arguments.bench, corners)
    except (OSError, ValueError, KeyError) as error:
        print(f"rework_figures failed: {error}", file=sys.stderr)
        return 1
    with arguments.out.open("w", newline="") as handle:
        handle.write(f"# written by benches/rework_figures.py{': ' + arguments.note if arguments.note else ''}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "run", "row", "figure", "baseline", "reworked", "difference", "printed"])
        writer.writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
