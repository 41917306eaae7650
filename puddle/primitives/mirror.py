from .. import kit, params
from ..devices import MOS_KINDS as KINDS, Mos
from . import placement
from .cc_pair import FINGER_GRID_NM, LEAST_FINGER_UM


class MirrorError(ValueError):
    pass


def check(table):
    """The mirror's device kind, unit sizes in nm and unit counts (reference first), or MirrorError."""
    where = f"mirror {table.get('name', '?')}"
    kind = table.get("device")
    if kind not in KINDS:
        raise MirrorError(f"{where}: device {kind!r} is none of {', '.join(KINDS)}")
    try:
        width = params.length_nm(table, "unit_w_um", where, LEAST_FINGER_UM, FINGER_GRID_NM)
        length = params.length_nm(table, "unit_l_um", where, kit.rule(f"{kind}_minL"), FINGER_GRID_NM)
    except params.ParameterError as error:
        raise MirrorError(str(error)) from None
    if width > round(kit.rule(f"{kind}_maxW") * 1000) or length > round(kit.rule(f"{kind}_maxL") * 1000):
        raise MirrorError(f"{where}: a unit of {width} nm by {length} nm is over the kit's largest {kind}")

    units = table.get("units")
    if not isinstance(units, list) or len(units) < 2:
        raise MirrorError(f"{where}: units = {units!r} must list the reference's count and at least one output's")
    for k, value in enumerate(units):
        try:
            params.count({"units": value}, "units", where)
        except params.ParameterError:
            raise MirrorError(f"{where}: units[{k}] = {value!r} is not a whole count of at least 1") from None
    pattern(units)
    return kind, width, length, list(units)


def pattern(units):
    """Group numbers along the row, dummies left out, 0 the reference; a palindrome, so every centroid is the middle."""
    try:
        placement.centre_group(units)
    except ValueError:
        counts = ":".join(str(count) for count in units)
        raise MirrorError(f"a mirror of {counts} units can't be centred: at most one count may be odd") from None

    # Pairs from the row ends inwards
    total = sum(units)
    pairs = [(c, total - 1 - c) for c in range(total // 2)]
    groups = placement.hand_out(units, pairs, total // 2 if total % 2 else None)
    return [groups[c] for c in range(total)]


def drain(group):
    return "dr" if group == 0 else f"d{group}"


def ports(table):
    _, _, _, units = check(table)
    return tuple(drain(g) for g in range(len(units))) + ("g", "s", "b")


def netlist_devices(table):
    """Every device, dummies included, in drawing order."""
    kind, width, length, units = check(table)
    found = [Mos("dummyl", "b", "b", "b", "b", kind, width, length)]
    for c, group in enumerate(pattern(units)):
        found.append(Mos(f"{drain(group)}_{c}", drain(group), "g", "s", "b", kind, width, length))
    found.append(Mos("dummyr", "b", "b", "b", "b", kind, width, length))
    return found
