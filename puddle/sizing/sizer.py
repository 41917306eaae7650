import argparse
import math
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import mismatch
from . import biquad, checks, gmid, limits, loop, matching, operating_point, parts, report, search, stack, tuning
from .design import SIZES, Design, design_from_sizes
from .operating_point import NMOS, PMOS
from .specification import INPUTS, LIMITS, ROOT, SizingError, inputs, targets, unit_cap

PREDICTIONS = ROOT / "sizing" / "predictions.csv"
DOC = ROOT / "doc" / "sizing.md"
RUNS = ROOT / "build" / "sizing"


class Sizer:
    """The targets, the plan's inputs, the kit's tables and mismatch terms, and the pair sweeps and locks found so
    far. With logs, the pair sweeps are read from the logs in that folder instead of ngspice."""

    def __init__(self, tables=None, inputs_path=INPUTS, limits_path=LIMITS, runs=RUNS, logs=None):
        self.tables_path, self.inputs_path, self.limits_path = tables, inputs_path, limits_path
        self.logs = logs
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
        self.locks = {}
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

    def t2(self, design):
        return design.n / self.rules["fclk_hz"]

    def c1(self, design, corner):
        """C1 at this corner: its whole units and a square unit of the fractional area."""
        whole = design.c1_units * self.unit_cap(corner)
        if design.c1_fraction <= 0:
            return whole
        return whole + unit_cap(self.rules["unit_um"] * math.sqrt(design.c1_fraction), self.corners[corner]["cap"])

    def edge_pct(self, design):
        return 100 * self.rules["t2_edge_ns"] * 1e-9 / self.t2(design)

    def swing(self):
        """Largest output amplitude a side, from the ideal biquad at the specification's input."""
        ratio = self.rules["input_over_f0"]
        gain = 1 / abs(complex(1 - ratio ** 2, ratio / self.target["q"]))
        return self.rules["input_vpp"] / 2 * gain / 2

    @property
    def f0_budget_pct(self):
        return self.target["f0_pct"] - self.rules["extraction_allowance_pct"]

    def predict(self, design, k_a=1):
        """Every corner's figures, with the random terms, offsets and supply current filled in."""
        figures = {}
        nominal = biquad.NOMINAL if biquad.NOMINAL in self.corners else next(iter(self.corners))
        first = biquad.evaluate(self, nominal, design)
        nominal_current = first.current
        for corner in self.corners:
            each = first if corner == nominal else biquad.evaluate(self, corner, design, nominal_current)
            each.sigma = matching.master_to_slave(self, each, design)
            each.offset = matching.offsets(self, each, design, k_a)
            each.supply = operating_point.supply(self, each, k_a)
            each.supply_top = operating_point.supply(self, each, k_a, loop.TAIL_RANGE[1] * nominal_current / each.current)
            each.f0_error_pct = 100 * (each.f0_hz / self.target["f0_hz"] - 1)
            random = 100 * math.hypot(3 * each.sigma["f0"], 3 * each.offset["loop"] / 1000 / design.vref)
            each.f0_worst_pct = abs(each.f0_error_pct) + random + self.edge_pct(design)
            spread = 3 * each.sigma["q"]
            each.q_range = (each.q * (1 - spread), each.q * (1 + spread))
            each.window = operating_point.window(self, corner, design, each.current)
            each.least_margin = min(device.margin for stack_found in [each.master_stack, each.second] + each.node1
                                    for device in stack_found.devices)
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
    chosen: object = None
    per_cell: list = None
    shared_parts: list = None
    c1_steps: list = None
    vref_terms: tuple = None


def close(sizer, candidate):
    """The chosen loop, C2, the figures with the loop's error amplifier and the drawn area of one candidate."""
    design = candidate.design
    design.c2_units = tuning.c2_units(candidate.figures)
    corners, nominal = tuning.loop_corners(sizer, design, candidate.figures)
    chosen = loop.choose(corners, margin_aim=sizer.rules["loop_margin_aim_deg"],
                         lock_target=sizer.rules["lock_time_aim_us"] * 1e-6)
    design.loop = chosen.choice
    candidate.figures = sizer.predict(design, chosen.choice.k_a)
    parts_found = parts.block_parts(sizer, design, candidate.figures[sizer.rules["design_corner"]],
                                    round(chosen.choice.c_lf / loop.MIM_UNIT))
    candidate.area = parts.total(sizer, parts_found)
    candidate.loop, candidate.nominal, candidate.parts = chosen, nominal, parts_found
    return candidate


# PARALLEL SEARCH
# Each worker process keeps one Sizer, so its tables load once and its pair sweeps are reused across its points
WORKER = {}


