import copy
import math
from dataclasses import dataclass
from functools import cache

import klayout.db as db

from .. import kit, layout, params
from ..devices import MOS_KINDS
from ..draw import Canvas
from ..primitives import cap_array, guard_ring
from ..primitives.cc_pair import FINGER_GRID_NM, LEAST_FINGER_UM
from ..primitives.cap_array_layout import BUS, BUS_SPACE, LINE_SPACE, RING_CLEARANCE, Unit, pitch

BLOCK_LIMIT_UM2 = 30000.0


class AreaError(ValueError):
    pass


@dataclass(frozen=True)
class ArrayArea:
    rows: int
    columns: int
    sites: int
    dummy_sites: int
    pitch_um: float
    core_um2: float
    width_um: float
    height_um: float
    total_um2: float


@dataclass(frozen=True)
class BlockTotal:
    total_um2: float
    limit_um2: float
    margin_um2: float
    largest: str
    largest_um2: float
    miss: bool


@cache
def unit_extent(side):
    """The site pitch, how far the unit's plates reach past its MIM (left, bottom, right, top)
    and how far its bottom plate reaches to the left, where the layout starts the buses, all in nm."""
    unit = Unit(Canvas("area_unit"), side)
    plates = (unit.bottom, unit.top)
    reach = (max(max(unit.mim.left - plate.left for plate in plates), 0),
             max(max(unit.mim.bottom - plate.bottom for plate in plates), 0),
             max(max(plate.right - unit.mim.right for plate in plates), 0),
             max(max(plate.top - unit.mim.top for plate in plates), 0))
    return pitch(unit), reach, unit.mim.left - unit.bottom.left


@cache
def ring_extent():
    """How far the drawn ptap ring, its implant included, reaches past its inner box (left, bottom, right, top), in nm."""
    canvas = Canvas("area_ring")
    inner = db.Box(0, 0, 100000, 100000)
    guard_ring.draw(canvas, inner, "ptap", label=cap_array.DUMMY, devices_inside=False)
    outer = canvas.top.bbox()
    return (inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)


def array_area(counts, unit_um=10.0):
    """Bounding box of a cap_cmim unit array as cap_array_layout draws it."""
    if not isinstance(counts, (list, tuple)):
        raise AreaError(f"counts = {counts!r} must list the units of each capacitor")
    table = {"generator": "cap_array", "name": "area", "unit_um": unit_um,
             "capacitors": [{"name": f"c{k + 1}", "units": units} for k, units in enumerate(counts)]}
    try:
        side, found = cap_array.check(table)
    except cap_array.ArrayError as error:
        raise AreaError(str(error)) from None
    sites = cap_array.pattern([units for _, units in found])
    rows, columns = len(sites), len(sites[0])
    dummies = sum(label is None for row in sites for label in row)

    # ARRAY OF MIM
    step, (left, bottom, right, top), bottom_plate_left = unit_extent(side)
    span_x = (columns - 1) * step + side
    span_y = (rows - 1) * step + side

    # BUSES
    # One bus per capacitor and one for the dummies, on TopMetal1 above and on Metal5 to the left
    buses = len(found) + 1
    bus_band = LINE_SPACE + buses * BUS + (buses - 1) * BUS_SPACE
    left = max(left, bottom_plate_left + bus_band)
    top = max(top, bus_band)

    # GUARD RING
    ring = ring_extent()
    width = span_x + left + right + 2 * RING_CLEARANCE + ring[0] + ring[2]
    height = span_y + bottom + top + 2 * RING_CLEARANCE + ring[1] + ring[3]

    return ArrayArea(rows=rows, columns=columns, sites=rows * columns, dummy_sites=dummies,
                     pitch_um=step / 1000, core_um2=rows * columns * step * step / 1e6,
                     width_um=width / 1000, height_um=height / 1000, total_um2=width * height / 1e6)


def area_of(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AreaError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value):
        raise AreaError(f"{where} = {value} is not a finite number")
    if value < 0:
        raise AreaError(f"{where} = {value} is negative")
    return float(value)


