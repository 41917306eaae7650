import argparse
import io
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ
from hdl21.primitives import MosFamily

from . import cc_pair, params

NETLISTERS = {"cc_pair": (cc_pair.PORTS, cc_pair.netlist_devices)}


def module(table):
    name = table["name"]
    if table.get("generator") not in NETLISTERS:
        raise params.ParameterError(f"{name}: generator {table.get('generator')!r} is none of {', '.join(NETLISTERS)}")
    ports, devices = NETLISTERS[table["generator"]]
    found = devices(table)

    cell = h.Module(name=name)
    for port in ports:
        cell.add(h.Port(name=port))
    for device, drain, gate, source, width, length in found:
        nmos = h.Nmos(w=width / 1000 * µ, l=length / 1000 * µ, family=MosFamily.CORE)
        cell.add(nmos(d=getattr(cell, drain), g=getattr(cell, gate), s=getattr(cell, source), b=cell.b), name=device)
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
