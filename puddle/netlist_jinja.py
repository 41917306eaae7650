import sys
from decimal import Decimal

import jinja2

from . import schematic
from .devices import Mos

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Kit devices are X instances laid out as Hdl21 writes them, so that puddle.klvs, signoff's LVS and the
# benches read both netlists alike.
TEMPLATE = """\
* {{ name }}, written by puddle.netlist_jinja with Jinja2
.SUBCKT {{ name }}
+ {{ ports | join(" ") }}
{% for device in devices %}

x{{ device.name }}
+ {{ device.nets | join(" ") }}
+ {{ device.model }}
+ {{ device.parameters | join(" ") }}
{% endfor %}

.ENDS
"""
ENVIRONMENT = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, keep_trailing_newline=True, autoescape=False)


def microns(nm):
    return f"{Decimal(nm) / 1000:f}u"


def instance(device):
    settings = {"w": microns(device.width_nm), "l": microns(device.length_nm)}
    if isinstance(device, Mos):
        model = MODELS[device.kind]
        settings.update(ng=1, m=1)
    else:
        model = device.model
        settings.update(m=1)
    return {"name": device.name, "nets": schematic.nets(device), "model": model,
            "parameters": [f"{key}='{value}'" for key, value in settings.items()]}


def text(table):
    cell = schematic.cell(table)
    return ENVIRONMENT.from_string(TEMPLATE).render(name=cell.name, ports=cell.ports,
                                                    devices=[instance(device) for device in cell.devices])


if __name__ == "__main__":
    sys.exit(schematic.main("python -m puddle.netlist_jinja", text))
