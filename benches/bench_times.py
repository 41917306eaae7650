#!/usr/bin/env python3
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TimesError(ValueError):
    pass


def seconds(folder):
    """Wall time of one run, from its deck's writing to the last of its logs."""
    deck = folder / "run.sp"
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not deck.is_file() or not logs:
        raise TimesError(f"{folder} holds no deck or no log")
    return max(path.stat().st_mtime for path in logs) - deck.stat().st_mtime


def slowest(times):
    """(run, seconds) of the slowest run, the first on a tie."""
    if not times:
        raise TimesError("there is no run to pick the slowest of")
    run = max(times, key=lambda name: times[name])
    return run, times[run]


def table(spec, config):
    benches = {bench["name"]: bench.get("minutes") for bench in tomllib.loads(config.read_text())["bench"]}
    lines = ["| bench | runs | run time (s) | slowest run (s) | minutes |", "| --- | --- | --- | --- | --- |"]
    for name, minutes in benches.items():
        folder = spec / name
        if not folder.is_dir():
            raise TimesError(f"{folder} is missing")
        times = {path.name: seconds(path) for path in sorted(folder.iterdir()) if path.is_dir()}
        run, worst = slowest(times)
        lines.append(f"| {name} | {len(times)} | {sum(times.values()):.0f} | {worst:.1f} ({run}) | {minutes} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/bench_times.py")
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run, build/signoff/puddle/spec")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "puddle.toml")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.spec, arguments.config), end="")
    except (OSError, ValueError) as error:
        print(f"bench_times failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
