import re
import sys
from pathlib import Path

from .. import params, rppd_model
from ..primitives import rstring
from . import post

VALUE = re.compile(r"(?m)^\s*string_v_(\d+)\s*=\s*(\S+)\s*$")
CELL = Path("cells/rstring16.toml")


class RatioError(ValueError):
    pass


def voltages(text, units):
    """{tap: volts} of every tap from 0 to N; the last value printed under a name counts."""
    found = {}
    for tap, number in VALUE.findall(text):
        found[int(tap)] = post.number(f"string_v_{tap}", number, RatioError)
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
    return post.run("string_ratio", lambda text, cell: list(figures(text, params.read(cell)).items()), argv, "--cell", CELL)


if __name__ == "__main__":
    sys.exit(main())
