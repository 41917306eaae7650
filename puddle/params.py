import math
import tomllib
from pathlib import Path


class ParameterError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"parameter file {path} can't be read: {error}") from None
    table.setdefault("name", path.stem)
    return table


def number(table, key, where):
    if key not in table:
        raise ParameterError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {key} = {value} is not a finite number")
    return value


def count(table, key, where):
    value = number(table, key, where)
    if not isinstance(value, int):
        raise ParameterError(f"{where}: {key} = {value!r} is not a whole count")
    if value <= 0:
        raise ParameterError(f"{where}: {key} = {value} must be at least 1")
    return value


def length_nm(table, key, where, least_um, grid_nm):
    value = number(table, key, where)
    if value <= 0:
        raise ParameterError(f"{where}: {key} = {value} um must be positive")
    nm = value * 1000
    if abs(nm - round(nm / grid_nm) * grid_nm) > 1e-6:
        raise ParameterError(f"{where}: {key} = {value} um is off the {grid_nm} nm grid")
    if value < least_um - 1e-9:
        raise ParameterError(f"{where}: {key} = {value} um is under the least {least_um} um")
    return int(round(nm))
