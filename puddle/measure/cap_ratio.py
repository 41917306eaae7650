import re
import sys
from pathlib import Path

from .. import params
from ..primitives import cap_array, mim_plain
from . import post

FIGURE = re.compile(r"(?m)^\s*(cap_ff|cap_plate_ff|cap_cross_ff)_(\w+?)\s*=\s*(\S+)\s*$")


class RatioError(ValueError):
    pass


def _number(name, text):
    return post.number(name, text, RatioError)


def figures(text):
    """{kind: {name: fF}} of the log; the last value printed under a name counts."""
    found = {"cap_ff": {}, "cap_plate_ff": {}, "cap_cross_ff": {}}
    for kind, name, number in FIGURE.findall(text):
        found[kind][name] = _number(f"{kind}_{name}", number)
    if not found["cap_ff"]:
        raise RatioError("the log holds no cap_ff figure")
    for name, value in found["cap_ff"].items():
        if value <= 0:
            raise RatioError(f"cap_ff_{name} = {value} is not positive, so a source's sense is swapped or a plate is open")
    return found


def arrays(cells_folder):
    """{cell: (unit side in nm, [(capacitor, units), ...])} of every capacitor array in the cells folder."""
    found = {}
    for path in sorted(Path(cells_folder).glob("*.toml")):
        table = params.read(path)
        if table.get("generator") == "cap_array":
            found[table["name"]] = cap_array.check(table)
    if not found:
        raise RatioError(f"{cells_folder} holds no capacitor array")
    return found


def suffix(cell):
    return cell.removeprefix("cap_")


def ratio_errors(capacitances, capacitors):
    """{capacitor: percent} of each capacitor after the first, its ratio to the first against the unit counts."""
    first, first_units = capacitors[0]
    errors = {}
    for name, units in capacitors[1:]:
        for each in (first, name):
            if each not in capacitances:
                raise RatioError(f"the log gives no cap_ff_{each}")
        errors[name] = 100 * (capacitances[first] / capacitances[name] / (first_units / units) - 1)
    return errors


def kit_unit_ff(side_um, models=None):
    """One unit's capacitance from the kit's area and perimeter terms at the typical corner."""
    try:
        return mim_plain.value_ff(side_um, side_um, models)
    except mim_plain.MimError as error:
        raise RatioError(str(error)) from None


def report(text, cells_folder, unit_of=kit_unit_ff):
    """Printed figures of every array in the log, as (name, value) in order.

    The log names each capacitor by its array and its own name, as cap_ff_c1_cintg_c1 for C1 of cap_c1_cintg."""
    found = figures(text)
    capacitance = found["cap_ff"]
    lines = []
    for cell, (side, capacitors) in arrays(cells_folder).items():
        tag = suffix(cell)
        names = [name for name, _ in capacitors]
        present = [name for name in names if f"{tag}_{name}" in capacitance]
        if not present:
            continue
        if len(present) != len(names):
            missing = sorted(set(names) - set(present))
            raise RatioError(f"the log gives {cell}'s {', '.join(present)} but not {', '.join(missing)}")
        mine = {name: capacitance[f"{tag}_{name}"] for name in names}

        errors = ratio_errors(mine, capacitors)
        for name, error in errors.items():
            lines.append((f"cap_ratio_error_pct_{tag}" if len(errors) == 1 else f"cap_ratio_error_pct_{tag}_{name}", error))
        for name, units in capacitors:
            lines.append((f"cap_unit_ff_{tag}_{name}", mine[name] / units))
            for plate in ("p", "n"):
                key = f"{tag}_{name}{plate}"
                if key not in found["cap_plate_ff"]:
                    raise RatioError(f"the log gives no cap_plate_ff_{key}")
                lines.append((f"cap_plate_pct_{key}", 100 * found["cap_plate_ff"][key] / mine[name]))
        for name in names[1:]:
            key = f"{tag}_{names[0]}_{name}"
            if key in found["cap_cross_ff"]:
                lines.append((f"cap_cross_pct_{key}", 100 * found["cap_cross_ff"][key] / mine[name]))
        lines.append((f"cap_unit_kit_ff_{tag}", unit_of(side / 1000)))
    if not lines:
        raise RatioError("the log gives no capacitor of any array in the cells folder")
    return lines


def main(argv=None):
    return post.run("cap_ratio", report, argv)


if __name__ == "__main__":
    sys.exit(main())
