import math

from .. import kit, params
from ..devices import Mos
from ..sizing import gmid
from .cc_pair import FINGER_GRID_NM, LEAST_FINGER_UM

KEYS = ("generator", "name", "capacitance_ff", "vg_v", "unit_w_um", "unit_l_um")
PORTS = ("g", "b")
DEVICE = "sg13_lv_nmos"
CORNER = "tt_27"
TABLE_VDS = 0.05
LEAST_SHARE = 0.5

# LARGEST PATTERN
# Eight fingers of the table's longest unit make a row about 25 um wide, so no point inside the ring is
# more than 13 um from its tap however many rows of the widest unit stand in it (LU.b allows 20 um).
LARGEST_COLUMNS = 8
LARGEST_ROWS = 8
LARGEST_COUNT = LARGEST_COLUMNS * LARGEST_ROWS


class MosCapError(params.ParameterError):
    pass


def unit_ff(width_nm, length_nm, gate_v, tables=None):
    """One finger's gate capacitance in fF from the committed gm/Id table at tt_27, vsb 0 and the lowest vds."""
    try:
        table = gmid.load(DEVICE, CORNER, tables)
        found = table.point(length_nm / 1000, gate_v, TABLE_VDS)
    except gmid.TableError as error:
        raise MosCapError(str(error)) from None
    return found["cgg_per_um"] * width_nm / 1000 * 1e15


def check(table, tables=None):
    """The finger's width and length in nm and the count of fingers, or MosCapError."""
    where = f"mos_cap {table.get('name', '?')}"
    for key in table:
        if key not in KEYS:
            raise MosCapError(f"{where}: {key} is not a parameter of a MOS capacitor ({', '.join(KEYS[2:])})")
    try:
        width = params.length_nm(table, "unit_w_um", where, LEAST_FINGER_UM, FINGER_GRID_NM)
        length = params.length_nm(table, "unit_l_um", where, kit.rule("nmos_minL"), FINGER_GRID_NM)
        capacitance = params.number(table, "capacitance_ff", where)
        gate = params.number(table, "vg_v", where)
    except params.ParameterError as error:
        raise MosCapError(str(error)) from None
    if width > round(kit.rule("nmos_maxW") * 1000) or length > round(kit.rule("nmos_maxL") * 1000):
        raise MosCapError(f"{where}: a unit of {width} nm by {length} nm is over the kit's largest nmos")
    if capacitance < 0:
        raise MosCapError(f"{where}: capacitance_ff = {capacitance} is negative")

    unit = unit_ff(width, length, gate, tables)
    share = capacitance / unit
    if share < LEAST_SHARE:
        raise MosCapError(f"{where}: capacitance_ff = {capacitance} is under half a unit of {unit:.4g} fF at "
                          f"{gate:g} V, so it needs no unit")

    # A value that is a whole count of units to rounding takes that count, not one more
    count = math.ceil(round(share, 9))
    if count > LARGEST_COUNT:
        raise MosCapError(f"{where}: {capacitance:g} fF needs {count} units of {unit:.4g} fF, over the "
                          f"{LARGEST_COUNT} that {LARGEST_ROWS} rows of {LARGEST_COLUMNS} hold")
    return width, length, count


def pattern(count):
    """Fingers in each row, bottom row first, every row full but the top one."""
    if not isinstance(count, int) or not 1 <= count <= LARGEST_COUNT:
        raise MosCapError(f"a MOS capacitor holds 1 to {LARGEST_COUNT} fingers, not {count!r}")
    rows = math.ceil(count / LARGEST_COLUMNS)
    columns = math.ceil(count / rows)
    return [min(columns, count - r * columns) for r in range(rows)]


def ports(table):
    check(table)
    return PORTS


def netlist_devices(table):
    """Every finger, in drawing order."""
    width, length, count = check(table)
    found = []
    for r, columns in enumerate(pattern(count)):
        for c in range(columns):
            found.append(Mos(f"cap{r}_{c}", "b", "g", "b", "b", "nmos", width, length))
    return found
