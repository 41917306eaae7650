from .. import kit, params
from ..devices import Mos
from . import placement

PORTS = ("da", "db", "ga", "gb", "s", "b")
LEAST_FINGER_UM = 0.3
FINGER_GRID_NM = 10


class PairError(ValueError):
    pass


def check(table):
    """The pair's sizes in nm and units per side, or PairError."""
    where = f"cc_pair {table.get('name', '?')}"
    try:
        width = params.length_nm(table, "unit_w_um", where, LEAST_FINGER_UM, FINGER_GRID_NM)
        length = params.length_nm(table, "unit_l_um", where, kit.rule("nmos_minL"), FINGER_GRID_NM)
        units = params.count(table, "units_per_side", where)
    except params.ParameterError as error:
        raise PairError(str(error)) from None
    if width > round(kit.rule("nmos_maxW") * 1000) or length > round(kit.rule("nmos_maxL") * 1000):
        raise PairError(f"{where}: a unit of {width} nm by {length} nm is over the kit's largest device")
    pattern(units)
    return width, length, units


def pattern(units):
    """Rows of 'A' and 'B', dummies left out: ABBA for two units a side, two complementary rows for more."""
    refusal = PairError(f"{units} units a side can't be centred: use 2, or an even count of 4 or more")
    if units < 2:
        raise refusal
    try:
        placement.centre_group([units, units])
    except ValueError:
        raise refusal from None

    # The rows are ABBA tiles and their complement. Placement's pairs through the centre would move the drawn units,
    # so the pair shares only its refusal.
    if units == 2:
        return ["ABBA"]
    first = "ABBA" * (units // 4) + "AB" * (units % 4 // 2)
    return [first, first.translate(str.maketrans("AB", "BA"))]


def ports(table):
    return PORTS


def netlist_devices(table):
    """Every device, dummies included, in drawing order."""
    width, length, units = check(table)
    found = []
    for r, row in enumerate(pattern(units)):
        found.append(Mos(f"dummy{r}l", "b", "b", "b", "b", "nmos", width, length))
        for c, side in enumerate(row):
            net = side.lower()
            found.append(Mos(f"{net}{r}_{c}", f"d{net}", f"g{net}", "s", "b", "nmos", width, length))
        found.append(Mos(f"dummy{r}r", "b", "b", "b", "b", "nmos", width, length))
    return found
