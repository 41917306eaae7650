import re
from collections import Counter
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

# Terminal count and the parameters each kit device takes, with the kit's defaults where it has one
DEVICES = {
    "sg13_lv_nmos": (4, {"w": None, "l": None, "ng": Decimal(1), "m": Decimal(1)}),
    "sg13_lv_pmos": (4, {"w": None, "l": None, "ng": Decimal(1), "m": Decimal(1)}),
    "rppd": (3, {"w": None, "l": None, "m": Decimal(1)}),
    "cap_cmim": (2, {"w": None, "l": None, "m": Decimal(1)}),
}
SCALES = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)$", re.IGNORECASE)
SETTING = re.compile(r"^(\w+)=(?:'([^'\s]*)'|([^'\s]+))$")


class CircuitError(ValueError):
    pass


class Device(NamedTuple):
    model: str
    w: Decimal
    l: Decimal
    ng: Decimal | None
    m: Decimal
    nets: tuple


class Circuit(NamedTuple):
    name: str
    ports: tuple
    devices: tuple


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise CircuitError(f"{where}: {text!r} is not a number")
    return Decimal(found.group(1)).scaleb(SCALES[found.group(2).lower()])


def statements(text):
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CircuitError(f"line {number}: a continuation follows no statement")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def device(number, line):
    words = line.split()
    where = f"line {number}, {words[0]}"
    nodes = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if not nodes:
        raise CircuitError(f"{where}: no model")
    model = nodes.pop().lower()
    if model not in DEVICES:
        raise CircuitError(f"{where}: model {model} is no kit device that is compared")
    terminals, defaults = DEVICES[model]
    if len(nodes) != terminals:
        raise CircuitError(f"{where}: {model} has {len(nodes)} nets, not {terminals}")

    given = {}
    for setting in settings:
        found = SETTING.match(setting)
        if not found:
            raise CircuitError(f"{where}: parameter {setting!r} can't be read")
        key = found.group(1).lower()
        if key not in defaults:
            raise CircuitError(f"{where}: {model} takes no parameter {key}")
        if key in given:
            raise CircuitError(f"{where}: parameter {key} is given twice")
        given[key] = value(found.group(2) if found.group(2) is not None else found.group(3), f"{where}, {key}")
    sizes = {}
    for key, default in defaults.items():
        if key not in given and default is None:
            raise CircuitError(f"{where}: {model} has no {key}")
        sizes[key] = given.get(key, default)
    return Device(model, sizes["w"], sizes["l"], sizes.get("ng"), sizes["m"], tuple(net.lower() for net in nodes))


def read(text):
    """The one .SUBCKT of a flat netlist of kit devices, with its devices sorted and their names dropped."""
    lines = statements(text)
    if not lines or not lines[0][1].lower().startswith(".subckt"):
        raise CircuitError("the netlist does not begin with a .SUBCKT")
    header = lines[0][1].split()
    if len(header) < 2:
        raise CircuitError(f"line {lines[0][0]}: the .SUBCKT has no name")
    if not lines[-1][1].lower().startswith(".ends"):
        raise CircuitError("the netlist does not end with .ENDS")

    names = set()
    devices = []
    for number, line in lines[1:-1]:
        name = line.split()[0].lower()
        if not name.startswith("x"):
            raise CircuitError(f"line {number}: {line.split()[0]} is no X instance")
        if name in names:
            raise CircuitError(f"line {number}: instance {name} is given twice")
        names.add(name)
        devices.append(device(number, line))
    ports = tuple(port.lower() for port in header[2:])
    if len(set(ports)) != len(ports):
        raise CircuitError(f"line {lines[0][0]}: a port is listed twice")
    return Circuit(header[1].lower(), ports, tuple(sorted(devices)))


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"no netlist {path}")
    try:
        return read(path.read_text())
    except CircuitError as error:
        raise CircuitError(f"{path}: {error}") from None


def microns(length):
    return f"{length.scaleb(6).normalize():f}u"


def shown(found):
    sizes = f"w={microns(found.w)} l={microns(found.l)}" + ("" if found.ng is None else f" ng={found.ng}") + f" m={found.m}"
    return f"{found.model} {' '.join(found.nets)} {sizes}"


def differences(expected, found):
    """Empty when both circuits have the same name, the same ports in order and the same devices."""
    lines = []
    if expected.name != found.name:
        lines.append(f"name {found.name}, not {expected.name}")
    if expected.ports != found.ports:
        lines.append(f"ports {' '.join(found.ports)}, not {' '.join(expected.ports)}")
    wanted, given = Counter(expected.devices), Counter(found.devices)
    for record, count in sorted((wanted - given).items()):
        lines.append(f"missing {count} x {shown(record)}")
    for record, count in sorted((given - wanted).items()):
        lines.append(f"extra {count} x {shown(record)}")
    return lines
