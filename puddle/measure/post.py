import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


def number(name, text, error=ValueError):
    """The finite value printed under a name, or error."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{name} = {text} is not a finite number")
    return value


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
        lines = figures_of(log.read_text(), arguments.folder)
    except (ValueError, RuntimeError) as error:
        print(f"{step} failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
