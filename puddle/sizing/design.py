from dataclasses import dataclass, field

from .specification import ROOT, SizingError, read

SIZES = ROOT / "sizing" / "sizes.toml"


@dataclass
class Design:
    unit_width_um: float
    integrating_units: int
    c1_units: int
    vcm: float = 0.75
    vref: float = 0.035
    tail_scale: float = 1.0
    sizes: dict = field(default_factory=dict)
    c2_units: int = 1
    loop: object = None


@dataclass
class Corner:
    name: str
    current: float
    pair: dict
    stack: object
    master_stack: object
    caps: dict
    master_gain: float
    node_gain: float
    compression: float
    terms: dict
    f0_hz: float
    q: float
    q_m3_doubled: float
    alpha: float
    sigma: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)
    supply: float = 0.0
    f0_error_pct: float = 0.0
    f0_worst_pct: float = 0.0
    q_range: tuple = ()
    window: tuple = ()
    gm1: float = 0.0
    supply_top: float = 0.0


def design_from_sizes(path=SIZES):
    """The design that a sizes file records, for the cells and benches that read it."""
    table = read(path)
    try:
        design = Design(table["pair"]["unit_width_um"], table["capacitors"]["cintg_units"], table["capacitors"]["c1_units"],
                        vcm=table["bias"]["vcm_v"], vref=table["bias"]["vref_mv"] / 1000,
                        c2_units=table["capacitors"]["c2_units"])
        design.sizes = {role: (table[role]["width_um"], table[role]["length_um"])
                        for role in ("tail", "fold", "pcascode", "ncascode", "sink")}
        design.sizes["pair"] = (table["pair"]["unit_width_um"] * table["pair"]["master_units"], table["pair"]["length_um"])
        design.sizes["cascode_share"] = table["currents"]["cascode_share"]
        design.tail_scale = table["tail"]["scale"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizes file {path} can't be read: {error!r}") from None
    return design
