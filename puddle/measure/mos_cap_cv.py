import re
import sys
from pathlib import Path

from .. import kit, params
from ..primitives import mos_cap
from . import post

POINTS = ("0v", "0v3", "vcm", "1v2")
FIGURE = re.compile(r"(?m)^\s*cgate_ff_(\w+?)_(0v|0v3|vcm|1v2)\s*=\s*(\S+)\s*$")
VCM = re.compile(r"(?m)^\s*cgate_vcm_v_(\w+)\s*=\s*(\S+)\s*$")
TOXO = re.compile(r"(?ms)^\.model\s+sg13g2_lv_nmos_psp\s.*?\btoxo\s*=\s*'?([^'\s*]+)")
MODEL_FILE = "sg13g2_moslv_parm.lib"
EPS_SIO2 = 3.9 * 8.8541878128e-12
VCM_TOLERANCE_V = 0.001
ROUNDING_V = 1e-9
CURVE_HEADER = ["vg_v", "cgate_ff"]
LEAST_CURVE_POINTS = 2


class CvError(ValueError):
    pass


def _number(name, text):
    return post.number(name, text, CvError)


def figures(text):
    """({suffix: {point: fF}}, {suffix: vcm}) of the log; the last value printed under a name counts."""
    capacitance, vcm = {}, {}
    for suffix, point, number in FIGURE.findall(text):
        value = _number(f"cgate_ff_{suffix}_{point}", number)
        if value <= 0:
            raise CvError(f"cgate_ff_{suffix}_{point} = {value} is not positive, so the gate's source is swapped or open")
        capacitance.setdefault(suffix, {})[point] = value
    for suffix, number in VCM.findall(text):
        vcm[suffix] = _number(f"cgate_vcm_v_{suffix}", number)
    if not capacitance:
        raise CvError("the log holds no cgate_ff figure")
    return capacitance, vcm


def capacitors(cells_folder):
    """{cell: (table, width nm, length nm, fingers)} of every MOS capacitor in the cells folder."""
    found = {}
    for path in sorted(Path(cells_folder).glob("*.toml")):
        table = params.read(path)
        if table.get("generator") == "mos_cap":
            found[table["name"]] = (table, *mos_cap.check(table))
    if not found:
        raise CvError(f"{cells_folder} holds no MOS capacitor")
    return found


def curve(text, where="the curve"):
    """(gate voltages, fF) of a curve file that the bench wrote, in rising gate voltage."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != CURVE_HEADER:
        raise CvError(f"{where} has no header line {' '.join(CURVE_HEADER)}")
    voltages, values = [], []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 2:
            raise CvError(f"line {number} of {where} is not a gate voltage and a capacitance")
        voltages.append(_number(f"line {number} of {where}", words[0]))
        values.append(_number(f"line {number} of {where}", words[1]))
    if len(voltages) < LEAST_CURVE_POINTS:
        raise CvError(f"{where} holds too few points ({len(voltages)}) for a curve")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise CvError(f"the gate voltages of {where} do not rise")
    return voltages, values


def suffix(cell):
    return cell.removeprefix("mos_cap_")


def kit_cox_ff_per_um2(models=None):
    """Oxide capacitance of sg13_lv_nmos from the toxo of the kit's PSP model card, at the typical corner."""
    models = Path(models) if models else kit.ngspice_models()
    try:
        text = (models / MODEL_FILE).read_text()
    except OSError as error:
        raise CvError(f"the kit's MOS models can't be read: {error}") from None
    found = TOXO.search(text)
    if not found:
        raise CvError(f"no toxo of sg13g2_lv_nmos_psp is found in {models / MODEL_FILE}")
    thickness = _number("toxo", found.group(1))
    if thickness <= 0:
        raise CvError(f"toxo = {thickness} is not positive")
    return EPS_SIO2 / thickness * 1e15 / 1e12


def report(text, cells_folder, cox_of=kit_cox_ff_per_um2):
    """Printed figures of every MOS capacitor in the log, as (name, value) in order."""
    capacitance, vcm = figures(text)
    lines = []
    for cell, (table, width, length, count) in capacitors(cells_folder).items():
        name = suffix(cell)
        if name not in capacitance:
            continue
        missing = [point for point in POINTS if point not in capacitance[name]]
        if missing:
            raise CvError(f"the log lacks {', '.join(f'cgate_ff_{name}_{point}' for point in missing)}")
        if name not in vcm:
            raise CvError(f"the log gives no cgate_vcm_v_{name}, so the bench's vcm is unknown")
        if abs(vcm[name] - table["vg_v"]) > VCM_TOLERANCE_V + ROUNDING_V:
            raise CvError(f"the bench took vcm = {vcm[name]:g} V for {cell}, whose cell file asks vg_v = {table['vg_v']:g} V")

        area = count * width * length / 1e6
        at_vcm = capacitance[name]["vcm"]
        lines.append((f"mos_cap_value_ratio_{name}", at_vcm / table["capacitance_ff"]))
        lines.append((f"mos_cap_ff_per_um2_{name}", at_vcm / area))
        lines.append((f"mos_cap_kit_cox_ff_{name}", cox_of() * area))
    if not lines:
        raise CvError("the log gives no MOS capacitor of the cells folder")
    return lines


def main(argv=None):
    return post.run("mos_cap_cv", report, argv)


if __name__ == "__main__":
    sys.exit(main())
