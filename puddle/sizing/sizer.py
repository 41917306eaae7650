import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import mismatch
from . import area, biquad, gmid, limits, loop, matching, operating_point, report, search, stack, tuning
from .design import SIZES, Design
from .operating_point import NMOS, PMOS
from .specification import INPUTS, LIMITS, ROOT, SizingError, inputs, targets, unit_cap

PREDICTIONS = ROOT / "sizing" / "predictions.csv"
DOC = ROOT / "doc" / "sizing.md"
RUNS = ROOT / "build" / "sizing"


class Sizer:
    """The targets, the plan's inputs, the kit's tables and mismatch terms, and the pair sweeps run so far."""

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

    def side(self, design, cell):
        return self.units[cell] * design.unit_width_um

    def vdd(self, corner):
        return self.corners[corner]["vdd"]

    def unit_cap(self, corner):
        return unit_cap(self.rules["unit_um"], self.corners[corner]["cap"])

    def swing(self):
        """Largest output amplitude a side, from the ideal biquad at the specification's input."""
        ratio = self.rules["input_over_f0"]
        gain = 1 / abs(complex(1 - ratio ** 2, ratio / self.target["q"]))
        return self.rules["input_vpp"] / 2 * gain / 2

    def predict(self, design, k_a=1):
        """Every corner's figures, with the random terms, offsets and supply current filled in."""
        figures = {}
        for corner in self.corners:
            each = biquad.evaluate(self, corner, design)
            each.sigma = matching.master_to_slave(self, each, design)
            each.offset = matching.offsets(self, each, design, k_a)
            each.supply = operating_point.supply(self, each.current, k_a)
            each.f0_error_pct = 100 * (each.f0_hz / self.target["f0_hz"] - 1)
            random = 100 * math.hypot(3 * each.sigma["f0"], 3 * each.offset["loop"] / 1000 / design.vref)
            each.f0_worst_pct = abs(each.f0_error_pct) + random + self.rules["t2_edge_pct"]
            spread = 3 * each.sigma["q"]
            each.q_range = (each.q * (1 - spread), each.q * (1 + spread))
            each.window = operating_point.window(self, corner, design, each.current)
            figures[corner] = each
        return figures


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


def size(sizer=None):
    sizer = sizer or Sizer()
    found = search.candidates(sizer)
    _, design, figures = search.pick(sizer, found)

    # LOOP AND C2
    design.c2_units = tuning.c2_units(figures)
    corners, nominal = tuning.loop_corners(sizer, design, figures)
    chosen = loop.choose(corners, margin_aim=sizer.rules["loop_margin_aim_deg"],
                         lock_target=sizer.rules["lock_time_aim_us"] * 1e-6)
    design.loop = chosen.choice
    k_a = chosen.choice.k_a
    figures = sizer.predict(design, k_a)
    for each in figures.values():
        each.supply_top = operating_point.supply(sizer, loop.TAIL_RANGE[1] * nominal / 2, k_a)
    loop_filter_units = round(chosen.choice.c_lf / loop.MIM_UNIT)

    # AREA
    parts = area.block_parts(sizer.rules, design, loop_filter_units)
    total = area.block_total([(name, value) for name, value, _ in parts], sizer.rules["block_area_before_routing_um2"])

    # TELESCOPIC AT THE DESIGN CORNER
    corner = sizer.rules["design_corner"]
    telescopic = stack.telescopic(sizer.tables[corner][NMOS], sizer.tables[corner][PMOS], design.sizes,
                                  figures[corner].current, design.vcm, sizer.swing(), sizer.vdd(corner), sizer.rules["margin_v"])
    result = Result(design, figures, chosen, nominal, parts, total, telescopic, found, [])
    result.misses = limits.misses(sizer, result)
    return result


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
