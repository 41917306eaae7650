import argparse
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import kit, mismatch, params
from . import area, gmid, loop, pair_sweep, report, stack

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "puddle.limits.toml"
INPUTS = ROOT / "sizing" / "inputs.toml"
SIZES = ROOT / "sizing" / "sizes.toml"
PREDICTIONS = ROOT / "sizing" / "predictions.csv"
DOC = ROOT / "doc" / "sizing.md"
RUNS = ROOT / "build" / "sizing"
NMOS, PMOS = gmid.DEVICES


class SizingError(ValueError):
    pass


class Infeasible(SizingError):
    pass


# TARGETS FROM THE LOCKED LIMITS
ROWS = {"f0_tuned": "MHz", "q": None, "lock_time": "us", "supply_current": "mA", "offset_residual": "mV", "area": "um2"}


def read(path):
    try:
        return params.read(path)
    except params.ParameterError as error:
        raise SizingError(str(error)) from None


def targets(path=LIMITS):
    """The locked rows the sizing aims at, and the locked corners."""
    limits = read(path)
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    for name, unit in ROWS.items():
        if name not in rows:
            raise SizingError(f"{path} has no {name} row")
        if rows[name].get("unit") != unit:
            raise SizingError(f"{path}: the {name} row's unit is {rows[name].get('unit')!r}, not {unit!r}")

    def bound(name, key):
        value = rows[name].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: the {name} row's {key} = {value!r} is not a number")
        return float(value)

    f0_low, f0_high = bound("f0_tuned", "min"), bound("f0_tuned", "max")
    q_low, q_high = bound("q", "min"), bound("q", "max")
    corners = []
    for corner in limits.get("corner", []):
        if not {"name", "process", "temp", "vdd"} <= set(corner):
            raise SizingError(f"{path}: corner {corner!r} lacks a name, process, temp or vdd")
        corners.append({"name": corner["name"], "process": corner["process"], "temp": corner["temp"],
                        "vdd": corner["vdd"], "cap": corner.get("cap", "typ")})
    if not corners:
        raise SizingError(f"{path} lists no corner")
    return {
        "f0_hz": (f0_low + f0_high) / 2 * 1e6,
        "f0_pct": 100 * (f0_high - f0_low) / (f0_high + f0_low),
        "q": (q_low + q_high) / 2,
        "q_range": (q_low, q_high),
        "lock_time_s": bound("lock_time", "max") * 1e-6,
        "supply_a": bound("supply_current", "max") * 1e-3,
        "offset_mv": bound("offset_residual", "max"),
        "area_um2": bound("area", "max"),
        "corners": corners,
    }


NUMBERS = ("fclk_hz", "n", "cycle_periods", "slave_over_master", "master_units", "margin_v", "vcm_window_least_mv",
           "gain_least", "gain_cells", "vtune_span_v", "loop_margin_aim_deg", "lock_time_aim_us",
           "block_area_before_routing_um2", "matching_budget_pct", "input_vpp", "input_over_f0", "pair_length_um",
           "tail_length_um", "source_length_um", "pcascode_length_um", "ncascode_length_um", "source_gm_id",
           "cascode_gm_id", "cascode_share", "cmfb_share", "cmfb_sense_units", "unit_um", "cm_load_units",
           "storage_units", "plate_top", "plate_bottom", "cap_sigma_um", "t2_edge_pct", "injection_mv")
LISTS = ("vref_mv", "unit_widths_um", "tail_scales", "integrating_units")


def inputs(path=INPUTS):
    table = read(path)
    for key in NUMBERS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"{path}: {key} = {value!r} is not a number of zero or more")
    for key in LISTS:
        value = table.get(key)
        if not isinstance(value, list) or not value or not all(isinstance(each, (int, float)) and each > 0 for each in value):
            raise SizingError(f"{path}: {key} = {value!r} is not a list of positive numbers")
    if not isinstance(table.get("design_corner"), str):
        raise SizingError(f"{path}: design_corner is not a corner's name")
    for block in table.get("block", []):
        if not isinstance(block.get("name"), str) or not isinstance(block.get("area_um2"), (int, float)):
            raise SizingError(f"{path}: block {block!r} lacks a name or an area")
    return table


# KIT CAPACITORS
CAREA = r"(?ms)^\.LIB\s+cap_{}\s*$.*?^\.param\s+cap_carea\s*=\s*(\S+)"


