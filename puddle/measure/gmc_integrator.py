import argparse
import math
import os
import re
import sys
from pathlib import Path

from .. import params
from ..primitives import mim_plain
from . import post
from .gm_phase import lag_deg

FIGURES = ["gmc_integrator_tail_scale", "gmc_integrator_vdd", "gmc_integrator_out_cm_mv", "gmc_integrator_fold_ref_v",
           "gmc_integrator_sink_v", "gmc_integrator_lead_sg_v", "gmc_integrator_f0_hz", "gmc_integrator_phase_deg",
           "gmc_integrator_unity_hz", "gmc_integrator_unity_phase_deg", "gmc_integrator_gain_1khz",
           "gmc_integrator_cap_ff", "gmc_integrator_gm1_us"]
POSITIVE = ["gmc_integrator_f0_hz", "gmc_integrator_unity_hz", "gmc_integrator_gain_1khz", "gmc_integrator_cap_ff",
            "gmc_integrator_gm1_us", "gmc_integrator_lead_sg_v"]
CELL = Path("cells/gmc_integrator.toml")
DECK = Path("benches/gmc_integrator.sp")
SUBCKT = "gmc_integrator"
SIDES = {"p": ("outp", "plate_p"), "n": ("outn", "plate_n")}

MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b")
WIRE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)\s*$", re.I)
PREFIXES = {"": 1e15, "f": 1, "p": 1e3}


class IntegratorError(ValueError):
    pass


def figures(text):
    found = post.positive(post.named(text, FIGURES, IntegratorError), POSITIVE, IntegratorError)
    if not -180 < found["gmc_integrator_phase_deg"] < 0:
        raise IntegratorError(f"the phase at f0 of {found['gmc_integrator_phase_deg']:g} degrees is not a lagging "
                              "integrator's, so an output's sense is swapped")
    return found


def servo_targets(deck=DECK, error=IntegratorError):
    """The folding reference's drop below vdd and the sink node's voltage that the deck's servos hold."""
    found = post.deck_params(deck, ("fold_ref_drop", "sink_v"), error)
    return found["fold_ref_drop"], found["sink_v"]


def check_servos(found, targets, stacks, vdd, error=IntegratorError):
    """Each stack's (folding reference, sink node) figures must sit at the servos' targets."""
    drop, sink = targets
    for fold, sink_node in stacks:
        for name, target in ((fold, found[vdd] - drop), (sink_node, sink)):
            if abs(found[name] - target) > post.SERVO_TOLERANCE_V:
                raise error(f"{name} = {found[name]:.4f} V, not the servo's {target:.4f} V, so the operating point "
                            "failed or settled elsewhere")


def side(net, sides=SIDES):
    """p or n where a piece of the extracted netlist belongs to an output or its plate, else None."""
    name = net.split("__", 1)[0]
    return next((key for key, names in sides.items() if name in names), None)


def subckt(text, name=SUBCKT):
    """The lines of one .subckt of a netlist, continuations joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I)]
    if len(starts) != 1:
        raise IntegratorError(f"the extracted netlist holds {len(starts)} .subckt {name}, not one")
    for k in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[k], re.I):
            return lines[starts[0] + 1:k]
    raise IntegratorError(f"the .subckt {name} of the extracted netlist has no .ends")


def netlist_capacitance(text, cm_load_ff, unit_of=mim_plain.value_ff, sides=SIDES, name=SUBCKT):
    """Differential capacitance in fF between the outputs from the extracted netlist: the MIM units across them by
    the kit's model, the wiring across them, and each side's CM load and wiring to other nets in series."""
    across = mim = 0.0
    grounded = {"p": cm_load_ff, "n": cm_load_ff}
    units = 0
    for line in subckt(text, name):
        match = MIM.match(line)
        if match:
            if {side(match.group(1), sides), side(match.group(2), sides)} != {"p", "n"}:
                continue
            sizes = dict(SIZE.findall(match.group(3)))
            if set(sizes) != {"w", "l"}:
                raise IntegratorError(f"the MIM line {line.strip()!r} gives no w and l in um")
            mim += unit_of(float(sizes["w"]), float(sizes["l"]))
            units += 1
            continue
        if not line.startswith(("C", "c")):
            continue
        match = WIRE.match(line)
        if not match:
            raise IntegratorError(f"the capacitor line {line.strip()!r} can't be read")
        value = float(match.group(3)) * PREFIXES[match.group(4).lower()]
        first, second = side(match.group(1), sides), side(match.group(2), sides)
        if {first, second} == {"p", "n"}:
            across += value
        elif first != second:
            grounded[first or second] += value
    if not units:
        raise IntegratorError("the extracted netlist has no MIM unit across the outputs")
    series = grounded["p"] * grounded["n"] / (grounded["p"] + grounded["n"])
    return {"mim": mim, "across": across, "series": series, "units": units, "total": mim + across + series}


def report(text, netlist_text, cm_load_ff, targets):
    found = figures(text)
    check_servos(found, targets, [("gmc_integrator_fold_ref_v", "gmc_integrator_sink_v")], "gmc_integrator_vdd")
    capacitance = netlist_capacitance(netlist_text, cm_load_ff)
    total_f = capacitance["total"] * 1e-15
    hand_hz = found["gmc_integrator_gm1_us"] * 1e-6 / (2 * total_f) / (2 * math.pi)
    return [
        ("gmc_integrator_lag_deg", lag_deg(found["gmc_integrator_phase_deg"])),
        ("gmc_integrator_netlist_cap_ff", capacitance["total"]),
        ("gmc_integrator_netlist_mim_ff", capacitance["mim"]),
        ("gmc_integrator_netlist_units", capacitance["units"]),
        ("gmc_integrator_cap_ratio", found["gmc_integrator_cap_ff"] / capacitance["total"]),
        ("gmc_integrator_hand_hz", hand_hz),
        ("gmc_integrator_unity_ratio", found["gmc_integrator_unity_hz"] / hand_hz),
    ]


def cm_load(cell=CELL):
    try:
        table = params.read(cell)
        return params.number(table.get("cm_load", {}), "capacitance_ff", f"{cell}: cm_load")
    except params.ParameterError as error:
        raise IntegratorError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.measure.gmc_integrator")
    parser.add_argument("log", type=Path, nargs="?")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--cell", type=Path, default=CELL)
    parser.add_argument("--deck", type=Path, default=DECK)
    arguments = parser.parse_args(argv)
    log = arguments.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    netlist = arguments.netlist or log.parent / "cells.spice"
    try:
        for path, what in ((log, "the run's log"), (netlist, "the extracted netlist")):
            if not path.is_file():
                raise IntegratorError(f"{what} {path} is missing")
        text = log.read_text()
        post.settled(text, IntegratorError)
        lines = report(text, netlist.read_text(), cm_load(arguments.cell), servo_targets(arguments.deck))
    except (ValueError, RuntimeError, UnicodeDecodeError) as error:
        print(f"gmc_integrator failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
