from .. import kit, params
from ..devices import MOS_KINDS as KINDS, Mos
from . import mirror
from .cc_pair import FINGER_GRID_NM, LEAST_FINGER_UM

SIDES = ("a", "b")
REFERENCE = "r"


class CascodeError(ValueError):
    pass


def check(table):
    """The pair's device kind, unit sizes in nm, units a side and the reference's units (0 without one),
    or CascodeError."""
    where = f"cascode {table.get('name', '?')}"
    kind = table.get("device")
    if kind not in KINDS:
        raise CascodeError(f"{where}: device {kind!r} is none of {', '.join(KINDS)}")
    try:
        width = params.length_nm(table, "unit_w_um", where, LEAST_FINGER_UM, FINGER_GRID_NM)
        length = params.length_nm(table, "unit_l_um", where, kit.rule(f"{kind}_minL"), FINGER_GRID_NM)
        units = params.count(table, "units_per_side", where)
        reference = params.count(table, "reference", where) if "reference" in table else 0
    except params.ParameterError as error:
        raise CascodeError(str(error)) from None
    if width > round(kit.rule(f"{kind}_maxW") * 1000) or length > round(kit.rule(f"{kind}_maxL") * 1000):
        raise CascodeError(f"{where}: a unit of {width} nm by {length} nm is over the kit's largest {kind}")
    pattern(units, reference)
    return kind, width, length, units, reference


def groups(reference):
    return ((REFERENCE,) if reference else ()) + SIDES


def pattern(units, reference=0):
    """Group names along the row, dummies left out; a palindrome, so every centroid is the middle."""
    counts = ([reference] if reference else []) + [units, units]
    try:
        row = mirror.pattern(counts)
    except mirror.MirrorError:
        text = f"{units} units a side" + (f" and a reference of {reference}" if reference else "")
        raise CascodeError(f"{text} can't be centred: at most one count may be odd") from None
    return [groups(reference)[group] for group in row]


def nets(group):
    return f"s{group}", f"d{group}"


def ports(table):
    _, _, _, _, reference = check(table)
    return tuple(f"d{group}" for group in groups(reference)) + tuple(f"s{group}" for group in groups(reference)) + ("g", "b")


def netlist_devices(table):
    """Every device, dummies included, in drawing order."""
    kind, width, length, units, reference = check(table)
    found = [Mos("dummyl", "b", "b", "b", "b", kind, width, length)]
    for c, group in enumerate(pattern(units, reference)):
        source, drain = nets(group)
        found.append(Mos(f"{group}_{c}", drain, "g", source, "b", kind, width, length))
    found.append(Mos("dummyr", "b", "b", "b", "b", kind, width, length))
    return found