def unit_cap(side_um, cap_corner, models=None):
    """One cap_cmim unit in F at the kit's capacitor corner, area and perimeter terms."""
    models = Path(models) if models else kit.ngspice_models()
    corners = (models / "cornerCAP.lib").read_text()
    found = re.search(CAREA.format(cap_corner), corners)
    perimeter = re.search(r"(?m)^\.model\s+cmim_core\s+C\s*\(.*\bCJSW=(\S+?)\)", (models / "capacitors_mod.lib").read_text())
    if not found or not perimeter:
        raise SizingError(f"the kit's cap_{cap_corner} cap_carea or the CJSW of cmim_core is not found under {models}")
    carea = math.prod(float(term) for term in found.group(1).split("*"))
    return carea * side_um ** 2 + float(perimeter.group(1)) * 4 * side_um


# PAIR AT ITS OPERATING POINT
def pair_point(table, width_um, length_um, current, vcm, vdrain):
    """The table's point of one pair side carrying current, with its source where the gate voltage puts it."""
    source = 0.2
    for _ in range(60):
        point = table.at_density(length_um, current / width_um, vdrain - source, source)
        moved = vcm - point["vgs"]
        if moved < 0:
            raise Infeasible(f"{table.corner}: the pair needs vgs {point['vgs']:.3f} V, more than vcm {vcm:.3f} V")
        if abs(moved - source) < 1e-6:
            return point, moved
        source = moved
    raise Infeasible(f"{table.corner}: the pair's source voltage does not settle")


def current_for_gm(table, gm, width_um, length_um, vcm, vdrain):
    """Current of one pair side whose gm is the given one."""
    current = gm / 10
    for _ in range(60):
        point, _ = pair_point(table, width_um, length_um, current, vcm, vdrain)
        moved = gm / point["gm_id"]
        if abs(moved / current - 1) < 1e-7:
            return moved
        current = moved
    raise Infeasible(f"{table.corner}: no current gives gm {gm * 1e6:.1f} uS")


def beta_sigma(width_um, length_um, coefficients):
    """Relative sigma of one device's current factor: mobility, width and length terms."""
    return math.hypot(coefficients["factuo"] / math.sqrt(width_um * length_um), coefficients["dw"] / (width_um * 1e-6),
                      coefficients["dl"] / (length_um * 1e-6))


def current_sigma(width_um, length_um, gm_id, coefficients):
    """Relative sigma of one device's drain current at a fixed gate voltage."""
    return gm_id * mismatch.device_sigma_mv(width_um, length_um, gm_id, coefficients) / 1000


def greatest(values):
    """The key of the greatest value, the first in order on a tie."""
    best = None
    for key, value in values.items():
        if best is None or value > values[best]:
            best = key
    if best is None:
        raise SizingError("there is nothing to pick the greatest of")
    return best


def short(folded, margin):
    """The devices of a stack with less than margin between Vds and Vdsat."""
    return [device for device in folded.devices if device.margin < margin]


# DESIGN AND ITS FIGURES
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


