import math
from dataclasses import dataclass
from functools import cache

import klayout.db as db

from ..draw import Canvas
from ..primitives import cap_array, guard_ring
from ..primitives.cap_array_layout import BUS, BUS_SPACE, LINE_SPACE, RING_CLEARANCE, Unit, pitch
from .specification import SizingError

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


# PARTS OF THE BLOCK
def block_parts(rules, design, loop_filter_units):
    """Every cap array counted in unit sites with its ring, then the blocks the plan budgets."""
    half = design.integrating_units // 2
    load, store = rules["cm_load_units"], rules["storage_units"]
    arrays = [("slave Cintg, integrator 1", [half, half]), ("slave Cintg, integrator 2", [half, half]),
              ("slave CM loads, integrator 1", [load, load]), ("slave CM loads, integrator 2", [load, load]),
              ("master C1", [design.c1_units]), ("master C2", [design.c2_units]), ("master C3a and C3b", [store, store]),
              ("master CM loads", [load, load]), ("error amplifier C3a and C3b", [store, store]),
              ("error amplifier CM loads", [load, load]), ("loop filter", [loop_filter_units])]
    parts = []
    for name, counts in arrays:
        try:
            counted = array_area(counts, rules["unit_um"])
        except AreaError as error:
            raise SizingError(f"{name}: {error}") from None
        parts.append((name, counted.total_um2, counted))
    for block in rules["block"]:
        parts.append((block["name"], float(block["area_um2"]), None))
    return parts
