import math
import re

from .. import kit, params
from ..devices import Capacitor
from . import placement

MODEL = "cap_cmim"
KEYS = ("generator", "name", "unit_um", "capacitors", "dummy_ring")
RINGS = ("full", "half")
DUMMY = "b"
NAME = re.compile(r"[a-z][a-z0-9]*")
LONGEST_SIDE = 2

# LINES OVER AND UNDER EVERY UNIT, nm
LINE = 2000
LINE_SPACE = 2000


class ArrayError(params.ParameterError):
    pass


def check(table):
    """The unit's side in nm and the (name, units) of each capacitor, or ArrayError."""
    where = f"cap_array {table.get('name', '?')}"
    for key in table:
        if key not in KEYS:
            raise ArrayError(f"{where}: {key} is not a parameter of a capacitor array ({', '.join(KEYS[2:])})")
    grid = round(kit.rule("grid") * 1000)
    try:
        side = params.length_nm(table, "unit_um", where, kit.rule("cmim_minLW"), grid)
    except params.ParameterError as error:
        raise ArrayError(str(error)) from None

    listed = table.get("capacitors")
    if not isinstance(listed, list) or not listed:
        raise ArrayError(f"{where}: capacitors = {listed!r} must list each capacitor as {{name, units}}")
    found = []
    for k, entry in enumerate(listed):
        if not isinstance(entry, dict) or set(entry) != {"name", "units"}:
            raise ArrayError(f"{where}: capacitors[{k}] = {entry!r} must hold exactly name and units")
        name = entry["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name) or name == DUMMY:
            raise ArrayError(f"{where}: capacitor name {name!r} must be lower-case letters and digits, and not {DUMMY}")
        try:
            units = params.count(entry, "units", f"{where}: capacitor {name}")
        except params.ParameterError as error:
            raise ArrayError(str(error)) from None
        found.append((name, units))
    names = [name for name, _ in found]
    if len(set(names)) != len(names):
        raise ArrayError(f"{where}: capacitors {names} name one twice")

    lines = len(found) + 1
    if lines * LINE + (lines - 1) * LINE_SPACE > side:
        raise ArrayError(f"{where}: a unit of {side / 1000:g} um carries at most {(side + LINE_SPACE) // (LINE + LINE_SPACE) - 1} "
                         f"capacitors, since every unit has a {LINE / 1000:g} um line of each plate net and the dummies' over it")
    pattern([units for _, units in found], where)
    ring(table, side, where)
    return side, found


def ring(table, side=None, where="cap_array"):
    """The dummy ring's kind, full or half. A half dummy is half a unit wide across the ring and a unit long along it."""
    kind = table.get("dummy_ring", "full")
    if kind not in RINGS:
        raise ArrayError(f"{where}: dummy_ring = {kind!r} is none of {', '.join(RINGS)}")
    if kind == "half" and side is not None:
        grid = round(kit.rule("grid") * 1000)
        least = round(kit.rule("cmim_minLW") * 1000)
        if side % (2 * grid):
            raise ArrayError(f"{where}: half of unit_um = {side / 1000:g} um is off the {grid} nm grid, so it can't have a half dummy ring")
        if side // 2 < least:
            raise ArrayError(f"{where}: half of unit_um = {side / 1000:g} um is under the kit's least {least / 1000:g} um")
    return kind


def site_sizes(rows, columns, side, kind):
    """(width, height) in nm of the unit at each site, by row and column."""
    def size(index, count):
        return side // 2 if kind == "half" and index in (0, count - 1) else side
    return [[(size(c, columns), size(r, rows)) for c in range(columns)] for r in range(rows)]


def pattern(counts, where="cap_array"):
    """Rows of site labels, bottom row first, with the ring of dummy sites: a capacitor's index, or None for a dummy.

    Every capacitor is symmetric about the array's centre, so all centroids are the centre."""
    try:
        odd = placement.centre_group(counts)
    except ValueError as error:
        raise ArrayError(f"{where}: {error}") from None
    rows, columns = grid(sum(counts), odd is not None)

    # Pairs of sites mirrored through the centre, nearest first
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    pairs = []
    for r in range(rows):
        for c in range(columns):
            partner = (rows - 1 - r, columns - 1 - c)
            if (r, c) < partner:
                distance = (r - middle_row) ** 2 + (c - middle_column) ** 2
                angle = math.atan2(r - middle_row, c - middle_column) % math.pi
                pairs.append((distance, round(angle, 9), (r, c), partner))
    pairs.sort()

    groups = placement.hand_out(counts, [(site, partner) for *_, site, partner in pairs], (rows // 2, columns // 2))
    inner = [[groups.get((r, c)) for c in range(columns)] for r in range(rows)]
    ring = [None] * (columns + 2)
    return [ring] + [[None] + row + [None] for row in inner] + [ring]


def grid(total, centred):
    """The fewest rows and columns that hold total units with a centre site where one count is odd."""
    best = None
    for rows in range(1, total + 1):
        for columns in range(rows, LONGEST_SIDE * rows + 1):
            if rows * columns < total or (centred and (rows % 2 == 0 or columns % 2 == 0)):
                continue
            key = (rows * columns, columns - rows)
            if best is None or key < best[0]:
                best = (key, rows, columns)
            break
    return best[1], best[2]


def ports(table):
    _, found = check(table)
    return tuple(net for name, _ in found for net in (f"{name}p", f"{name}n")) + (DUMMY,)


def netlist_devices(table):
    """Every unit in drawing order, bottom row first; the top plate comes first."""
    side, found = check(table)
    sites = pattern([units for _, units in found])
    sizes = site_sizes(len(sites), len(sites[0]), side, ring(table))
    devices = []
    for r, row in enumerate(sites):
        for c, k in enumerate(row):
            width, height = sizes[r][c]
            if k is None:
                devices.append(Capacitor(f"dummy_{r}_{c}", DUMMY, DUMMY, MODEL, width, height))
            else:
                name = found[k][0]
                devices.append(Capacitor(f"{name}_{r}_{c}", f"{name}p", f"{name}n", MODEL, width, height))
    return devices