class Sizer:
    def __init__(self, tables=None, inputs_path=INPUTS, limits_path=LIMITS, runs=RUNS):
        self.target = targets(limits_path)
        self.rules = inputs(inputs_path)
        self.corners = {corner["name"]: corner for corner in self.target["corners"]}
        if self.rules["design_corner"] not in self.corners:
            raise SizingError(f"the design corner {self.rules['design_corner']} is not a locked corner")
        self.tables = {name: {device: gmid.load(device, name, tables) for device in gmid.DEVICES}
                       for name in self.corners}
        self.coefficients = {NMOS: mismatch.kit_parameters("sg13g2_lv_nmos"),
                             PMOS: mismatch.kit_parameters("sg13g2_lv_pmos")}
        self.runs = Path(runs)
        self.sweeps = {}
        self.t2 = self.rules["n"] / self.rules["fclk_hz"]
        master = self.rules["master_units"]
        slave = self.rules["slave_over_master"] * master
        split = slave / self.target["q"]
        if abs(split - round(split)) > 1e-9 or round(split) < 1:
            raise SizingError(f"a slave side of {slave} units can't be split for Q {self.target['q']:g}")
        self.units = {"master": master, "slave": slave, "m3": round(split)}

    # DEVICES
    def side(self, design, cell):
        return self.units[cell] * design.unit_width_um

    def pair(self, corner, design, cell, current, vdrain=0.95):
        point, source = pair_point(self.tables[corner][NMOS], self.side(design, cell), self.rules["pair_length_um"],
                                   current, design.vcm, vdrain)
        return {**point, "source": source, "gm": point["gm_id"] * current, "current": current,
                "cgg": point["cgg_per_um"] * self.side(design, cell)}

    def stack_sizes(self, design, current):
        """Widths of the master cell's stack from the design corner's densities at the master's side current,
        the tail widened by the design's tail scale."""
        corner = self.rules["design_corner"]
        nmos, pmos = self.tables[corner][NMOS], self.tables[corner][PMOS]
        share = self.rules["cascode_share"]
        roles = {"tail": (nmos, self.rules["tail_length_um"], 2, self.rules["source_gm_id"]),
                 "fold": (pmos, self.rules["source_length_um"], 1 + share, self.rules["source_gm_id"]),
                 "sink": (nmos, self.rules["source_length_um"], share, self.rules["source_gm_id"]),
                 "pcascode": (pmos, self.rules["pcascode_length_um"], share, self.rules["cascode_gm_id"]),
                 "ncascode": (nmos, self.rules["ncascode_length_um"], share, self.rules["cascode_gm_id"])}
        sizes = {"pair": (self.side(design, "master"), self.rules["pair_length_um"]), "cascode_share": share}
        for role, (table, length, scale, gm_id) in roles.items():
            point = table.at_gm_id(length, gm_id, 0.3, 0.0)
            width = scale * current / point["id_per_um"] * (design.tail_scale if role == "tail" else 1)
            sizes[role] = (max(round(width * 20) / 20, 0.15), length)
        return sizes

    def swing(self):
        """Largest output amplitude a side, from the ideal biquad at the specification's input."""
        ratio = self.rules["input_over_f0"]
        gain = 1 / abs(complex(1 - ratio ** 2, ratio / self.target["q"]))
        return self.rules["input_vpp"] / 2 * gain / 2

    def unit_cap(self, corner):
        return unit_cap(self.rules["unit_um"], self.corners[corner]["cap"])

    def vdd(self, corner):
        return self.corners[corner]["vdd"]

    def compression(self, corner, design, current, vref):
        """Compression of the master pair at vref. The sweep runs at the current rounded to 2% and vcm rounded
        to 10 mV, which moves a term of about 1% by less than 0.02%, so that the searches reuse a few sweeps."""
        bucket = round(math.log(current) / 0.02)
        level = round(design.vcm, 2)
        key = (corner, design.unit_width_um, bucket, level)
        if key not in self.sweeps:
            folder = self.runs / corner / f"pair_{len(self.sweeps)}"
            self.sweeps[key] = pair_sweep.run(folder, self.corners[corner], design.unit_width_um,
                                              self.rules["pair_length_um"], self.units["master"],
                                              2 * math.exp(0.02 * bucket), level, 0.95)
        return pair_sweep.compression(self.sweeps[key], vref)

    # LOCK AT ONE CORNER
    def lock(self, corner, design, compress=True):
        """The master's side current in lock, with its stack, parasitics, gain and compression at this corner."""
        nmos, pmos = self.tables[corner][NMOS], self.tables[corner][PMOS]
        unit = self.unit_cap(corner)
        cintg, c1 = design.integrating_units * unit, design.c1_units * unit
        plate = (self.rules["plate_top"] + self.rules["plate_bottom"]) / 2
        cm_load = self.rules["cm_load_units"] * unit * (1 + self.rules["plate_bottom"])
        swing = self.swing()
        parasitic, finite, squeeze, vdrain = 0.0, 0.0, 0.0, 0.95
        for _ in range(4):
            gm = (2 * c1 + parasitic) / self.t2 / (1 - finite) / (1 - squeeze)
            current = current_for_gm(nmos, gm, self.side(design, "master"), self.rules["pair_length_um"], design.vcm, vdrain)
            master = stack.folded(nmos, pmos, design.sizes, current, design.vcm, swing, self.vdd(corner), aux=True)
            cell = stack.folded(nmos, pmos, design.sizes, current, design.vcm, swing, self.vdd(corner))
            vdrain = cell.fold_node
            pairs = {name: self.pair(corner, design, name, current * self.units[name] / self.units["master"], vdrain)
                     for name in self.units}
            drains = {name: self.units[name] / self.units["master"]
                      * (cell.device("pcascode").cdd + cell.device("ncascode").cdd) for name in self.units}
            sense = self.rules["cmfb_sense_units"] * design.unit_width_um * pairs["master"]["cgg_per_um"]
            caps = {"cintg": cintg, "c1": c1, "unit": unit,
                    "node1": pairs["slave"]["cgg"] + pairs["m3"]["cgg"] + sense + 2 * drains["slave"] + drains["m3"]
                    + plate * cintg + cm_load,
                    "node2": pairs["slave"]["cgg"] + sense + drains["slave"] + plate * cintg + cm_load,
                    # The master's replica loads copy the gates of the slave's first node
                    "master": pairs["slave"]["cgg"] + pairs["m3"]["cgg"] + sense + drains["master"] + plate * c1 + cm_load}
            parasitic = caps["master"]
            master_gain = gm / master.gout
            finite = 1 / (2 * master_gain)
            squeeze = self.compression(corner, design, current, design.vref) if compress else 0.0
        gm = (2 * c1 + parasitic) / self.t2 / (1 - finite) / (1 - squeeze)
        current = current_for_gm(nmos, gm, self.side(design, "master"), self.rules["pair_length_um"], design.vcm, vdrain)
        pairs = {name: self.pair(corner, design, name, current * self.units[name] / self.units["master"], vdrain)
                 for name in self.units}
        return current, gm, master, cell, pairs, caps, master_gain, squeeze

    def evaluate(self, corner, design):
        current, gm_m, master, cell, pairs, caps, master_gain, squeeze = self.lock(corner, design)
        nmos = self.tables[corner][NMOS]
        ratio = self.units["slave"] / self.units["master"]

        # SLAVE BIQUAD
        gm1 = pairs["slave"]["gm"] / pairs["master"]["gm"] * gm_m
        gm3 = pairs["m3"]["gm"] / pairs["master"]["gm"] * gm_m
        gout = {name: cell.gout * self.units[name] / self.units["master"] for name in self.units}
        g1 = gm3 + 2 * gout["slave"] + gout["m3"]
        g2 = gout["slave"]
        ca, cb = 2 * caps["cintg"] + caps["node1"], 2 * caps["cintg"] + caps["node2"]

        def biquad(termination):
            w0 = math.sqrt((termination * g2 + gm1 ** 2) / (ca * cb))
            return w0 / (2 * math.pi), w0 * ca * cb / (termination * cb + g2 * ca)

        f0, q = biquad(g1)

        # M3 doubled in width at the same tail current
        doubled = nmos.at_density(self.rules["pair_length_um"], pairs["m3"]["current"] / (2 * self.side(design, "m3")),
                                  pairs["m3"]["vds"], pairs["m3"]["vsb"])
        _, q_doubled = biquad(g1 - gm3 + doubled["gm_id"] * pairs["m3"]["current"])

        # F0 TERMS
        ideal = ratio * design.c1_units / design.integrating_units / (2 * math.pi * self.t2)
        terms = {
            "finite master gain": 1 / (1 - 1 / (2 * master_gain)) - 1,
            "compression at vref": 1 / (1 - squeeze) - 1,
            "slave loss": math.sqrt(1 + g1 * g2 / gm1 ** 2) - 1,
            "parasitic capacitance": (2 * caps["c1"] + caps["master"]) / (2 * caps["c1"])
            / math.sqrt(ca * cb / (2 * caps["cintg"]) ** 2) - 1,
        }
        if abs(ideal * math.prod(1 + term for term in terms.values()) / f0 - 1) > 1e-6:
            raise SizingError(f"{corner}: the f0 terms do not multiply out to the biquad's f0")
        alpha = self.alpha(corner, design, current)
        return Corner(corner, current, pairs, cell, master, caps, master_gain, gm1 / (self.rules["gain_cells"] * gout["slave"]), squeeze,
                      terms, f0, q, q_doubled, alpha, gm1=gm1)

    def alpha(self, corner, design, current):
        step = 1.01
        low = self.pair(corner, design, "master", current)["gm"]
        high = self.pair(corner, design, "master", current * step)["gm"]
        return math.log(high / low) / math.log(step)

    # RANDOM TERMS, 3 SIGMA
    def matching(self, figures, design):
        """Sigma of f0 and of Q from tail, pair and capacitor mismatch between master and slave."""
        nmos = self.coefficients[NMOS]
        tail_width, tail_length = design.sizes["tail"]
        tail = figures.stack.device("tail")
        tail_sigma = current_sigma(tail_width, tail_length, tail.gm / tail.current, nmos)
        pair_sigma = beta_sigma(design.unit_width_um, self.rules["pair_length_um"], nmos)
        alpha = figures.alpha

        def cell(name):
            # The tail grows with the cell's units, and the pair's two sides average every unit once
            scale = self.units[name] / self.units["master"]
            return math.hypot(alpha * tail_sigma / math.sqrt(scale), (1 - alpha) * pair_sigma / math.sqrt(2 * self.units[name]))

        def capacitor(units):
            return self.rules["cap_sigma_um"] / self.rules["unit_um"] / math.sqrt(units)

        gm = math.sqrt(cell("slave") ** 2 / 2 + cell("master") ** 2)
        caps = math.sqrt(capacitor(design.c1_units) ** 2 + capacitor(design.integrating_units) ** 2 / 2)
        q = math.sqrt(cell("slave") ** 2 / 2 + cell("m3") ** 2)
        return {"gm": gm, "caps": caps, "f0": math.hypot(gm, caps), "q": q, "tail": tail_sigma}

    def offsets(self, figures, design, k_a=1):
        """Sigma of the master's input offset before and after cancellation, and of the loop with the error
        amplifier, in mV."""
        nmos, pmos = self.coefficients[NMOS], self.coefficients[PMOS]
        pair = figures.pair["master"]
        gm = pair["gm"]
        pair_sigma = mismatch.pair_sigma_mv(design.unit_width_um, self.rules["pair_length_um"], self.units["master"],
                                            pair["gm_id"], nmos)
        stack_terms = []
        for role, coefficients in (("fold", pmos), ("sink", nmos)):
            device = figures.master_stack.device(role)
            relative = math.sqrt(2) * current_sigma(device.width_um, device.length_um, device.gm / device.current, coefficients)
            stack_terms.append(1000 * device.current * relative / gm)
        main = math.sqrt(pair_sigma ** 2 + sum(term ** 2 for term in stack_terms))
        aux = pair_sigma
        gain = figures.master_gain
        residual = math.hypot(main, aux) / (1 + gain)
        amplifier = residual / math.sqrt(k_a)
        return {"pair": pair_sigma, "fold": stack_terms[0], "sink": stack_terms[1], "main": main, "aux": aux,
                "raw": math.hypot(main, aux), "residual": residual, "amplifier": amplifier,
                "loop": math.hypot(residual, amplifier), "gain": gain}

    def supply(self, design, current, k_a=1):
        """Supply current of every Gm cell with its folding branches, and of the blocks the plan budgets."""
        share = 1 + self.rules["cascode_share"]
        master_tail = 2 * current
        slave_tail = master_tail * self.units["slave"] / self.units["master"]
        m3_tail = master_tail * self.units["m3"] / self.units["master"]
        cells = share * (3 * slave_tail + m3_tail) + (1 + k_a) * (share * master_tail + master_tail)
        fixed = sum(block.get("current_ua", 0) for block in self.rules["block"]) * 1e-6
        return cells + fixed

    # CHOICES
    def window(self, corner, design, current):
        nmos, pmos = self.tables[corner][NMOS], self.tables[corner][PMOS]
        return stack.vcm_window(nmos, pmos, design.sizes, current, self.swing(), self.vdd(corner), self.rules["margin_v"])

    def place(self, integrating_units, unit_width_um, tail_scale=1.0):
        """The design of one Cintg count, unit width and tail scale, or None where no vcm fits or a device
        leaves the characterised range."""
        design = Design(unit_width_um, integrating_units, round(math.pi * integrating_units), tail_scale=tail_scale)
        try:
            windows = self.settle(design)
        except (gmid.TableError, stack.StackError, Infeasible):
            return None, None
        return (design if windows else None), windows

    def settle(self, design):
        """Size the stack at the design corner's lock current and put vcm in the middle of the window that every
        corner leaves in lock; the windows, or None where they do not overlap."""
        design_corner = self.rules["design_corner"]
        for _ in range(3):
            if design.sizes:
                current = self.lock(design_corner, design, compress=False)[0]
            else:
                current = current_for_gm(self.tables[design_corner][NMOS], 2 * design.c1_units * self.unit_cap(design_corner)
                                         / self.t2, self.side(design, "master"), self.rules["pair_length_um"], design.vcm, 0.95)
            design.sizes = self.stack_sizes(design, current)
            windows = {corner: self.window(corner, design, self.lock(corner, design)[0]) for corner in self.corners}
            low = max(window[0] for window in windows.values())
            high = min(window[1] for window in windows.values())
            if high - low < self.rules["vcm_window_least_mv"] / 1000:
                return None
            design.vcm = round((low + high) / 2, 3)
        return windows

    def choose_vref(self, design):
        """vref in the plan's range that least moves f0 at the corner of most compression, offset included."""
        low, high = self.rules["vref_mv"]
        worst = greatest({corner: self.evaluate(corner, design).compression for corner in self.corners})
        best = None
        for millivolts in range(low, high + 1):
            design.vref = millivolts / 1000
            figures = self.evaluate(worst, design)
            residual = 3 * self.offsets(figures, design)["loop"] / millivolts
            cost = abs(figures.terms["compression at vref"]) + residual
            if best is None or cost < best[0] - 1e-12:
                best = (cost, millivolts)
        design.vref = best[1] / 1000
        return worst

    def centre(self, design):
        """The C1 count that puts f0 at tt nearest its target."""
        nominal = "tt_27" if "tt_27" in self.corners else next(iter(self.corners))
        best = None
        for units in range(design.c1_units - 4, design.c1_units + 5):
            trial = replace(design, c1_units=units)
            error = abs(self.evaluate(nominal, trial).f0_hz / self.target["f0_hz"] - 1)
            if best is None or error < best[0] - 1e-9:
                best = (error, units)
        design.c1_units = best[1]

    def area_parts(self, design, c2_units, lf_units):
        """Every cap array counted in unit sites with its ring, then the blocks the plan budgets."""
        half = design.integrating_units // 2
        load, store = self.rules["cm_load_units"], self.rules["storage_units"]
        arrays = [("slave Cintg, integrator 1", [half, half]), ("slave Cintg, integrator 2", [half, half]),
                  ("slave CM loads, integrator 1", [load, load]), ("slave CM loads, integrator 2", [load, load]),
                  ("master C1", [design.c1_units]), ("master C2", [c2_units]), ("master C3a and C3b", [store, store]),
                  ("master CM loads", [load, load]), ("error amplifier C3a and C3b", [store, store]),
                  ("error amplifier CM loads", [load, load]), ("loop filter", [lf_units])]
        parts = []
        for name, counts in arrays:
            try:
                counted = area.array_area(counts, self.rules["unit_um"])
            except area.AreaError as error:
                raise SizingError(f"{name}: {error}") from None
            parts.append((name, counted.total_um2, counted))
        for block in self.rules["block"]:
            parts.append((block["name"], float(block["area_um2"]), None))
        return parts

    def predict(self, design, k_a=1):
        """Every corner's figures, with the random terms, offsets and supply current filled in."""
        figures = {}
        for corner in self.corners:
            each = self.evaluate(corner, design)
            each.sigma = self.matching(each, design)
            each.offset = self.offsets(each, design, k_a)
            each.supply = self.supply(design, each.current, k_a)
            each.f0_error_pct = 100 * (each.f0_hz / self.target["f0_hz"] - 1)
            random = 100 * math.hypot(3 * each.sigma["f0"], 3 * each.offset["loop"] / 1000 / design.vref)
            each.f0_worst_pct = abs(each.f0_error_pct) + random + self.rules["t2_edge_pct"]
            spread = 3 * each.sigma["q"]
            each.q_range = (each.q * (1 - spread), each.q * (1 + spread))
            each.window = self.window(corner, design, each.current)
            figures[corner] = each
        return figures

    def candidates(self):
        """For each Cintg count the narrowest unit that fits, the tail widened until f0 closes, vref and C1
        chosen, and its figures."""
        found = []
        for units in self.rules["integrating_units"]:
            if units % 4:
                raise SizingError(f"Cintg of {units} units can't be drawn as two anti-parallel halves of an even count")
            width = next((width for width in self.rules["unit_widths_um"] if self.place(units, width)[0]), None)
            if width is None:
                found.append((units, None, None))
                continue
            best = None
            for scale in self.rules["tail_scales"]:
                design, _ = self.place(units, width, scale)
                if design is None:
                    continue
                try:
                    self.choose_vref(design)
                    settled = True
                    for _ in range(2):
                        self.centre(design)
                        settled = settled and self.settle(design) is not None
                    if not settled:
                        continue
                    figures = self.predict(design)
                except (gmid.TableError, stack.StackError, Infeasible):
                    continue
                worst = max(each.f0_worst_pct for each in figures.values())
                if best is None or worst < best[0]:
                    best = (worst, design, figures)
                if worst <= self.target["f0_pct"]:
                    break
            found.append((units, best[1], best[2]) if best else (units, None, None))
        return found

    def pick(self, found):
        """The least Cintg count whose worst f0 error and supply current fit, since area grows with the count;
        where none fits, the least count that fits the supply current."""
        fitting = [(units, design, figures) for units, design, figures in found if design is not None]
        if not fitting:
            raise SizingError("no Cintg count and unit width leave every device its margin at every corner")

        def cost(entry):
            _, _, figures = entry
            supply = max(each.supply for each in figures.values())
            worst = max(each.f0_worst_pct for each in figures.values())
            return (supply > self.target["supply_a"], worst > self.target["f0_pct"], entry[0], worst)

        return min(fitting, key=cost)

    # LOOP
    def loop_corners(self, design, figures):
        """The tuning loop at every corner: the master's gm over the tuning range and its lock point."""
        nominal = 2 * figures["tt_27" if "tt_27" in figures else next(iter(figures))].current
        low, high = loop.TAIL_RANGE
        corners = []
        for name, each in figures.items():
            tails = [nominal * (low + (high - low) * k / 40) for k in range(41)]
            vdrain = each.stack.fold_node
            gms = [self.pair(name, design, "master", tail / 2, vdrain)["gm"] for tail in tails]
            gm_lock = self.pair(name, design, "master", each.current, vdrain)["gm"]
            c2 = design.c2_units * each.caps["unit"]
            corners.append(loop.Corner(name, (tails, gms), c1=gm_lock * self.t2 / 2, c2=c2, i_nom=nominal,
                                       vref=design.vref, v_span=self.rules["vtune_span_v"], fclk=self.rules["fclk_hz"],
                                       n=self.rules["n"], cycle_periods=self.rules["cycle_periods"]))
        return corners, nominal

    def c2_units(self, design, figures):
        """The fewest C2 units that hold ten times the gate capacitance of the largest error amplifier's input, so
        that a matched MIM cap and not a gate sets the charge-sharing pole."""
        most = max(loop.K_VALUES)
        gate = max(each.pair["master"]["cgg"] for each in figures.values()) * most
        unit = min(each.caps["unit"] for each in figures.values())
        return max(1, math.ceil(10 * gate / unit))


