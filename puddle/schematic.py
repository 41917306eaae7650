import argparse
import sys
from pathlib import Path
from typing import NamedTuple

from . import params
from .blocks import gm_cell, gmc_filter, gmc_integrator
from .devices import MOS_KINDS, Capacitor, Mos, Resistor
from .primitives import cap_array, cascode, cc_pair, mirror, rstring
from .primitives import mim_pair, mim_plain, mos_cap

GENERATORS = {"cc_pair": cc_pair, "mirror": mirror, "rstring": rstring, "cap_array": cap_array,
              "mim_plain": mim_plain, "mim_pair": mim_pair, "mos_cap": mos_cap, "cascode": cascode, "gm_cell": gm_cell,
              "gmc_integrator": gmc_integrator, "gmc_filter": gmc_filter}
RESISTORS = ("rppd",)
CAPACITORS = ("cap_cmim",)
TERMINALS = {Mos: ("d", "g", "s", "b"), Resistor: ("p", "n", "b"), Capacitor: ("p", "n")}


class Cell(NamedTuple):
    name: str
    ports: tuple
    devices: list


def check_device(device):
    if isinstance(device, Mos):
        if device.kind not in MOS_KINDS:
            raise params.ParameterError(f"device {device.name}: kind {device.kind!r} is none of {', '.join(MOS_KINDS)}")
    elif isinstance(device, Resistor):
        if device.model not in RESISTORS:
            raise params.ParameterError(f"device {device.name}: model {device.model!r} is none of {', '.join(RESISTORS)}")
    elif isinstance(device, Capacitor):
        if device.model not in CAPACITORS:
            raise params.ParameterError(f"device {device.name}: model {device.model!r} is none of {', '.join(CAPACITORS)}")
    else:
        raise params.ParameterError(f"device {device!r} is no transistor, resistor or capacitor")


def nets(device):
    return device[1:1 + len(TERMINALS[type(device)])]


def cell(table):
    """The ports and device records of a cell, which the Hdl21 and the Jinja2 netlisters both write."""
    name = table["name"]
    if table.get("generator") not in GENERATORS:
        raise params.ParameterError(f"{name}: generator {table.get('generator')!r} is none of {', '.join(GENERATORS)}")
    generator = GENERATORS[table["generator"]]
    devices = generator.netlist_devices(table)
    for device in devices:
        check_device(device)
    return Cell(name, tuple(generator.ports(table)), devices)


def main(prog, text, argv=None):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("parameters", type=Path)
    parser.add_argument("spice", type=Path)
    arguments = parser.parse_args(argv)
    try:
        written = text(params.read(arguments.parameters))
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.spice.parent.mkdir(parents=True, exist_ok=True)
    arguments.spice.write_text(written)
    return 0
