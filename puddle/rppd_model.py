import math
import re
from pathlib import Path

from . import kit

MODEL_LIBRARY = "resistors_mod.lib"
MISMATCH_LIBRARY = "resistors_mod_mismatch.lib"
CORNER_LIBRARY = "cornerRES.lib"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ModelError(ValueError):
    pass


def _read(name, folder):
    path = Path(folder or kit.ngspice_models()) / name
    if not path.is_file():
        raise ModelError(f"the kit's model library {path} is missing")
    return path, path.read_text()


def _block(path, text, start, end):
    match = re.search(rf"(?ims)^{start}(.*?)^{end}", text)
    if not match:
        raise ModelError(f"{path} has no block from {start!r} to {end!r}")
    return match[1]


def _value(path, block, pattern, what):
    match = re.search(pattern, block)
    if not match:
        raise ModelError(f"{path} gives no {what} for rppd")
    value = float(match[1])
    if not math.isfinite(value) or value < 0:
        raise ModelError(f"{path}: {what} of rppd = {match[1]} is not a finite, non-negative number")
    return value


def _term(name):
    return rf"(?im)(?<![\w.]){name}\s*=\s*{NUMBER}"


def kit_parameters(corner="res_typ", folder=None):
    """The rppd terms that set a straight unit's resistance and mismatch, in um, ohm and percent."""
    path, text = _read(CORNER_LIBRARY, folder)
    section = _block(path, text, rf"\.lib\s+{corner}\s*$", rf"\.endl\s+{corner}\b")
    found = {"rsh": _value(path, section, _term("rsh_rppd"), f"rsh_rppd in {corner}")}

    path, text = _read(MODEL_LIBRARY, folder)
    subckt = _block(path, text, r"\.subckt\s+rppd\b", r"\.ends\s+rppd\b")
    found["instance_dw_um"] = 1e6 * _value(path, subckt, rf"(?im)\bweff\s*=\s*w\s*\+\s*{NUMBER}", "weff - w")
    found["model_dw_um"] = _value(path, subckt, _term("xw"), "xw")
    found["contact_ohm_um"] = 1e6 * _value(path, subckt, _term("rzspec"), "rzspec")

    path, text = _read(MISMATCH_LIBRARY, folder)
    subckt = _block(path, text, r"\.subckt\s+rppd\b", r"\.ends\s+rppd\b")
    for term in ("smm_rsh", "smm_w", "smm_l"):
        found[term] = _value(path, subckt, _term(term), term)
    return found


def _sizes(w_um, l_um):
    if not (w_um > 0 and l_um > 0):
        raise ModelError(f"a unit of w = {w_um} um and l = {l_um} um has no size")


def body_ohm(w_um, l_um, model):
    """Sheet resistance times squares, on the width the subcircuit and the model both widen."""
    _sizes(w_um, l_um)
    return model["rsh"] * l_um / (w_um + model["instance_dw_um"] + model["model_dw_um"])


def unit_ohm(w_um, l_um, model):
    """The body and one contact term at each end; lhead enters only the parasitic capacitance."""
    return body_ohm(w_um, l_um, model) + 2 * model["contact_ohm_um"] / w_um


def unit_sigma_pct(w_um, l_um, model):
    """Relative sigma of one unit: the r3_cmc local terms on the instance's w and l, diluted by the contacts.

    The model draws rsh by smm_rsh / sqrt(w l), the effective width by smm_w / sqrt(l) and the
    effective length by smm_l / sqrt(w), with w = w_drawn + weff offset and l = l_drawn.
    """
    _sizes(w_um, l_um)
    width = w_um + model["instance_dw_um"]
    sheet = model["smm_rsh"] / math.sqrt(width * l_um)
    across = 100 * model["smm_w"] / math.sqrt(l_um) / (width + model["model_dw_um"])
    along = 100 * model["smm_l"] / math.sqrt(width) / l_um
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2) * body_ohm(w_um, l_um, model) / unit_ohm(w_um, l_um, model)


def span_sigma_pct(unit_sigma, spanned, units):
    """Sigma of the error of a span of m units against m / N, every unit drawn on its own: sigma_u sqrt((N - m) / (N m))."""
    if not 0 < spanned <= units:
        raise ModelError(f"a span of {spanned} units is not inside a string of {units}")
    return unit_sigma * math.sqrt((units - spanned) / (units * spanned))