@dataclass
class Result:
    design: Design
    figures: dict
    loop: object
    nominal_tail: float
    parts: list
    area: object
    telescopic: object
    candidates: list
    misses: list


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


def size(sizer=None):
    sizer = sizer or Sizer()
    found = sizer.candidates()
    _, design, figures = sizer.pick(found)

    # LOOP AND C2
    design.c2_units = sizer.c2_units(design, figures)
    corners, nominal = sizer.loop_corners(design, figures)
    chosen = loop.choose(corners, margin_aim=sizer.rules["loop_margin_aim_deg"],
                         lock_target=sizer.rules["lock_time_aim_us"] * 1e-6)
    design.loop = chosen.choice
    k_a = chosen.choice.k_a
    figures = sizer.predict(design, k_a)
    for each in figures.values():
        each.supply_top = sizer.supply(design, loop.TAIL_RANGE[1] * nominal / 2, k_a)
    lf_units = round(chosen.choice.c_lf / loop.MIM_UNIT)

    # AREA
    parts = sizer.area_parts(design, design.c2_units, lf_units)
    total = area.block_total([(name, value) for name, value, _ in parts], sizer.rules["block_area_before_routing_um2"])

    # TELESCOPIC AT THE DESIGN CORNER
    corner = sizer.rules["design_corner"]
    telescopic = stack.telescopic(sizer.tables[corner][NMOS], sizer.tables[corner][PMOS], design.sizes,
                                  figures[corner].current, design.vcm, sizer.swing(), sizer.vdd(corner), sizer.rules["margin_v"])
    result = Result(design, figures, chosen, nominal, parts, total, telescopic, found, [])
    result.misses = misses(sizer, result)
    return result


