import re
import sys
from pathlib import Path

from .. import params
from ..primitives import mim_pair, mim_plain
from . import post

FIGURE = re.compile(r"(?m)^\s*(mim_ff|mim_ref_ff|mim_plate_ff|mim_cross_ff)_(\w+?)\s*=\s*(\S+)\s*$")
KINDS = ("mim_ff", "mim_ref_ff", "mim_plate_ff", "mim_cross_ff")


class MimValueError(ValueError):
    pass


def _number(name, text):
    return post.number(name, text, MimValueError)


def figures(text):
    """{kind: {name: fF}} of the log; the last value printed under a name counts."""
    found = {kind: {} for kind in KINDS}
    for kind, name, number in FIGURE.findall(text):
        found[kind][name] = _number(f"{kind}_{name}", number)
    if not found["mim_ff"]:
        raise MimValueError("the log holds no mim_ff figure")
    for kind in ("mim_ff", "mim_ref_ff"):
        for name, value in found[kind].items():
            if value <= 0:
                raise MimValueError(f"{kind}_{name} = {value} is not positive, so a source's sense is swapped or a plate is open")
    return found


def capacitors(cells_folder):
    """{cell: (tag, unit side in nm, [(capacitor, units), ...])} of every plain and paired MIM cell.

    A cell mim_TAG names its capacitor TAG, or TAGa and TAGb for a pair."""
    found = {}
    for path in sorted(Path(cells_folder).glob("*.toml")):
        table = params.read(path)
        tag = table["name"].removeprefix("mim_")
        if table.get("generator") == "mim_plain":
            found[table["name"]] = (tag, mim_plain.check(table), [(tag, 1)])
        elif table.get("generator") == "mim_pair":
            found[table["name"]] = (tag, mim_pair.check(table), [(f"{tag}a", 2), (f"{tag}b", 2)])
    if not found:
        raise MimValueError(f"{cells_folder} holds no plain or paired MIM cell")
    return found


def report(text, cells_folder, unit_of=mim_plain.value_ff):
    """Printed figures of every MIM cell in the log, as (name, value) in order."""
    found = figures(text)
    capacitance = found["mim_ff"]
    lines = []
    for cell, (tag, side, listed) in capacitors(cells_folder).items():
        names = [name for name, _ in listed]
        present = [name for name in names if name in capacitance]
        if not present:
            continue
        if len(present) != len(names):
            missing = sorted(set(names) - set(present))
            raise MimValueError(f"the log gives {cell}'s {', '.join(present)} but not {', '.join(missing)}")
        if tag not in found["mim_ref_ff"]:
            raise MimValueError(f"the log gives no mim_ref_ff_{tag}, the bare cap_cmim of {cell}")
        reference = found["mim_ref_ff"][tag]

        for name, units in listed:
            lines.append((f"mim_value_{name}", capacitance[name] / reference))
            lines.append((f"mim_unit_ff_{name}", capacitance[name] / units))
            for plate in ("p", "n"):
                key = f"{name}{plate}"
                if key not in found["mim_plate_ff"]:
                    raise MimValueError(f"the log gives no mim_plate_ff_{key}")
                lines.append((f"mim_plate_pct_{key}", 100 * found["mim_plate_ff"][key] / capacitance[name]))
        if len(names) == 2:
            first, second = names
            lines.append((f"mim_ratio_error_pct_{tag}", 100 * (capacitance[first] / capacitance[second] - 1)))
            key = f"{first}_{second}"
            if key in found["mim_cross_ff"]:
                lines.append((f"mim_cross_pct_{key}", 100 * found["mim_cross_ff"][key] / capacitance[second]))
        lines.append((f"mim_model_unit_ff_{tag}", reference / listed[0][1]))
        lines.append((f"mim_kit_unit_ff_{tag}", unit_of(side / 1000, side / 1000)))
    if not lines:
        raise MimValueError("the log gives no capacitor of any plain or paired MIM cell in the cells folder")
    return lines


def main(argv=None):
    return post.run("mim_value", report, argv)


if __name__ == "__main__":
    sys.exit(main())