def block_total(parts, limit=BLOCK_LIMIT_UM2):
    """Sum of the parts' areas against the block's limit, with the largest part; parts are (name, area_um2)."""
    limit = area_of(limit, "area limit")
    if limit == 0:
        raise AreaError("area limit = 0 um2 must be positive")
    if not isinstance(parts, (list, tuple)) or not parts:
        raise AreaError(f"parts = {parts!r} must list each part as (name, area_um2)")

    areas = []
    for k, part in enumerate(parts):
        if not isinstance(part, (list, tuple)) or len(part) != 2:
            raise AreaError(f"parts[{k}] = {part!r} must be (name, area_um2)")
        name, value = part
        if not isinstance(name, str) or not name:
            raise AreaError(f"parts[{k}] has name {name!r}, which is not a name")
        areas.append((name, area_of(value, f"area of {name}")))

    total = sum(value for _, value in areas)
    largest, largest_um2 = max(areas, key=lambda part: part[1])
    return BlockTotal(total_um2=total, limit_um2=limit, margin_um2=limit - total,
                      largest=largest, largest_um2=largest_um2, miss=total > limit)


# DRAWN OUTLINES
SCRATCH = "area_scratch"
_outlines = {}


@dataclass(frozen=True)
class Outline:
    width_um: float
    height_um: float
    area_um2: float


def _frozen(value):
    """A hashable copy that keeps each value's type, so 2, 2.0 and True are different tables, as the generators see them."""
    if isinstance(value, dict):
        return ("dict", tuple(sorted(((_frozen(key), _frozen(item)) for key, item in value.items()), key=repr)))
    if isinstance(value, (list, tuple)):
        return (type(value).__name__, tuple(_frozen(item) for item in value))
    return (type(value).__name__, repr(value))


def _part(table, generator):
    name = table.get("name")
    if isinstance(name, str) and name:
        return f"{generator} {name}"
    keys = ", ".join(f"{key} = {value!r}" for key, value in table.items() if key not in ("generator", "name"))
    return f"{generator} ({keys})"


def _draw(generator, table):
    """The outline, or the generator's refusal without its scratch name."""
    scratch = copy.deepcopy(table)
    scratch["name"] = SCRATCH
    try:
        canvas = layout.GENERATORS[generator].build(scratch)
    except ValueError as error:
        return str(error).removeprefix(f"{generator} {SCRATCH}: ")

    # The cell lives only as long as its canvas
    box = canvas.top.bbox()
    if box.empty():
        return "the generator drew nothing"
    return Outline(width_um=box.width() / 1000, height_um=box.height() / 1000, area_um2=box.width() * box.height() / 1e6)


def drawn(table):
    """The bounding box of one cell intent table (as in cells/NAME.toml) drawn by the project's layout generator,
    guard ring and implants included; no file is written.

    Outlines and refusals are kept by the table's content, its name left out, so a part drawn again costs a
    look-up. A refusal raises AreaError naming the part."""
    if not isinstance(table, dict):
        raise AreaError(f"table = {table!r} is not a cell intent table")
    generator = table.get("generator")
    if not isinstance(generator, str) or generator not in layout.GENERATORS:
        raise AreaError(f"{_part(table, 'part')}: generator {generator!r} is none of {', '.join(layout.GENERATORS)}")

    key = _frozen({key: value for key, value in table.items() if key != "name"})
    if key not in _outlines:
        # A kit that can't be read is not the part's fault, so that failure is not kept
        try:
            _outlines[key] = _draw(generator, table)
        except kit.KitError as error:
            raise AreaError(f"{_part(table, generator)}: {error}") from None
    found = _outlines[key]
    if isinstance(found, str):
        raise AreaError(f"{_part(table, generator)}: {found}")
    return found


# PARTS BY KIND
def _listed(values):
    return list(values) if isinstance(values, (list, tuple)) else values


def pair_group(unit_w_um, unit_l_um, units_per_side):
    """A cross-coupled nmos pair (cc_pair) of units_per_side units a side: 2, or an even count of 4 or more."""
    return drawn({"generator": "cc_pair", "unit_w_um": unit_w_um, "unit_l_um": unit_l_um, "units_per_side": units_per_side})


def device_group(device, unit_w_um, unit_l_um, units):
    """Matched devices of one kind, nmos or pmos, as the mirror generator draws them: a row of equal units with a
    dummy at each end, units counting each device's units. The generator takes at least two devices and at most
    one odd count, so two equal cascodes of 3 units are refused; 0.3 um <= unit_w_um <= 10 um, see split()."""
    return drawn({"generator": "mirror", "device": device, "unit_w_um": unit_w_um, "unit_l_um": unit_l_um,
                  "units": _listed(units)})


def unit_array(counts, unit_um, ring):
    """A common-centroid cap_cmim array (cap_array) of square units of unit_um, one count per capacitor and at
    most one odd count, in a dummy ring that is full or half."""
    if not isinstance(counts, (list, tuple)):
        raise AreaError(f"counts = {counts!r} must list the units of each capacitor")
    return drawn({"generator": "cap_array", "unit_um": unit_um, "dummy_ring": ring,
                  "capacitors": [{"name": f"c{k + 1}", "units": units} for k, units in enumerate(counts)]})


