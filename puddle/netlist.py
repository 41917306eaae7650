import io
import sys

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ
from hdl21.primitives import MosFamily

from . import schematic
from .devices import Capacitor, Mos, Resistor

MOS = {"nmos": h.Nmos, "pmos": h.Pmos}


def instance(device):
    w, l = device.width_nm / 1000 * µ, device.length_nm / 1000 * µ
    if isinstance(device, Mos):
        return MOS[device.kind](w=w, l=l, family=MosFamily.CORE)
    if isinstance(device, Resistor):
        return h.ThreeTerminalResistor(model=device.model, w=w, l=l)
    if isinstance(device, Capacitor):
        return h.PhysicalCapacitor(model=device.model, w=w, l=l)
    raise TypeError(f"device {device!r} is no transistor, resistor or capacitor")


def module(table):
    found = schematic.cell(table)
    cell = h.Module(name=found.name)
    for port in found.ports:
        cell.add(h.Port(name=port))
    for device in found.devices:
        terminals = schematic.TERMINALS[type(device)]
        nets = schematic.nets(device)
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


if __name__ == "__main__":
    sys.exit(schematic.main("python -m puddle.netlist", text))