def start_worker(arguments):
    WORKER["sizer"] = Sizer(*arguments)


def run_point(index):
    sizer = WORKER["sizer"]
    point = search.grid(sizer)[index]
    units, n, tail_length, tail_gm_id, stack_set, node_stack = point
    sizer.runs = (Path(WORKER["runs"]) / f"cintg{units}_n{n}_tail{tail_length:g}_{tail_gm_id:g}_{stack_set['name']}_"
                  f"{node_stack.replace(' ', '_')}")
    candidate = search.evaluate(sizer, *point)
    if candidate.design is not None:
        close(sizer, candidate)
    return candidate


def search_all(sizer, workers=None):
    """Every candidate of the grid, evaluated in worker processes; the order of the grid is kept."""
    count = len(search.grid(sizer))
    workers = workers or min(count, len(os.sched_getaffinity(0)))
    if workers <= 1:
        return search.candidates(sizer, close)
    arguments = (sizer.tables_path, sizer.inputs_path, sizer.limits_path, sizer.runs, sizer.logs)
    WORKER["runs"] = sizer.runs
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(workers, mp_context=context, initializer=start_worker, initargs=(arguments,)) as pool:
        return list(pool.map(run_point, range(count)))


def size(sizer=None, workers=None):
    sizer = sizer or Sizer()
    found = search_all(sizer, workers)
    chosen = search.pick(sizer, found)
    design, figures = chosen.design, chosen.figures

    # TELESCOPIC AT THE DESIGN CORNER
    corner = sizer.rules["design_corner"]
    telescopic = stack.telescopic(sizer.tables[corner][NMOS], sizer.tables[corner][PMOS], design.sizes,
                                  figures[corner].current, design.vcm, sizer.swing(), sizer.vdd(corner), sizer.rules["margin_v"])
    per_cell = parts.per_cell_stacks(sizer, figures[corner])
    shared = parts.stack_groups(sizer, "integrator 1 shared stack", figures[corner].shared)
    result = Result(design, figures, chosen.loop, chosen.nominal, chosen.parts, chosen.area, telescopic, found, [],
                    chosen, per_cell, shared, c1_steps(sizer, design), vref_table(sizer, design))
    result.misses = limits.misses(sizer, result)
    return result


def c1_steps(sizer, design):
    """(C1 in units, step of f0 at tt for one step of C1, f0 error at tt) for C1 of whole units only and for
    the chosen C1 with its part unit."""
    nominal = biquad.NOMINAL if biquad.NOMINAL in sizer.corners else next(iter(sizer.corners))
    whole = replace(design, c1_fraction=0.0)
    search.centre(sizer, whole, fraction=False)
    found = []
    for each, step in ((whole, 1.0), (design, sizer.rules["c1_fraction_step"])):
        f0 = biquad.evaluate(sizer, nominal, each).f0_hz
        found.append((each.c1_count, step / each.c1_count, 100 * (f0 / sizer.target["f0_hz"] - 1)))
    return found


def vref_table(sizer, design):
    """The corner of most compression and (vref in mV, compression term, offset term) in steps of 5 mV."""
    corner = search.greatest({name: biquad.lock(sizer, name, design)[-1] for name in sizer.corners})
    low, high = (round(value) for value in sizer.rules["vref_mv"])
    return corner, [(mv,) + search.vref_terms(sizer, design, corner, mv) for mv in range(low, high + 1, 5)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.sizing")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--predictions", type=Path, default=PREDICTIONS)
    parser.add_argument("--check", action="store_true", help="compare with the written files instead of writing them")
    parser.add_argument("--logs", type=Path, help="read each pair sweep from its log in this folder instead of ngspice")
    parser.add_argument("--record", type=Path, help="write the log of each pair sweep into this folder")
    arguments = parser.parse_args(argv)
    if arguments.logs and arguments.record:
        parser.error("--logs and --record can't be given together")
    try:
        if arguments.record:
            checks.RECORD = (arguments.record, f"written by python -m puddle.sizing --record (make sizing) with "
                                               f"{gmid.ngspice_version()}")
        sizer = Sizer(logs=arguments.logs)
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

    # THE WRITTEN SIZES
    # The tests evaluate the design as the sizes file records it, so its pair sweeps are run, or read, here too
    try:
        Sizer(runs=RUNS / "written", logs=arguments.logs).predict(design_from_sizes(arguments.sizes))
    except (ValueError, RuntimeError) as error:
        print(f"sizing failed on the written sizes: {error}", file=sys.stderr)
        return 1
    for miss in result.misses:
        print(f"miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
