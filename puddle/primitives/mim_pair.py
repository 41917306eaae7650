from .. import kit
from ..devices import Capacitor
from .mim_plain import MODEL, RING, MimError, capacitance, square_nm

# Units from the bottom row, A on one diagonal and B on the other
SITES = ((0, 0, "a"), (0, 1, "b"), (1, 0, "b"), (1, 1, "a"))


def _nm(name):
    return round(kit.rule(name) * 1000)


def track():
    """Width and space of the TopMetal2 tracks, and the side of a TopVia2 with its enclosures, in nm."""
    return _nm("TM2_a"), _nm("TM2_b"), _nm("TV2_a") + 2 * max(_nm("TV2_c"), _nm("TV2_d"))


def least_side_nm():
    """Over a unit run two tracks of the other capacitor, and the unit's own track ends on it beyond them."""
    width, space, pad = track()
    return 2 * width + 2 * space + pad


def check(table):
    """The side in nm of each of the four square units, each half of one capacitor, or MimError."""
    where = f"mim_pair {table.get('name', '?')}"
    value = capacitance(table, where)
    subject = f"a unit of {value / 2:g} fF, half of capacitance_ff = {value:g} fF,"
    side = square_nm(value / 2, where, subject)
    least = least_side_nm()
    if side < least:
        raise MimError(f"{where}: {subject} is {side / 1000:g} um square, under the {least / 1000:g} um "
                       "that carries the tracks over a unit")
    return side


def ports(table):
    check(table)
    return ("ap", "an", "bp", "bn", RING)


def netlist_devices(table):
    """The four units in drawing order, bottom row first; the top plate comes first."""
    side = check(table)
    return [Capacitor(f"{name}_{r}_{c}", f"{name}p", f"{name}n", MODEL, side, side) for r, c, name in SITES]
