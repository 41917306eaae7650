import argparse
import io
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ
from hdl21.primitives import MosFamily

from . import params
from .devices import Capacitor, Mos, Resistor
from .blocks import gm_cell, gmc_filter, gmc_integrator
from .primitives import cap_array, cascode, cc_pair, mirror, rstring
from .primitives import mim_pair, mim_plain, mos_cap

NETLISTERS = {"cc_pair": cc_pair, "mirror": mirror, "rstring": rstring, "cap_array": cap_array,
              "mim_plain": mim_plain, "mim_pair": mim_pair, "mos_cap": mos_cap, "cascode": cascode, "gm_cell": gm_cell,
              "gmc_integrator": gmc_integrator, "gmc_filter": gmc_filter}
MOS = {"nmos": h.Nmos, "pmos": h.Pmos}
RESISTORS = ("rppd",)
CAPACITORS = ("cap_cmim",)
TERMINALS = {Mos: ("d", "g", "s", "b"), Resistor: ("p", "n", "b"), Capacitor: ("p", "n")}


def instance(device):
    if isinstance(device, Mos):
        if device.kind not in MOS:
            raise params.ParameterError(f"device {device.name}: kind {device.kind!r} is none of {', '.join(MOS)}")
        return MOS[device.kind](w=device.width_nm / 1000 * µ, l=device.length_nm / 1000 * µ, family=MosFamily.CORE)
    if isinstance(device, Resistor):
        if device.model not in RESISTORS:
            raise params.ParameterError(f"device {device.name}: model {device.model!r} is none of {', '.join(RESISTORS)}")
        return h.ThreeTerminalResistor(model=device.model, w=device.width_nm / 1000 * µ, l=device.length_nm / 1000 * µ)
    if isinstance(device, Capacitor):
        if device.model not in CAPACITORS:
            raise params.ParameterError(f"device {device.name}: model {device.model!r} is none of {', '.join(CAPACITORS)}")
        return h.PhysicalCapacitor(model=device.model, w=device.width_nm / 1000 * µ, l=device.length_nm / 1000 * µ)
    raise params.ParameterError(f"device {device!r} is no transistor, resistor or capacitor")


def module(table):
    name = table["name"]
    if table.get("generator") not in NETLISTERS:
        raise params.ParameterError(f"{name}: generator {table.get('generator')!r} is none of {', '.join(NETLISTERS)}")
    generator = NETLISTERS[table["generator"]]
    found = generator.netlist_devices(table)

    cell = h.Module(name=name)
    for port in generator.ports(table):
        cell.add(h.Port(name=port))
    for device in found:
        terminals = TERMINALS[type(device)]
        nets = device[1:1 + len(terminals)]
        for net in nets:
            if not hasattr(cell, net):
                cell.add(h.Signal(name=net))
        cell.add(instance(device)(**{terminal: getattr(cell, net) for terminal, net in zip(terminals, nets)}), name=device.name)
    return cell


def text(table):
    cell = module(table)
    ihp_hdl21.compile(cell)
    buffer = io.StringIO()
    h.netlist(cell, buffer, fmt="spice")
    lines = [line for line in buffer.getvalue().split("\n") if not line.startswith("*")]
    return f"* {table['name']}, written by puddle.netlist with Hdl21\n" + "\n".join(lines).strip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.netlist")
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


if __name__ == "__main__":
    sys.exit(main())
