import math
import re
import sys
from pathlib import Path

from .. import kit, params
from ..primitives import mim_pair
from . import cap_ratio, post

FIGURE = re.compile(r"(?m)^\s*cap_sigma_ff_(\w+)\s*=\s*(\S+)\s*$")
LIBRARY = "capacitors_mod_mismatch.lib"
SUBCIRCUIT = re.compile(r"(?msi)^\.subckt\s+cap_cmim\b.*?^\.ends\s+cap_cmim\b")
ENABLED = re.compile(r"(?mi)^\.param\s+mm_ok\s*=\s*1\s*$")
TERM = re.compile(r"(?mi)^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,\s*(.*)\)'\s*$")
GATED = re.compile(r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*([^()\s]+)\s*\)")
SCALE = re.compile(r"(?i)\bscale\s*=\s*'([^']*)'")
AREA_LAW = re.compile(r"\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*([^()]+)\)\)")


class SigmaError(ValueError):
    pass


def _number(name, text):
    value = post.number(name, text, SigmaError)
    if value <= 0:
        raise SigmaError(f"{name} = {text} is not positive")
    return value


def figures(text):
    """{SUFFIX_NAME: fF} of the log; the last value printed under a name counts."""
    found = {}
    for key, number in FIGURE.findall(text):
        found[key] = post.number(f"cap_sigma_ff_{key}", number, SigmaError)
    if not found:
        raise SigmaError("the log holds no cap_sigma_ff figure")
    for key, value in found.items():
        if value <= 0:
            raise SigmaError(f"cap_sigma_ff_{key} = {value} is not positive, so a source's sense is swapped or a plate is open")
    return found


def kit_term(models=None):
    """The sigma of the kit's cap_cmim draw g and the factor k of its law 1 + (g - 1) / sqrt(l w k), l and w in m."""
    path = (Path(models) if models else kit.ngspice_models()) / LIBRARY
    try:
        text = path.read_text()
    except OSError as error:
        raise SigmaError(f"the kit's capacitor mismatch library can't be read: {error}") from None
    block = SUBCIRCUIT.search(text)
    if not block:
        raise SigmaError(f"{path} holds no cap_cmim subcircuit")
    block = block.group(0)
    if not ENABLED.search(block):
        raise SigmaError(f"{path}: cap_cmim does not set mm_ok = 1 by default, so its mismatch term may be off")

    # agauss(nominal, variation, count) draws variation / count per sigma
    term = TERM.search(block)
    if not term:
        raise SigmaError(f"{path}: cap_cmim's cap_carea_mm is not an agauss about 1")
    gated = GATED.fullmatch(term.group(2).strip())
    count = _number("the agauss sigma count", gated.group(1) if gated else term.group(2))
    variation = _number("the agauss variation", term.group(1))

    factors = set()
    for expression in SCALE.findall(block):
        law = AREA_LAW.fullmatch(re.sub(r"\s+", "", expression))
        if not law:
            raise SigmaError(f"{path}: cap_cmim's scale {expression!r} is not 1 + (cap_carea_mm - 1) / sqrt(l w k)")
        factors.add(law.group(1))
    if len(factors) != 1:
        raise SigmaError(f"{path}: cap_cmim gives {len(factors)} area laws where one is expected")
    return variation / count, _number("the area law's factor", factors.pop())


def unit_sigma_pct(side_um, models=None):
    """Sigma of one square unit's capacitance, in percent, from the kit's term."""
    sigma, factor = kit_term(models)
    return 100 * sigma / math.sqrt((side_um * 1e-6) ** 2 * factor)


def ratio_sigma_pct(unit_sigma, first_units, units):
    """Sigma of the ratio of two capacitors, each the sum of its units, every unit drawn on its own."""
    if first_units < 1 or units < 1:
        raise SigmaError(f"{first_units} and {units} units make no ratio")
    return unit_sigma * math.sqrt(1 / first_units + 1 / units)


def matched(cells_folder):
    """{cell: (unit side in nm, [(capacitor, units), ...])} of every unit array and cross-coupled pair in the cells folder."""
    found = cap_ratio.arrays(cells_folder)
    for path in sorted(Path(cells_folder).glob("*.toml")):
        table = params.read(path)
        if table.get("generator") == "mim_pair":
            units = {}
            for _, _, name in mim_pair.SITES:
                units[name] = units.get(name, 0) + 1
            found[table["name"]] = (mim_pair.check(table), sorted(units.items()))
    return found


def report(text, cells_folder, unit_sigma_of=unit_sigma_pct):
    """Printed figures of every array in the log, as (name, value) in order."""
    capacitance = figures(text)
    lines = []
    claimed = set()
    for cell, (side, capacitors) in matched(cells_folder).items():
        keys = {name: f"{cap_ratio.suffix(cell)}_{name}" for name, _ in capacitors}
        present = [name for name, key in keys.items() if key in capacitance]
        if not present:
            continue
        if len(present) != len(keys):
            missing = sorted(set(keys) - set(present))
            raise SigmaError(f"the log gives {cell}'s {', '.join(present)} but not {', '.join(missing)}")
        if len(capacitors) < 2:
            raise SigmaError(f"{cell} holds one capacitor, so it has no ratio")
        claimed.update(keys.values())

        errors = cap_ratio.ratio_errors({name: capacitance[key] for name, key in keys.items()}, capacitors)
        unit_sigma = unit_sigma_of(side / 1000)
        first_units = capacitors[0][1]
        for name, units in capacitors[1:]:
            tail = cap_ratio.suffix(cell) if len(errors) == 1 else f"{cap_ratio.suffix(cell)}_{name}"
            sigma = ratio_sigma_pct(unit_sigma, first_units, units)
            lines += [
                (f"cap_sigma_error_pct_{tail}", errors[name]),
                (f"cap_sigma_kit_pct_{tail}", sigma),
                (f"cap_sigma_ratio_{tail}", errors[name] / sigma),
            ]

    stray = sorted(set(capacitance) - claimed)
    if stray:
        raise SigmaError(f"the log gives cap_sigma_ff_{', cap_sigma_ff_'.join(stray)}, which name no capacitor of an array in {cells_folder}")
    return lines


def main(argv=None):
    return post.run("cap_sigma", report, argv)


if __name__ == "__main__":
    sys.exit(main())
