from .. import kit, params
from ..devices import Resistor

MODEL = "rppd"
KEYS = ("generator", "name", "unit_w_um", "unit_l_um", "units", "taps")
BENT = ("b", "bends", "unit_b", "unit_bends")


class StringError(params.ParameterError):
    pass


def check(table):
    """The unit's width and length in nm, the unit count and the sorted tap indices brought out, or StringError."""
    where = f"rstring {table.get('name', '?')}"
    for key in table:
        if key in BENT:
            raise StringError(f"{where}: {key} = {table[key]!r} asks for bends, but a unit is drawn straight, so leave {key} out")
        if key not in KEYS:
            raise StringError(f"{where}: {key} is not a parameter of a string ({', '.join(KEYS[2:])})")
    grid = round(kit.rule("grid") * 1000)
    try:
        width = params.length_nm(table, "unit_w_um", where, kit.rule("rppd_minW"), grid)
        length = params.length_nm(table, "unit_l_um", where, kit.rule("rppd_minL"), grid)
        units = params.count(table, "units", where)
    except params.ParameterError as error:
        raise StringError(str(error)) from None
    return width, length, units, taps(table, units, where)


def taps(table, units, where):
    """Both ends always, and the listed taps between them; every tap when none are listed."""
    if "taps" not in table:
        return list(range(units + 1))
    listed = table["taps"]
    if not isinstance(listed, list):
        raise StringError(f"{where}: taps = {listed!r} is not a list of tap indices")
    for tap in listed:
        if isinstance(tap, bool) or not isinstance(tap, int):
            raise StringError(f"{where}: tap {tap!r} is not a whole tap index")
        if not 0 <= tap <= units:
            raise StringError(f"{where}: tap {tap} is outside the string, whose taps run from 0 to {units}")
    if len(set(listed)) != len(listed):
        raise StringError(f"{where}: taps {listed} name a tap twice")
    return sorted(set(listed) | {0, units})


def ports(table):
    _, _, _, brought_out = check(table)
    return tuple(f"t{tap}" for tap in brought_out) + ("b",)


def netlist_devices(table):
    """Every segment in drawing order, left dummy first; unit k runs from tap k to tap k + 1."""
    width, length, units, _ = check(table)
    found = [Resistor("dummyl", "b", "b", "b", MODEL, width, length)]
    for k in range(units):
        found.append(Resistor(f"r{k}", f"t{k + 1}", f"t{k}", "b", MODEL, width, length))
    found.append(Resistor("dummyr", "b", "b", "b", MODEL, width, length))
    return found
