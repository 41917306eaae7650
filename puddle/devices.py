from typing import NamedTuple

MOS_KINDS = ("nmos", "pmos")


class Mos(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    width_nm: int
    length_nm: int


class Resistor(NamedTuple):
    name: str
    plus: str
    minus: str
    bulk: str
    model: str
    width_nm: int
    length_nm: int


class Capacitor(NamedTuple):
    name: str
    top: str
    bottom: str
    model: str
    width_nm: int
    length_nm: int
