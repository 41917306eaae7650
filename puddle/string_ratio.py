import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import params, rppd_model, rstring

VALUE = re.compile(r"(?m)^\s*string_v_(\d+)\s*=\s*(\S+)\s*$")
CELL = Path("cells/rstring16.toml")


class RatioError(ValueError):
    pass


def voltages(text, units):
    """{tap: volts} of every tap from 0 to N; the last value printed under a name counts."""
    found = {}
    for tap, number in VALUE.findall(text):
        try:
            value = float(number)
        except ValueError:
            raise RatioError(f"string_v_{tap} = {number!r} is not a number") from None
        if not math.isfinite(value):
            raise RatioError(f"string_v_{tap} = {number} is not a finite number")
        found[int(tap)] = value
    if not found:
        raise RatioError("the log holds no string_v_ tap voltage")
    missing = [tap for tap in range(units + 1) if tap not in found]
    if missing:
        raise RatioError(f"the log gives no voltage for taps {missing} of a string of {units} units")
    extra = sorted(tap for tap in found if tap > units)
    if extra:
        raise RatioError(f"the log gives taps {extra}, past the {units} units of the cell")
    if found[units] - found[0] <= 0:
        raise RatioError(f"the string's top tap is not above its bottom ({found[units]} V against {found[0]} V)")
    return found


def span_error_pct(volts, first, last, units):
    """Error of the span from tap first to tap last against its share (last - first) / N of the whole, in percent."""
    share = (volts[last] - volts[first]) / (volts[units] - volts[0])
    return 100 * (share / ((last - first) / units) - 1)


def tap_errors(volts, units):
    """e_k = ((V_k - V_0) / (V_N - V_0)) / (k / N) - 1, in percent, of each tap between the ends."""
    return {k: span_error_pct(volts, 0, k, units) for k in range(1, units)}


def worst(errors):
    """The tap with the largest error in magnitude, and that error with its sign."""
    if not errors:
        raise RatioError("a string of one unit has no tap between its ends")
    tap = max(errors, key=lambda k: abs(errors[k]))
    return tap, errors[tap]


def figures(text, table):
    width, length, units, _ = rstring.check(table)
    if units % 2 or units < 4:
        raise RatioError(f"a string of {units} units has no middle tap with a tap on each side")
    volts = voltages(text, units)
    errors = tap_errors(volts, units)
    tap, error = worst(errors)
    middle = units // 2
    vref = span_error_pct(volts, middle - 1, middle + 1, units)

    unit_sigma = rppd_model.unit_sigma_pct(width / 1000, length / 1000, rppd_model.kit_parameters())
    sigma_middle = rppd_model.span_sigma_pct(unit_sigma, middle, units)
    sigma_vref = rppd_model.span_sigma_pct(unit_sigma, 2, units)

    found = {f"string_error_pct_{k}": value for k, value in errors.items()}
    found.update({
        "string_worst_error_pct": error,
        "string_worst_tap": tap,
        "string_vref_error_pct": vref,
        "string_sigma_hand_unit_pct": unit_sigma,
        "string_sigma_hand_middle_pct": sigma_middle,
        "string_sigma_hand_vref_pct": sigma_vref,
        "string_middle_ratio": errors[middle] / sigma_middle,
        "string_vref_ratio": vref / sigma_vref,
    })
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.string_ratio")
    parser.add_argument("log", type=Path, nargs="?")
    parser.add_argument("--cell", type=Path, default=CELL)
    arguments = parser.parse_args(argv)
    log = arguments.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise RatioError(f"the run's log {log} is missing")
        found = figures(log.read_text(), params.read(arguments.cell))
    except (ValueError, RuntimeError) as error:
        print(f"string_ratio failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
