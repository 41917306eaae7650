import math
import re
from pathlib import Path

from .. import kit, params
from ..devices import Capacitor

MODEL = "cap_cmim"
KEYS = ("generator", "name", "capacitance_ff")
RING = "b"
CAREA = r"(?ms)^\.LIB\s+cap_{}\s*$.*?^\.param\s+cap_carea\s*=\s*(\S+)"
CJSW = re.compile(r"(?m)^\.model\s+cmim_core\s+C\s*\(.*\bCJSW=(\S+?)\)")
PREFIXES = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}

# The kit's cmim PCell spaces its Vmim cuts 0.84 um apart and draws TopMetal1 0.42 um beyond the outer cuts
VMIM_SPACE = 840


class MimError(params.ParameterError):
    pass


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise MimError(f"the kit's {name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MimError(f"the kit's {name} = {text} is not a positive number")
    return value


def kit_terms(models=None, corner="typ"):
    """The kit's area term of cap_cmim in fF/um2 and its perimeter term in fF/um, at its capacitor corner.

    A corner's area term is written as a product, such as 0.9*1.5E-15."""
    models = Path(models) if models else kit.ngspice_models()
    try:
        corners = (models / "cornerCAP.lib").read_text()
        devices = (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise MimError(f"the kit's capacitor models can't be read: {error}") from None
    area, perimeter = re.search(CAREA.format(re.escape(corner)), corners), CJSW.search(devices)
    if not area or not perimeter:
        raise MimError(f"the kit's cap_{corner} cap_carea or CJSW of cmim_core is not found under {models}")
    carea = math.prod(_number("cap_carea", term) for term in area.group(1).split("*"))
    return carea * 1e15, _number("CJSW", perimeter.group(1)) * 1e15


def value_ff(width_um, length_um, models=None):
    """The kit's capacitance of one cap_cmim at the typical corner.

    The model takes l and w as numbers in um, so the area term is per um2 and the perimeter term per um of all four sides."""
    carea, cjsw = kit_terms(models)
    return carea * width_um * length_um + 2 * cjsw * (width_um + length_um)


def kit_ff(name):
    """A capacitance rule of the kit, such as cmim_minC = 1f, in fF."""
    text = str(kit.rules().get(name, ""))
    match = re.fullmatch(r"([0-9.eE+-]+)([afpn])", text)
    if not match:
        raise kit.KitError(f"the kit's rule {name} = {text!r} is not a capacitance")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def capacitance(table, where):
    for key in table:
        if key not in KEYS:
            raise MimError(f"{where}: {key} is not a parameter of a MIM capacitor ({', '.join(KEYS[2:])})")
    try:
        value = params.number(table, "capacitance_ff", where)
    except params.ParameterError as error:
        raise MimError(str(error)) from None
    if value < 0:
        raise MimError(f"{where}: capacitance_ff = {value} fF is negative")
    return value


def square_nm(value, where, subject=None):
    """The side in nm of the square cap_cmim nearest the value at the typical corner, on the kit's grid."""
    subject = subject or f"capacitance_ff = {value:g} fF"
    least, most = kit_ff("cmim_minC"), kit_ff("cmim_maxC")
    if value > most:
        raise MimError(f"{where}: {subject} is over the kit's largest cap_cmim, {most:g} fF (cmim_maxC)")
    if value < least:
        raise MimError(f"{where}: {subject} needs no unit, being under the kit's least cap_cmim, {least:g} fF (cmim_minC)")

    # carea s^2 + 4 cjsw s = value
    carea, cjsw = kit_terms()
    side_um = (-2 * cjsw + math.sqrt(4 * cjsw * cjsw + carea * value)) / carea
    grid = round(kit.rule("grid") * 1000)
    side = round(side_um * 1000 / grid) * grid
    least_side = round(kit.rule("cmim_minLW") * 1000)
    if side < least_side:
        raise MimError(f"{where}: {subject} needs no unit, since its square's side of {side / 1000:g} um is under "
                       f"the kit's least {least_side / 1000:g} um (cmim_minLW)")
    drawable = least_drawn_nm()
    if side < drawable:
        raise MimError(f"{where}: {subject} gives a square of {side / 1000:g} um, under the {drawable / 1000:g} um "
                       "that holds two rows of Vmim, so the kit's PCell would draw its TopMetal1 under TM1.a")
    return side


def least_drawn_nm():
    """The least side whose PCell holds two rows of Vmim; one row leaves its TopMetal1 narrower than TM1.a."""
    def nm(name):
        return round(kit.rule(name) * 1000)
    return 2 * nm("Mim_d") + 2 * nm("TV1_a") + VMIM_SPACE


def check(table):
    """The side in nm of the one square capacitor, or MimError."""
    where = f"mim_plain {table.get('name', '?')}"
    return square_nm(capacitance(table, where), where)


def ports(table):
    check(table)
    return ("p", "n", RING)


def netlist_devices(table):
    side = check(table)
    return [Capacitor("c", "p", "n", MODEL, side, side)]
