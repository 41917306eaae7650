import math
import re
from pathlib import Path

from . import kit

LIBRARY = "sg13g2_moslv_mismatch.lib"
TERMS = ("delvto", "factuo", "dw", "dl")


class MismatchError(ValueError):
    pass


def kit_parameters(device="sg13g2_lv_nmos", path=None):
    """The kit's mismatch coefficients of one device: delvto in V um, factuo in um, dw and dl in m."""
    path = Path(path) if path else kit.ngspice_models() / LIBRARY
    if not path.is_file():
        raise MismatchError(f"the kit's mismatch library {path} is missing")
    found = {}
    for term in TERMS:
        match = re.search(rf"(?im)^\s*\.param\s+{device}_{term}_mm\s*=\s*(\S+)", path.read_text())
        if not match:
            raise MismatchError(f"{path} gives no {device}_{term}_mm")
        try:
            found[term] = float(match[1])
        except ValueError:
            raise MismatchError(f"{path}: {device}_{term}_mm = {match[1]!r} is not a number") from None
        if found[term] < 0:
            raise MismatchError(f"{path}: {device}_{term}_mm = {match[1]} is negative")
    return found


def device_sigma_mv(w_um, l_um, gm_over_id, coefficients):
    """Input-referred sigma of one kit instance: threshold, mobility, width and length terms, as the model draws them."""
    if w_um <= 0 or l_um <= 0 or gm_over_id <= 0:
        raise MismatchError(f"w = {w_um} um, l = {l_um} um and gm/Id = {gm_over_id} must all be positive")
    area = w_um * l_um
    threshold = coefficients["delvto"] / math.sqrt(area)
    current = math.hypot(coefficients["factuo"] / math.sqrt(area), coefficients["dw"] / (w_um * 1e-6), coefficients["dl"] / (l_um * 1e-6))
    return 1000 * math.hypot(threshold, current / gm_over_id)


def pair_sigma_mv(w_um, l_um, units_per_side, gm_over_id, coefficients):
    """Sigma of a pair's input offset, each side the mean of its units, every unit drawn on its own."""
    if units_per_side < 1:
        raise MismatchError(f"{units_per_side} units a side is no pair")
    return math.sqrt(2 / units_per_side) * device_sigma_mv(w_um, l_um, gm_over_id, coefficients)


def pelgrom_mv(w_um, l_um, units_per_side, coefficients):
    """The threshold term alone, A_VT / sqrt(W L) over the whole side, times sqrt 2 for the pair."""
    if w_um <= 0 or l_um <= 0 or units_per_side < 1:
        raise MismatchError(f"w = {w_um} um, l = {l_um} um and {units_per_side} units a side make no pair")
    return 1000 * math.sqrt(2) * coefficients["delvto"] / math.sqrt(w_um * l_um * units_per_side)