def misses(sizer, result):
    """Every figure that misses its locked limit or the plan's budget, as one line each."""
    rules, target, found = sizer.rules, sizer.target, []
    low, high = target["q_range"]
    for name, each in result.figures.items():
        if each.f0_worst_pct > target["f0_pct"]:
            found.append(f"f0 at {name}: {each.f0_worst_pct:.2f}% with the 3-sigma terms, over {target['f0_pct']:g}%")
        if not low <= each.q <= high:
            found.append(f"Q at {name}: {each.q:.3f}, outside {low:g} to {high:g}")
        if not (low <= each.q_range[0] and each.q_range[1] <= high):
            found.append(f"Q at {name} with 3-sigma matching: {each.q_range[0]:.3f} to {each.q_range[1]:.3f}, "
                         f"outside {low:g} to {high:g}")
        if 3 * each.offset["residual"] + rules["injection_mv"] > target["offset_mv"]:
            found.append(f"residual offset at {name}: {3 * each.offset['residual'] + rules['injection_mv']:.3f} mV "
                         f"at 3 sigma, over {target['offset_mv']:g} mV")
        if 3 * each.offset["loop"] + rules["injection_mv"] > target["offset_mv"]:
            found.append(f"loop offset at {name}: {3 * each.offset['loop'] + rules['injection_mv']:.3f} mV at 3 sigma, "
                         f"over {target['offset_mv']:g} mV")
        if each.node_gain < rules["gain_least"]:
            found.append(f"DC gain of a node of {rules['gain_cells']} cells at {name}: {each.node_gain:.0f}, "
                         f"under {rules['gain_least']}")
        for device in short(each.stack, rules["margin_v"]):
            found.append(f"saturation margin at {name}: {device.role} has {1000 * device.margin:.1f} mV, "
                         f"under {1000 * rules['margin_v']:.0f} mV")
        ratio = 2 * each.current / result.nominal_tail
        if not loop.TAIL_RANGE[0] <= ratio <= loop.TAIL_RANGE[1]:
            found.append(f"tail at {name}: {ratio:.2f} times nominal, outside the tuning range")
        if 300 * each.sigma["f0"] > rules["matching_budget_pct"]:
            found.append(f"plan budget, master-to-slave matching at {name}: "
                         f"{300 * each.sigma['f0']:.2f}% at 3 sigma, "
                         f"over {rules['matching_budget_pct']:g}%")
    supply = result.figures[greatest({name: each.supply for name, each in result.figures.items()})]
    if supply.supply > target["supply_a"]:
        found.append(f"supply current at {supply.name}: {1000 * supply.supply:.3f} mA, over {1000 * target['supply_a']:g} mA")
    for name, figures in result.loop.corners.items():
        if figures.phase_margin < loop.PHASE_MARGIN_MIN:
            found.append(f"loop phase margin at {name}: {figures.phase_margin:.1f} degrees, under {loop.PHASE_MARGIN_MIN:g}")
        if figures.lock_time > target["lock_time_s"]:
            found.append(f"lock time at {name}: {1e6 * figures.lock_time:.1f} us, over {1e6 * target['lock_time_s']:g} us")
    if result.area.miss:
        found.append(f"area before routing: {result.area.total_um2:,.0f} um2, over {result.area.limit_um2:,.0f} um2")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.sizing")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--predictions", type=Path, default=PREDICTIONS)
    parser.add_argument("--check", action="store_true", help="compare with the written files instead of writing them")
    arguments = parser.parse_args(argv)
    try:
        sizer = Sizer()
        result = size(sizer)
        written = {arguments.doc: report.markdown(sizer, result), arguments.sizes: report.sizes(sizer, result),
                   arguments.predictions: report.predictions(sizer, result)}
    except (ValueError, RuntimeError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    stale = []
    for path, text in written.items():
        if arguments.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(str(path))
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
    if stale:
        print(f"sizing: {', '.join(stale)} differ from a fresh run; run make sizing and commit", file=sys.stderr)
        return 1
    for miss in result.misses:
        print(f"miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
