import argparse
import sys
from pathlib import Path

from . import params
from .blocks import gm_cell_layout, gmc_filter, gmc_integrator
from .primitives import cap_array_layout, cascode_layout, cc_pair_layout, mirror_layout, rstring_layout
from .primitives import mim_pair_layout, mim_plain_layout, mos_cap_layout

GENERATORS = {"cc_pair": cc_pair_layout, "mirror": mirror_layout, "rstring": rstring_layout, "cap_array": cap_array_layout,
              "mim_plain": mim_plain_layout, "mim_pair": mim_pair_layout, "mos_cap": mos_cap_layout,
              "cascode": cascode_layout, "gm_cell": gm_cell_layout,
              "gmc_integrator": gm_cell_layout.Composed(gmc_integrator),
              "gmc_filter": gm_cell_layout.Composed(gmc_filter)}


def generator(table):
    name = table.get("generator")
    if name not in GENERATORS:
        raise params.ParameterError(f"{table.get('name', '?')}: generator {name!r} is none of {', '.join(GENERATORS)}")
    return GENERATORS[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.layout")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        table = params.read(arguments.parameters)
        module = generator(table)
        canvas = module.build(table)
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(arguments.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
