import math
from pathlib import Path

from .. import params
from ..primitives import mim_plain

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "puddle.limits.toml"
INPUTS = ROOT / "sizing" / "inputs.toml"


class SizingError(ValueError):
    pass


class Infeasible(SizingError):
    pass


def read(path):
    try:
        return params.read(path)
    except params.ParameterError as error:
        raise SizingError(str(error)) from None


# TARGETS FROM THE LOCKED LIMITS
ROWS = {"f0_tuned": "MHz", "q": None, "lock_time": "us", "supply_current": "mA", "offset_residual": "mV", "area": "um2"}


def targets(path=LIMITS):
    """The locked rows the sizing aims at, and the locked corners."""
    limits = read(path)
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    for name, unit in ROWS.items():
        if name not in rows:
            raise SizingError(f"{path} has no {name} row")
        if rows[name].get("unit") != unit:
            raise SizingError(f"{path}: the {name} row's unit is {rows[name].get('unit')!r}, not {unit!r}")

    def bound(name, key):
        value = rows[name].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: the {name} row's {key} = {value!r} is not a number")
        return float(value)

    f0_low, f0_high = bound("f0_tuned", "min"), bound("f0_tuned", "max")
    q_low, q_high = bound("q", "min"), bound("q", "max")
    corners = []
    for corner in limits.get("corner", []):
        if not {"name", "process", "temp", "vdd"} <= set(corner):
            raise SizingError(f"{path}: corner {corner!r} lacks a name, process, temp or vdd")
        corners.append({"name": corner["name"], "process": corner["process"], "temp": corner["temp"],
                        "vdd": corner["vdd"], "cap": corner.get("cap", "typ")})
    if not corners:
        raise SizingError(f"{path} lists no corner")
    return {
        "f0_hz": (f0_low + f0_high) / 2 * 1e6,
        "f0_pct": 100 * (f0_high - f0_low) / (f0_high + f0_low),
        "q": (q_low + q_high) / 2,
        "q_range": (q_low, q_high),
        "lock_time_s": bound("lock_time", "max") * 1e-6,
        "supply_a": bound("supply_current", "max") * 1e-3,
        "offset_mv": bound("offset_residual", "max"),
        "area_um2": bound("area", "max"),
        "corners": corners,
    }


# THE PLAN'S INPUTS
NUMBERS = ("fclk_hz", "cycle_periods", "slave_over_master", "master_units", "margin_v", "vcm_window_least_mv",
           "gain_least", "gain_cells", "vtune_span_v", "loop_margin_aim_deg", "lock_time_aim_us",
           "block_area_before_routing_um2", "extraction_allowance_pct", "lag_budget_deg", "error_amplifier_gain_db",
           "input_vpp", "input_over_f0", "pair_length_um", "unit_width_most_um", "cascode_share",
           "cascode_peak_factor", "cmfb_share", "cmfb_sense_units", "unit_um", "cm_load_units", "cm_load_unit_w_um",
           "cm_load_unit_l_um", "storage_units", "plate_top", "plate_bottom", "cap_sigma_um", "c1_fraction_step",
           "t2_edge_ns", "injection_mv")
LISTS = ("n", "vref_mv", "unit_widths_um", "tail_lengths_um", "tail_gm_ids", "tail_scales", "integrating_units")
GROUPS = ("fold", "pcascode", "ncascode", "sink")


def inputs(path=INPUTS):
    table = read(path)
    for key in NUMBERS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"{path}: {key} = {value!r} is not a number of zero or more")
    for key in LISTS:
        value = table.get(key)
        if not isinstance(value, list) or not value or not all(
                isinstance(each, (int, float)) and not isinstance(each, bool) and math.isfinite(each) and each > 0
                for each in value):
            raise SizingError(f"{path}: {key} = {value!r} is not a list of positive numbers")
    if any(each != round(each) for each in table["n"]):
        raise SizingError(f"{path}: n = {table['n']!r} is not a list of whole periods")
    if not 0 < table["c1_fraction_step"] <= 1:
        raise SizingError(f"{path}: c1_fraction_step = {table['c1_fraction_step']!r} is not a part of one unit")
    if not isinstance(table.get("design_corner"), str):
        raise SizingError(f"{path}: design_corner is not a corner's name")
    stacks = table.get("stack")
    if not isinstance(stacks, list) or not stacks:
        raise SizingError(f"{path}: no [[stack]] set of group lengths is given")
    for stack in stacks:
        if not isinstance(stack.get("name"), str) or not stack["name"]:
            raise SizingError(f"{path}: a [[stack]] set has no name")
        for group in GROUPS:
            entry = stack.get(group)
            if not isinstance(entry, dict):
                raise SizingError(f"{path}: stack {stack['name']} gives no {group}")
            for key in ("length_um", "gm_id"):
                value = entry.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise SizingError(f"{path}: stack {stack['name']} {group} {key} = {value!r} is not a positive number")
    for block in table.get("block", []):
        if not isinstance(block.get("name"), str) or not isinstance(block.get("area_um2"), (int, float)):
            raise SizingError(f"{path}: block {block!r} lacks a name or an area")
    return table


# KIT CAPACITORS
def unit_cap(side_um, cap_corner, models=None):
    """One cap_cmim unit in F at the kit's capacitor corner, area and perimeter terms."""
    try:
        carea, cjsw = mim_plain.kit_terms(models, cap_corner)
    except mim_plain.MimError as error:
        raise SizingError(str(error)) from None
    return (carea * side_um ** 2 + cjsw * 4 * side_um) * 1e-15
