from dataclasses import dataclass, field

from .specification import ROOT, SizingError, read

SIZES = ROOT / "sizing" / "sizes.toml"


ROLES = ("tail", "fold", "pcascode", "ncascode", "sink")


@dataclass
class Design:
    """One point of the search. groups holds each stack role's (length_um, gm/Id at the design corner); lead_um
    is the width of the series triode MOS of each Cintg half, zero without one; c1_fraction is the part of one
    unit that C1 carries besides its whole units."""
    unit_width_um: float
    integrating_units: int
    c1_units: int
    vcm: float = 0.75
    vref: float = 0.035
    tail_scale: float = 1.0
    sizes: dict = field(default_factory=dict)
    c2_units: int = 1
    loop: object = None
    n: int = 4
    groups: dict = field(default_factory=dict)
    stack_name: str = ""
    node_stack: str = "shared"
    lead_um: float = 0.0
    c1_fraction: float = 0.0

    @property
    def c1_count(self):
        return self.c1_units + self.c1_fraction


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
    lag_deg: float = 0.0
    lags: tuple = ()
    pole_hz: float = 0.0
    vtune: float = 0.0
    shared: object = None
    per_cell: object = None
    second: object = None
    node1: list = field(default_factory=list)
    q_plain: float = 0.0
    least_margin: float = 0.0
    tau: float = 0.0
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
                        c2_units=table["capacitors"]["c2_units"], n=table["design"]["n"],
                        stack_name=table["design"]["stack_set"], node_stack=table["design"]["integrator_1"],
                        lead_um=table["design"]["lead_width_um"], c1_fraction=table["capacitors"]["c1_fraction"])
        design.sizes = {role: (table[role]["width_um"], table[role]["length_um"]) for role in ROLES}
        design.sizes["pair"] = (table["pair"]["unit_width_um"] * table["pair"]["master_units"], table["pair"]["length_um"])
        design.sizes["cascode_share"] = table["currents"]["cascode_share"]
        design.sizes["branch"] = table["currents"]["shared_branch"]
        design.tail_scale = table["tail"]["scale"]
        design.groups = {role: (table[role]["length_um"], None) for role in ROLES}
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizes file {path} can't be read: {error!r}") from None
    return design
