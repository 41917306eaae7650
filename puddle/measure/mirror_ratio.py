import argparse
import math
import re
import sys
from pathlib import Path

from .. import mismatch, params
from ..primitives import mirror
from . import post

CURRENT = re.compile(r"(?m)^\s*mirror_i_ua_(\w+)_(dr|d\d+)\s*=\s*(\S+)\s*$")
GM_ID = re.compile(r"(?m)^\s*mirror_gm_id_(\w+)\s*=\s*(\S+)\s*$")
DEVICES = {"nmos": "sg13g2_lv_nmos", "pmos": "sg13g2_lv_pmos"}
PREDICTIONS = Path("sizing/predictions.csv")
DESIGN_CORNER = "tt_27"

# Mirrors whose output 2 over output 1 is held to a sigma the sizing code predicts, by its figure in the predictions
SIZED = {"tails": "tail_ratio_sigma"}


class RatioError(ValueError):
    pass


def _number(name, text):
    return post.number(name, text, RatioError)


def figures(text):
    """{cell suffix: {"currents": {drain port: uA}, "gm_id": value}}; the last value printed under a name counts."""
    found = {}
    for suffix, port, number in CURRENT.findall(text):
        value = _number(f"mirror_i_ua_{suffix}_{port}", number)
        if value <= 0:
            raise RatioError(f"mirror_i_ua_{suffix}_{port} = {number} is not positive")
        found.setdefault(suffix, {"currents": {}})["currents"][port] = value
    for suffix, number in GM_ID.findall(text):
        if suffix not in found:
            raise RatioError(f"the log gives mirror_gm_id_{suffix} but no current of mirror {suffix}")
        found[suffix]["gm_id"] = _number(f"mirror_gm_id_{suffix}", number)
    if not found:
        raise RatioError("the log holds no mirror_i_ua figure")
    for suffix, mirror_found in found.items():
        if "gm_id" not in mirror_found:
            raise RatioError(f"the log gives no mirror_gm_id_{suffix}")
        if mirror_found["gm_id"] <= 0:
            raise RatioError(f"mirror_gm_id_{suffix} = {mirror_found['gm_id']} is not positive")
    return found


def errors(currents, units):
    """{output number: percent} of each output's current over the reference's, against the unit-count ratio."""
    ports = [mirror.drain(g) for g in range(len(units))]
    missing = [port for port in ports if port not in currents]
    if missing:
        raise RatioError(f"the log gives no current for {', '.join(missing)}")
    extra = sorted(set(currents) - set(ports))
    if extra:
        raise RatioError(f"the log gives currents for {', '.join(extra)}, which the mirror does not have")
    reference = currents["dr"] / units[0]
    return {g: 100 * (currents[mirror.drain(g)] / units[g] / reference - 1) for g in range(1, len(units))}


def worst(found):
    """(output, percent) of the largest error by size; the lower output number on a tie."""
    if not found:
        raise RatioError("a mirror with no output has no worst output")
    output = max(sorted(found), key=lambda g: abs(found[g]))
    return output, found[output]


def slave_error(currents, units):
    """Percent error of output 2's current over output 1's, against their unit-count ratio."""
    if len(units) < 3:
        raise RatioError(f"a mirror of {len(units) - 1} output has no second output to set against the first")
    return 100 * (currents["d2"] / currents["d1"] * units[1] / units[2] - 1)


def predicted_sigma_pct(path, figure, corner=DESIGN_CORNER):
    """The sizing code's predicted sigma in percent, from its one row corner,figure,value,% in the predictions file."""
    value = post.prediction(path, corner, figure, "%", RatioError)
    if value <= 0:
        raise RatioError(f"{path}: {corner},{figure} = {value:g} is not positive")
    return value


def kit_sigma_pct(kind, width_nm, length_nm, units, output, gm_id, coefficients):
    """Sigma of one output's ratio error from the kit's mismatch terms, every unit drawn on its own."""
    unit = gm_id * mismatch.device_sigma_mv(width_nm / 1000, length_nm / 1000, gm_id, coefficients) / 10
    return unit * math.sqrt(1 / units[0] + 1 / units[output])


def report(text, cells_folder, coefficients_of, predictions=PREDICTIONS):
    """Printed figures of every mirror in the log, as (name, value) in order. The predictions are read only for a
    mirror in SIZED."""
    lines = []
    for suffix, found in sorted(figures(text).items()):
        table = params.read(Path(cells_folder) / f"mirror_{suffix}.toml")
        kind, width, length, units = mirror.check(table)
        found_errors = errors(found["currents"], units)
        output, value = worst(found_errors)
        lines.append((f"mirror_worst_pct_{suffix}", value))
        lines.append((f"mirror_worst_output_{suffix}", output))
        coefficients = coefficients_of(DEVICES[kind])
        for g, error in sorted(found_errors.items()):
            sigma = kit_sigma_pct(kind, width, length, units, g, found["gm_id"], coefficients)
            lines.append((f"mirror_error_pct_{suffix}_{g}", error))
            lines.append((f"mirror_sigma_kit_pct_{suffix}_{g}", sigma))
            lines.append((f"mirror_error_ratio_{suffix}_{g}", error / sigma))
        if suffix in SIZED:
            error = slave_error(found["currents"], units)
            sigma = predicted_sigma_pct(predictions, SIZED[suffix])
            lines.append((f"mirror_slave_error_pct_{suffix}", error))
            lines.append((f"mirror_sigma_sizing_pct_{suffix}", sigma))
            lines.append((f"mirror_sizing_ratio_{suffix}", error / sigma))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--predictions", type=Path, default=PREDICTIONS)
    known, rest = parser.parse_known_args(argv)
    return post.run("mirror_ratio", lambda text, cells: report(text, cells, mismatch.kit_parameters, known.predictions),
                    rest)


if __name__ == "__main__":
    sys.exit(main())
