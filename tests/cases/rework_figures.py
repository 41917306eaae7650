#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class CompareError(ValueError):
    pass


def rows(config, benches):
    """(row name, bench, figure name) of every spec row of the benches, in the file's order."""
    found = []
    for spec in tomllib.loads(config.read_text())["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        if bench in benches:
            found.append((spec["name"], bench, figure))
    return found


def figure(run, name):
    """The figure as printed, which is its resolution: the post's line, else the deck's last line in run.log."""
    for log in ("post.log", "run.log"):
        path = run / log
        if not path.is_file():
            raise CompareError(f"{path} is missing")
        values = [value for key, value in LINE.findall(path.read_text()) if key == name]
        if values:
            return values[-1]
    raise CompareError(f"{run} prints no {name}")


def compare(config, baseline, reworked, benches):
    table = []
    for bench in benches:
        runs = sorted(path.name for path in (baseline / bench).iterdir() if path.is_dir())
        if not runs:
            raise CompareError(f"{baseline / bench} holds no runs")
        for run in runs:
            for row, row_bench, name in rows(config, [bench]):
                before = figure(baseline / bench / run, name)
                after = figure(reworked / bench / run, name)
                difference = float(after) - float(before)
                table.append([row_bench, run, row, name, before, after, f"{difference:.4g}",
                              "same" if difference == 0 else "moved"])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/cases/rework_figures.py")
    parser.add_argument("baseline", type=Path, help="signoff spec folder of the baseline runs")
    parser.add_argument("reworked", type=Path, help="folder of the reworked decks' runs on the same cells.spice")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "puddle.toml")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--note", default="", help="what made the runs, for the file's first line")
    arguments = parser.parse_args(argv)
    try:
        table = compare(arguments.config, arguments.baseline, arguments.reworked, arguments.bench)
    except (OSError, ValueError) as error:
        print(f"rework_figures failed: {error}", file=sys.stderr)
        return 1
    with arguments.out.open("w", newline="") as handle:
        handle.write(f"# written by tests/cases/rework_figures.py{': ' + arguments.note if arguments.note else ''}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "run", "row", "figure", "baseline", "reworked", "difference", "printed"])
        writer.writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