def plain_cap(capacitance_ff):
    """One square cap_cmim (mim_plain) of the value at the typical corner, from the kit's 1 fF to its 8 pF."""
    return drawn({"generator": "mim_plain", "capacitance_ff": capacitance_ff})


def cap_pair(capacitance_ff):
    """Two matched cap_cmim of the value each, drawn as four square units on crossed diagonals (mim_pair)."""
    return drawn({"generator": "mim_pair", "capacitance_ff": capacitance_ff})


def gate_cap(capacitance_ff, vg_v, unit_w_um, unit_l_um):
    """An nmos gate capacitor (mos_cap) of the value at gate voltage vg_v, in fingers of unit_w_um by unit_l_um.

    The finger's capacitance comes from the committed gm/Id table of sg13_lv_nmos at tt_27, so unit_l_um must be
    one of its lengths (0.5, 1, 2, 4 and 8 um) and vg_v inside its span; at most 64 fingers."""
    return drawn({"generator": "mos_cap", "capacitance_ff": capacitance_ff, "vg_v": vg_v,
                  "unit_w_um": unit_w_um, "unit_l_um": unit_l_um})


# UNITS OF A DEVICE
def _finite_positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AreaError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise AreaError(f"{where} = {value} um must be a finite positive number")
    return float(value)


def split(width_um, length_um, most_unit_um):
    """(unit_w_um, count) that draws a device of width_um as count equal units of the mirror generator.

    The count is the least whose unit is at most most_unit_um. The unit is the 10 nm grid step nearest
    width_um / count, raised where count units would fall more than one grid step short of width_um, and never
    over most_unit_um.

    The limits are the mirror generator's and the kit's: units 0.3 um to 10 um wide (nmos_maxW, pmos_maxW) and
    0.13 um to 10 um long, both on the 10 nm grid. A unit of 40 um by 8 um is refused by the generator, so such
    a device is split into four units of 10 um. Refused here are a width that is not a finite positive number or
    is more than a grid step under 0.3 um, a length off the grid or out of range, a most_unit_um outside 0.3 um
    to 10 um, and a width whose units would have to be narrower than 0.3 um."""
    grid = FINGER_GRID_NM
    least = round(LEAST_FINGER_UM * 1000)
    widest = min(round(kit.rule(f"{kind}_maxW") * 1000) for kind in MOS_KINDS)
    shortest = max(kit.rule(f"{kind}_minL") for kind in MOS_KINDS)
    longest = min(round(kit.rule(f"{kind}_maxL") * 1000) for kind in MOS_KINDS)

    # LIMITS
    width = _finite_positive(width_um, "width_um") * 1000
    most = _finite_positive(most_unit_um, "most_unit_um") * 1000
    try:
        length = params.length_nm({"length_um": length_um}, "length_um", "split", shortest, grid)
    except params.ParameterError as error:
        raise AreaError(str(error)) from None
    if length > longest:
        raise AreaError(f"split: length_um = {length_um} um is over the kit's longest device, {longest / 1000:g} um")
    most = math.floor(most / grid + 1e-6) * grid
    if not least <= most <= widest:
        raise AreaError(f"split: most_unit_um = {most_unit_um} um is outside the units the mirror draws, "
                        f"{least / 1000:g} to {widest / 1000:g} um")

    # COUNT AND UNIT
    # The 1e-6 keeps a width that is a whole count of units, to rounding, from taking one more
    target = width - grid
    count = max(1, math.ceil(target / most - 1e-6))
    lowest = math.ceil(target / (count * grid) - 1e-6) * grid
    nearest = math.floor(width / (count * grid) + 0.5 + 1e-6) * grid
    unit = max(least, min(max(lowest, nearest), most))
    if unit > width / count + grid + 1e-6:
        if count == 1:
            raise AreaError(f"split: width_um = {width_um} um is under the least unit, {least / 1000:g} um")
        raise AreaError(f"split: width_um = {width_um} um in {count} units of at most {most / 1000:g} um would "
                        f"take units under the least, {least / 1000:g} um")
    return unit / 1000, count


def even_split(width_um, length_um, most_unit_um):
    """split() with an even count, so that a group's two sides or its tails take whole units and the mirror
    generator has no more than one odd count to centre."""
    unit, count = split(width_um, length_um, most_unit_um)
    while count % 2:
        unit, count = split(width_um, length_um, width_um / (count + 1) + FINGER_GRID_NM / 1000)
    return unit, count
