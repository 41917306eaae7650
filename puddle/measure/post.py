import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")

# ngspice prints this when direct Newton, gmin and source stepping have all failed
FALLBACK = "Transient op started"
# A servo of gain 100 leaves about 1 mV; a failed operating point leaves its node far off
SERVO_TOLERANCE_V = 0.005


def number(name, text, error=ValueError):
    """The finite value printed under a name, or error."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{name} = {text} is not a finite number")
    return value


def positive(found, names, error=ValueError):
    """found, or error naming the first of names whose value is not positive."""
    for name in names:
        if found[name] <= 0:
            raise error(f"{name} = {found[name]:g} is not positive")
    return found


def deck_params(deck, names, error=ValueError):
    """{name: value} of each of names from the deck's .param lines."""
    deck = Path(deck)
    if not deck.is_file():
        raise error(f"the deck {deck} is missing")
    text = deck.read_text()
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\.param\b.*\b{name}=([0-9.]+)\b", text)
        if not match:
            raise error(f"the deck {deck} sets no .param {name}")
        found[name] = float(match[1])
    return found


def prediction(path, corner, figure, unit, error=ValueError):
    """One value of the sizing's predictions file, from its single row corner,figure,value,unit."""
    path = Path(path)
    if not path.is_file():
        raise error(f"the sizing predictions {path} are missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise error(f"the sizing predictions {path} are not text") from None
    rows = [row for row in csv.reader(text.splitlines()) if row and not row[0].startswith("#")]
    if not rows or rows[0] != ["corner", "figure", "value", "unit"]:
        raise error(f"{path} does not begin with the header corner,figure,value,unit")
    found = []
    for row in rows[1:]:
        if len(row) != 4:
            raise error(f"{path}: the row {','.join(row)!r} has {len(row)} fields, not 4")
        if row[:2] == [corner, figure]:
            found.append(row)
    if len(found) != 1:
        raise error(f"{path} gives {len(found)} rows of {corner},{figure}, not one")
    _, _, value, found_unit = found[0]
    if found_unit != unit:
        raise error(f"{path}: {corner},{figure} is in {found_unit!r}, not {unit}")
    return number(f"{corner},{figure}", value, error)


def settled(text, error=ValueError):
    """The log must not hold an operating point that only ngspice's transient fallback found. Its 10 us run
    leaves slow nodes, such as servo gates behind large caps, where they began."""
    if FALLBACK in text:
        raise error("an operating point came only from ngspice's transient fallback, which leaves slow nodes "
                    "unsettled")


def named(text, names, error=ValueError):
    """{name: value} of the last finite number printed under each of names, or error naming those missing."""
    found = {}
    for name, text_value in LINE.findall(text):
        if name in names:
            found[name] = number(name, text_value, error)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"the log gives no {', '.join(missing)}")
    return found


def run(step, figures_of, argv=None, option="--cells", default=Path("cells")):
    """Read a bench run's log, SIGNOFF_DIR/run.log unless one is named, and print the (name, value) figures
    that figures_of(text, the option's path) gives. Returns the exit code; a failure prints one line."""
    parser = argparse.ArgumentParser(prog=f"python -m puddle.measure.{step}")
    parser.add_argument("log", type=Path, nargs="?")
    parser.add_argument(option, dest="folder", type=Path, default=default)
    arguments = parser.parse_args(argv)
    log = arguments.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise ValueError(f"the run's log {log} is missing")
        text = log.read_text()
        settled(text)
        lines = figures_of(text, arguments.folder)
    except (ValueError, RuntimeError) as error:
        print(f"{step} failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
