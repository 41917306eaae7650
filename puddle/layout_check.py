import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit, readback

LONGEST_STRETCH_NM = 2000
ROLES = {"mos": ("gate", "drain"), "rppd": ("ends",), "mim": ("plates",)}
PAIRED = ("ends", "plates")
SHAPES = ("rows", "array", "single")
COMMON_CENTROID = "common-centroid"
NO_DUMMY = "none"
HALF = "half"
RINGS = {"ptap": "pSD.drawing", "ntap": "nSD.drawing"}
SCOPES = ("gate", "diffusion")
SIDES = readback.SIDES
NAME = re.compile(r"[A-Za-z_][\w.\-\[\]<>]*$")


class CheckError(RuntimeError):
    pass


# INTENT
@dataclass
class Member:
    name: str
    nets: tuple
    units: int

    def text(self):
        return "/".join(self.nets)


@dataclass
class Group:
    name: str
    line: int
    device: str = None
    role: str = None
    members: list = field(default_factory=list)
    dummy: str = None
    dummies: str = None
    shape: str = None
    centroid: bool = False
    ring: str = None
    ring_net: str = None
    ring_width_nm: float = None
    scope: tuple = None


def read_intent(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"intent file {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CheckError(f"intent file {path} is not text") from None
    groups = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        keyword, arguments = words[0], words[1:]
        if keyword == "group":
            _expect(arguments, 1, where, "group NAME")
            _name(arguments[0], where)
            if any(group.name == arguments[0] for group in groups):
                raise CheckError(f"{where}: group {arguments[0]} is named twice")
            groups.append(Group(arguments[0], number))
            continue
        if not groups:
            raise CheckError(f"{where}: {raw.strip()!r} comes before any group line")
        _keyword(groups[-1], keyword, arguments, where, raw)

    if not groups:
        raise CheckError(f"intent file {path} names no group")
    for group in groups:
        where = f"{path}:{group.line}"
        for key, form in (("device", "device"), ("dummies", "dummy"), ("shape", "pattern"), ("ring", "ring")):
            if getattr(group, key) is None:
                raise CheckError(f"{where}: group {group.name} has no {form} line")
        if not group.members:
            raise CheckError(f"{where}: group {group.name} has no member line")
        if any(group.dummy in member.nets for member in group.members):
            raise CheckError(f"{where}: group {group.name} has its dummy net {group.dummy} on a member")
        if group.dummies == HALF and group.shape != "array":
            raise CheckError(f"{where}: group {group.name} has half-width dummies, which only pattern array takes, not {group.shape}")
        if group.shape == "single":
            units = sum(member.units for member in group.members)
            if len(group.members) != 1 or units != 1:
                raise CheckError(f"{where}: group {group.name} of pattern single needs one member of one unit, "
                                 f"not {len(group.members)} member(s) of {units} unit(s)")
            if group.dummies != NO_DUMMY:
                raise CheckError(f"{where}: group {group.name} of pattern single needs dummy {NO_DUMMY}")
    return groups


def _keyword(group, keyword, arguments, where, raw):
    if keyword == "device":
        _expect(arguments, 2, where, "device KIND ROLE")
        kind, role = arguments
        if kind not in ROLES or role not in ROLES[kind]:
            forms = ", ".join(f"{k} {r}" for k, roles in ROLES.items() for r in roles)
            raise CheckError(f"{where}: device {kind} {role} is none of {forms}")
        _once(group, "device", where)
        group.device, group.role = kind, role
    elif keyword == "member":
        _expect(arguments, 3, where, "member NAME NET UNITS")
        name, text, units = arguments
        _name(name, where)
        nets = tuple(text.split("/"))
        for net in nets:
            _name(net, where)
        if group.role is None:
            raise CheckError(f"{where}: member {name} comes before the group's device line")
        if len(nets) != (2 if group.role in PAIRED else 1):
            form = "two nets joined by /" if group.role in PAIRED else "one net"
            raise CheckError(f"{where}: member {name} of a {group.device} group named by {group.role} needs {form}, not {text}")
        if not units.isdigit() or int(units) < 1:
            raise CheckError(f"{where}: member {name} needs a whole count of units of at least 1, not {units}")
        for other in group.members:
            if other.name == name or set(other.nets) == set(nets):
                raise CheckError(f"{where}: member {name} on {text} repeats member {other.name} on {other.text()}")
        group.members.append(Member(name, nets, int(units)))
    elif keyword == "dummy":
        if arguments == [NO_DUMMY]:
            net, form = None, NO_DUMMY
        elif len(arguments) == 1 or arguments[1:] == [HALF] and arguments[0] != NO_DUMMY:
            net, form = arguments[0], "full" if len(arguments) == 1 else HALF
            _name(net, where)
        else:
            raise CheckError(f"{where}: {raw.strip()!r} is not dummy NET, dummy NET {HALF} or dummy {NO_DUMMY}")
        _once(group, "dummies", where)
        group.dummy, group.dummies = net, form
    elif keyword == "pattern":
        shaped = arguments[:1] in (["rows"], ["array"]) and arguments[1:] in ([], [COMMON_CENTROID])
        if not shaped and arguments != ["single"]:
            raise CheckError(f"{where}: {raw.strip()!r} is not pattern rows or array [{COMMON_CENTROID}], nor pattern single")
        _once(group, "shape", where)
        group.shape, group.centroid = arguments[0], len(arguments) == 2
    elif keyword == "scope":
        _expect(arguments, 2, where, "scope TERMINAL NET")
        terminal, net = arguments
        if group.device != "mos" or terminal not in SCOPES:
            raise CheckError(f"{where}: scope {terminal} needs a mos group and one of {', '.join(SCOPES)}")
        _name(net, where)
        _once(group, "scope", where)
        group.scope = (terminal, net)
    elif keyword == "ring":
        _expect(arguments, 3, where, "ring KIND NET WIDTH")
        kind, net, text = arguments
        if kind not in RINGS:
            raise CheckError(f"{where}: ring {kind} is none of {', '.join(RINGS)}")
        _name(net, where)
        try:
            width = float(text)
        except ValueError:
            width = math.nan
        if not math.isfinite(width) or width <= 0:
            raise CheckError(f"{where}: ring width {text!r} is not a width in um above zero")
        _once(group, "ring", where)
        group.ring, group.ring_net, group.ring_width_nm = kind, net, width * 1000
    else:
        raise CheckError(f"{where}: {raw.strip()!r} is not understood")


def _expect(arguments, count, where, form):
    if len(arguments) != count:
        raise CheckError(f"{where}: expected {form}, got {' '.join(arguments) or 'nothing'} after the keyword")


def _name(text, where):
    if not NAME.match(text):
        raise CheckError(f"{where}: {text!r} is not a net or group name")


def _once(group, key, where):
    if getattr(group, key) is not None:
        form = {"shape": "pattern", "dummies": "dummy"}.get(key, key)
        raise CheckError(f"{where}: group {group.name} has a second {form} line")


# DEVICES
@dataclass
class Device:
    kind: str
    box: db.Box
    x: float
    y: float
    area: float
    size: tuple
    nets: dict

    def describe(self):
        text = ", ".join(f"{role} {'/'.join(str(net) for net in value)}" for role, value in self.nets.items())
        return f"{self.kind} at x {self.x:.0f} nm, y {self.y:.0f} nm ({text})"


@dataclass
class Cell:
    name: str
    layout: db.Layout
    top: db.Cell
    nets: db.LayoutToNetlist
    scale: float
    grid_dbu: float

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*kit.layer(name))))

    def nm(self, value):
        return value * self.scale


def open_cell(path, name):
    layout, top = readback.open_cell(path, name)
    scale = layout.dbu * 1000
    return Cell(name, layout, top, readback.stack_nets(layout, top), scale, kit.rule("grid") * 1000 / scale)


def find_devices(cell, kind):
    """Every device of one kind in the cell, its centre in nm and its nets by role."""
    found = []
    if kind == "mos":
        for polygon in (cell.region("GatPoly.drawing") & cell.region("Activ.drawing")).each_merged():
            box = polygon.bbox()
            middle = box.center().y
            sides = tuple(readback.probe(cell.nets, "Diffusion", db.Point(x, middle)) for x in (box.left - 1, box.right + 1))
            gate = readback.probe(cell.nets, "GatPoly.drawing", readback.inside_point(polygon))
            found.append(_device(cell, kind, polygon, {"gate": (gate,), "diffusion": sides}))
    elif kind == "rppd":
        for polygon in cell.region("PolyRes.drawing").each_merged():
            box = polygon.bbox()
            middle = box.center()
            probes = [db.Point(middle.x, box.bottom - 1), db.Point(middle.x, box.top + 1),
                      db.Point(box.left - 1, middle.y), db.Point(box.right + 1, middle.y)]
            ends = []
            for point in probes:
                net = cell.nets.probe_net(cell.nets.layer_by_name("GatPoly.drawing"), point)
                if net is not None:
                    ends.append(net.name or None)
            found.append(_device(cell, kind, polygon, {"ends": tuple(ends)}))
    else:
        for polygon in cell.region("MIM.drawing").each_merged():
            point = readback.inside_point(polygon)
            top = readback.probe(cell.nets, "MIM.drawing", point)
            bottom = readback.probe(cell.nets, "Metal5.drawing", point)
            found.append(_device(cell, kind, polygon, {"plates": (top, bottom)}))
    return found


def _device(cell, kind, polygon, nets):
    box = polygon.bbox()
    return Device(kind, box, cell.nm(box.left + box.right) / 2, cell.nm(box.bottom + box.top) / 2,
                  cell.nm(cell.nm(polygon.area())), (cell.nm(box.width()), cell.nm(box.height())), nets)


def is_dummy(device, net):
    """A MOS dummy has its gate and every diffusion beside it on the net; a resistor or capacitor both terminals."""
    if net is None:
        return False
    values = [value for values in device.nets.values() for value in values]
    if device.kind == "mos":
        values = [value for value in values if value is not None] if device.nets["gate"][0] == net else [None]
    elif len(values) != 2:
        return False
    return bool(values) and all(value == net for value in values)


def in_scope(device, group):
    """Whether a device can be a member: in a group with a scope line, only one with that terminal on its net."""
    if group.scope is None:
        return True
    terminal, net = group.scope
    return net in device.nets[terminal]


def member_of(device, group):
    """The one member of the group that the device belongs to, or None."""
    if not in_scope(device, group):
        return None
    found = []
    for member in group.members:
        if group.role == "gate":
            hit = device.nets["gate"][0] == member.nets[0]
        elif group.role == "drain":
            hit = member.nets[0] in device.nets["diffusion"]
        elif group.role == "ends":
            hit = sorted(device.nets["ends"], key=str) == sorted(member.nets)
        else:
            hit = device.nets["plates"] == member.nets
        if hit:
            found.append(member)
    return found[0] if len(found) == 1 else None


# CHECKS OF ONE GROUP
@dataclass
class Result:
    cell: str
    group: str
    failures: list = field(default_factory=list)
    spread_nm: float = None
    dummies: tuple = (0, 0)
    ring: str = "not checked"
    contacts: dict = None
    stretch_nm: float = None
    whole_cell: bool = False

    def fail(self, rule, text):
        self.failures.append((rule, text))

    def rank(self):
        """Worse first: a cell that could not be read, more failed rules, a larger centroid spread, a longer stretch."""
        return (self.whole_cell, len(self.failures), self.spread_nm or 0.0, self.stretch_nm or 0.0)

    def summary(self):
        if self.whole_cell:
            return f"{self.cell}: not checked: FAIL"
        spread = "centroid not claimed" if self.spread_nm is None else f"centroid spread {self.spread_nm:.1f} nm"
        dummies = "no dummies" if self.dummies is None else f"dummies {self.dummies[0]}/{self.dummies[1]}"
        parts = [spread, dummies, f"ring {self.ring}"]
        if self.contacts is not None:
            parts.append("contacts " + "/".join(str(self.contacts[side]) for side in SIDES) + " (left/right/bottom/top)")
        if self.stretch_nm is not None:
            parts.append(f"longest stretch {self.stretch_nm / 1000:.3f} um")
        return f"{self.cell} {self.group}: {', '.join(parts)}: {'FAIL' if self.failures else 'PASS'}"

    def lines(self):
        name = self.cell if self.whole_cell else f"{self.cell} {self.group}"
        return [f"FAIL {name} {rule}: {text}" for rule, text in self.failures]


def check_group(cell, group, devices):
    result = Result(cell.name, group.name)
    grid_nm = cell.nm(cell.grid_dbu)

    # MEMBERS
    units = {member.name: [] for member in group.members}
    members = {}
    for device in devices:
        member = member_of(device, group)
        if member is not None:
            units[member.name].append(device)
            members[id(device)] = member
    for member in group.members:
        count = len(units[member.name])
        if count == 0:
            result.fail("member", f"member {member.name} on {member.text()} is not in the GDS")
        elif count != member.units:
            result.fail("member", f"member {member.name} on {member.text()} has {count} units in the GDS, {member.units} in the intent")
    every = [device for found in units.values() for device in found]
    if not every:
        result.fail("member", f"no {group.device} device of the group is in the GDS")
        return result

    # DUMMIES AND PITCH
    if group.shape == "rows":
        ends = _row_ends(result, group, members, devices, grid_nm)
    elif group.shape == "array":
        ends = _array_ring(result, group, every, members, devices, grid_nm)
    else:
        ends = []
    if group.dummies == NO_DUMMY:
        result.dummies = None

    # CENTROID
    if group.centroid:
        centres = [_centroid(found) for found in units.values() if found]
        spread = max(max(axis) - min(axis) for axis in zip(*centres))
        result.spread_nm = spread
        if spread > grid_nm + 1e-6:
            where = ", ".join(f"{name} ({x:.1f}, {y:.1f}) nm" for name, (x, y) in
                              ((name, _centroid(found)) for name, found in units.items() if found))
            result.fail("centroid", f"member centroids differ by {spread:.1f} nm, over one grid of {grid_nm:g} nm: {where}")

    # RING
    box = db.Box()
    for device in every + ends:
        box += device.box
    _ring(result, cell, group, box)
    return result


def _centroid(found):
    area = sum(device.area for device in found)
    return (sum(device.x * device.area for device in found) / area, sum(device.y * device.area for device in found) / area)


def _lines_of(devices, axis, tolerance_nm):
    """Devices grouped into lines of equal y (axis 'y', rows from the bottom) or equal x, each sorted along the line."""
    across = "x" if axis == "y" else "y"
    lines = []
    for device in sorted(devices, key=lambda device: getattr(device, axis)):
        if lines and abs(getattr(device, axis) - getattr(lines[-1][0], axis)) <= tolerance_nm:
            lines[-1].append(device)
        else:
            lines.append([device])
    return [sorted(line, key=lambda device: getattr(device, across)) for line in lines]


def _same_size(one, other, grid_nm):
    return all(abs(a - b) <= grid_nm for a, b in zip(one.size, other.size))


def _size(device):
    return f"{device.size[0]:.0f} by {device.size[1]:.0f} nm"


def _median(values):
    return statistics.median(values) if values else None


def _origin(values, pitch, grid_nm):
    """The first site of a line of sites at the pitch, placed where most of the values stand within one grid.
    Of equal counts the least place wins."""
    def support(origin):
        return sum(abs(_site(value, origin, pitch)[1] - value) <= grid_nm + 1e-6 for value in values)

    origin = max(sorted(values), key=support)
    return origin + min(_site(value, origin, pitch)[0] for value in values) * (pitch or 0)


def _site(value, origin, pitch):
    """The index of the site nearest the value and the site's place; a line without a pitch has one site."""
    index = round((value - origin) / pitch) if pitch else 0
    return index, origin + index * (pitch or 0)


def _unit_name(device, members):
    return f"member {members[id(device)].name}" if id(device) in members else "dummy"


def _row_ends(result, group, members, devices, grid_nm):
    """In each row that holds members, the devices just outside the outermost members must be dummies at the row's pitch,
    and every member and end dummy stands on that pitch."""
    rows = [row for row in _lines_of(devices, "y", grid_nm)[::-1] if any(id(device) in members for device in row)]
    spacings = []
    for row in rows:
        placed = [index for index, device in enumerate(row) if id(device) in members]
        span = row[placed[0]:placed[-1] + 1]
        spacings += [b.x - a.x for a, b in zip(span, span[1:])]
    pitch = _median(spacings)

    ends, found = [], 0
    for number, row in enumerate(rows, 1):
        placed = [index for index, device in enumerate(row) if id(device) in members]
        first, last = placed[0], placed[-1]
        where = f"row {number} of {len(rows)} (y {row[first].y:.0f} nm)"
        for device in row[first:last + 1]:
            if id(device) not in members and not is_dummy(device, group.dummy):
                result.fail("stray", f"{where} holds {device.describe()}, neither a member nor a dummy on {group.dummy}")
        line = [row[index] for index in placed]
        if group.dummies != NO_DUMMY:
            for side, inner, step in (("left", first, -1), ("right", last, 1)):
                outer = inner + step
                end = row[outer] if 0 <= outer < len(row) else None
                problem = _end_problem(end, row[inner], group, pitch, grid_nm)
                if problem:
                    result.fail("dummy", f"{where} {side} end: {problem}")
                else:
                    ends.append(end)
                    line.append(end)
                    found += 1
        if pitch is None:
            continue

        # Units off the pitch
        origin = _origin([device.x for device in line], pitch, grid_nm)
        for device in sorted(line, key=lambda device: device.x):
            index, site = _site(device.x, origin, pitch)
            if abs(device.x - site) > grid_nm + 1e-6:
                result.fail("pitch", f"{where}: {_unit_name(device, members)} at x {device.x:.0f} nm is off its site "
                                     f"{index + 1} at x {site:.0f} nm by {device.x - site:+.0f} nm, on the row's pitch of {pitch:.0f} nm")
    result.dummies = (found, 2 * len(rows))
    return ends


def _end_problem(end, inner, group, pitch, grid_nm):
    if end is None:
        return f"no device beyond {inner.describe()}"
    if not is_dummy(end, group.dummy):
        return f"{end.describe()} is not a dummy on {group.dummy}"
    distance = abs(end.x - inner.x) + abs(end.y - inner.y)
    if pitch is not None and distance > 1.5 * pitch:
        return f"the nearest dummy is {distance:.0f} nm from the last member, past one pitch of {pitch:.0f} nm"
    if not _same_size(end, inner, grid_nm):
        return f"a dummy of {_size(end)} is not the size of the member beside it, {_size(inner)}"
    return None


def _array_spacings(group, members, devices, axis, sides):
    """Spacings in one axis of neighbours in a line of which one at least is a member. Beside a dummy it is the gap
    between the two plus the member's side, which is the pitch for a dummy of any width.

    A line takes devices within half a member's side across it, so that a unit moved off its line keeps its neighbours."""
    across, along = ("y", 0) if axis == "x" else ("x", 1)
    spacings = []
    for line in _lines_of(devices, across, sides[1 - along] / 2):
        for one, other in zip(line, line[1:]):
            gap = (getattr(other, axis) - other.size[along] / 2) - (getattr(one, axis) + one.size[along] / 2)
            if id(one) in members and id(other) in members:
                spacings.append(getattr(other, axis) - getattr(one, axis))
            elif id(one) in members and is_dummy(other, group.dummy):
                spacings.append(gap + one.size[along])
            elif id(other) in members and is_dummy(one, group.dummy):
                spacings.append(gap + other.size[along])
    return spacings


def _array_ring(result, group, every, members, devices, grid_nm):
    """The sites of the array are the members' grid and one ring of sites around it, which must hold dummies unless
    the group has none. Pitch and origin are those of most members, so that one moved unit moves no other site.
    Without dummies, members that share no row or no column have one line of sites across it."""
    sides = every[0].size
    grids = {}
    for axis in ("x", "y"):
        places = [getattr(device, axis) for device in every]
        pitch = _median(_array_spacings(group, members, devices, axis, sides))
        if pitch is None and group.dummies != NO_DUMMY:
            result.fail("pitch", f"no pitch in {axis}: the members stand alone in {axis}")
            return []
        origin = _origin(places, pitch, grid_nm)
        grids[axis] = (origin, pitch, max(_site(value, origin, pitch)[0] for value in places) + 1)
    (x0, x_pitch, columns), (y0, y_pitch, rows) = grids["x"], grids["y"]
    ring = 0 if group.dummies == NO_DUMMY else 1
    pitches = " by ".join(f"{pitch:.0f}" if pitch else "-" for pitch in (x_pitch, y_pitch))

    def name(column, row):
        return f"site {column + 1 + ring}, {row + 1 + ring} from the lower left of {columns + 2 * ring} by {rows + 2 * ring}"

    def at(column, row):
        x, y = x0 + column * (x_pitch or 0), y0 + row * (y_pitch or 0)
        window = [pitch / 2 if pitch else grid_nm for pitch in (x_pitch, y_pitch)]
        near = [device for device in devices if abs(device.x - x) <= window[0] and abs(device.y - y) <= window[1]]
        return min(near, key=lambda device: abs(device.x - x) + abs(device.y - y)) if near else None

    # Members off their sites
    for device in sorted(every, key=lambda device: (device.y, device.x)):
        (column, x), (row, y) = _site(device.x, x0, x_pitch), _site(device.y, y0, y_pitch)
        if max(abs(device.x - x), abs(device.y - y)) > grid_nm + 1e-6:
            result.fail("pitch", f"{_unit_name(device, members)} at x {device.x:.0f} nm, y {device.y:.0f} nm is off its "
                                 f"{name(column, row)} by {device.x - x:+.0f} nm in x and {device.y - y:+.0f} nm in y, "
                                 f"on a pitch of {pitches} nm")

    ends, found, sites = [], 0, 0
    for column in range(-ring, columns + ring):
        for row in range(-ring, rows + ring):
            device = at(column, row)
            edges = (column in (-1, columns), row in (-1, rows))
            if not any(edges):
                if device is not None and id(device) not in members and not is_dummy(device, group.dummy):
                    result.fail("stray", f"{name(column, row)} holds {device.describe()}, neither a member nor a dummy on {group.dummy}")
                continue
            sites += 1
            halves = [edge and group.dummies == HALF for edge in edges]
            size = [side / 2 if half else side for side, half in zip(sides, halves)]
            if device is None:
                result.fail("dummy", f"{name(column, row)} on the array's edge holds no device")
            elif not is_dummy(device, group.dummy):
                result.fail("dummy", f"{name(column, row)} on the array's edge holds {device.describe()}, not a dummy on {group.dummy}")
            elif any(abs(have - want) > grid_nm for have, want in zip(device.size, size)):
                result.fail("dummy", f"{name(column, row)} holds a dummy of {_size(device)}, not {size[0]:.0f} by {size[1]:.0f} nm")
            else:
                ends.append(device)
                found += 1

                # A half-width dummy is placed by its inner edge, which is where a full one's would be
                place = [x0 + column * x_pitch, y0 + row * y_pitch]
                for axis, (index, half) in enumerate(zip((column, row), halves)):
                    if half:
                        inward = 1 if index < 0 else -1
                        place[axis] += inward * (sides[axis] - device.size[axis]) / 2
                offsets = (device.x - place[0], device.y - place[1])
                if max(abs(offset) for offset in offsets) > grid_nm + 1e-6:
                    result.fail("pitch", f"the dummy at x {device.x:.0f} nm, y {device.y:.0f} nm is off its {name(column, row)} "
                                         f"by {offsets[0]:+.0f} nm in x and {offsets[1]:+.0f} nm in y, on a pitch of {pitches} nm")
    result.dummies = (found, sites)
    return ends


def _ring(result, cell, group, box):
    gates = cell.region("GatPoly.drawing")
    gateless = cell.region("Activ.drawing").merged().not_interacting(gates)
    taps = gateless.interacting(cell.region(RINGS[group.ring]))
    around = db.Region(box)

    # The ring is the innermost tap with a hole around the group, taken with that hole only
    closed = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if around.inside(db.Region(inside)).count() == 1:
                ring = db.Polygon(list(polygon.each_point_hull()))
                ring.insert_hole(list(polygon.each_point_hole(hole)))
                closed.append((inside.area(), ring))
    if not closed:
        pieces = [polygon for polygon in taps.each()
                  if polygon.bbox().overlaps(box) and db.Region(polygon).inside(around).is_empty()]
        if not pieces:
            result.ring = "missing"
            result.fail("ring", f"no {group.ring} ring (Activ clear of gates, under {RINGS[group.ring]}) around the group")
        else:
            result.ring = f"{group.ring} open"
            result.fail("ring", f"the {group.ring} ring is open: {len(pieces)} piece(s) beside the group and no hole around it")
        return
    polygon = min(closed, key=lambda item: item[0])[1]
    ring = db.Region(polygon)

    net = readback.probe(cell.nets, "Diffusion", readback.inside_point(polygon))
    result.ring = f"{group.ring} closed on {net}"
    if net != group.ring_net:
        result.fail("ring", f"the {group.ring} ring is on net {net}, not {group.ring_net}")
    if group.ring == "ntap" and not (ring - cell.region("NWell.drawing")).is_empty():
        result.fail("ring", "the ntap ring is not wholly inside NWell")

    # IMPLANT
    bare = ring - cell.region(RINGS[group.ring])
    for side, length in readback.uncovered_lengths(polygon, bare).items():
        if length > 0:
            result.fail("ring", f"the {side} side of the {group.ring} ring has {cell.nm(length) / 1000:.3f} um without {RINGS[group.ring]}")

    # WIDTH
    bands = readback.side_bands(polygon)
    least = math.ceil(group.ring_width_nm / cell.scale - cell.grid_dbu - 1e-6)
    narrowest = {}
    for pair in ring.width_check(least, False, db.Metrics.Projection).each():
        centre = pair.bbox().center()
        side = min(bands, key=lambda side: _distance(bands[side][0], centre))
        narrowest[side] = min(narrowest.get(side, math.inf), cell.nm(pair.distance()))
    for side in SIDES:
        if side in narrowest:
            result.fail("ring", f"the {side} side of the {group.ring} ring is {narrowest[side] / 1000:.3f} um wide, "
                                f"under its {group.ring_width_nm / 1000:g} um by more than one grid of {cell.nm(cell.grid_dbu):g} nm")

    contacts = cell.region("Cont.drawing")
    counts = readback.tap_ring(group.ring, ring, around, contacts).contacts
    stretches = {side: cell.nm(length) for side, length in readback.contact_stretches(polygon, contacts).items()}
    result.contacts = counts
    result.stretch_nm = max(stretches.values())
    for side in SIDES:
        if counts[side] == 0:
            result.fail("contacts", f"the {side} side of the {group.ring} ring has no contact")
        if stretches[side] > LONGEST_STRETCH_NM:
            result.fail("contacts", f"the {side} side of the {group.ring} ring has {stretches[side] / 1000:.3f} um without a contact, "
                                    f"over {LONGEST_STRETCH_NM / 1000:g} um")


def _distance(box, point):
    return max(0, box.left - point.x, point.x - box.right) + max(0, box.bottom - point.y, point.y - box.top)


# CELLS
def check_cell(name, gds_folder, intent_folder):
    gds, intent = Path(gds_folder) / f"{name}.gds", Path(intent_folder) / f"{name}.intent"
    if not NAME.match(name):
        return [_cell_failure(name, "cell", f"{name!r} is not a cell name")]
    if not gds.is_file() and not intent.is_file():
        return [_cell_failure(name, "cell", f"unknown cell: neither {gds} nor {intent} exists")]
    try:
        groups = read_intent(intent)
        if not gds.is_file():
            raise CheckError(f"layout {gds} is missing")
        cell = open_cell(gds, name)
        found = {kind: find_devices(cell, kind) for kind in {group.device for group in groups}}
        return [check_group(cell, group, found[group.device]) for group in groups]
    except (CheckError, readback.ReadbackError, kit.KitError) as error:
        return [_cell_failure(name, "input", str(error))]
    except Exception as error:
        return [_cell_failure(name, "crash", f"{type(error).__name__}: {error}")]


def _cell_failure(name, rule, text):
    result = Result(name, "-", whole_cell=True)
    result.fail(rule, text)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.layout_check")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of CELL.gds")
    parser.add_argument("--intent", type=Path, default=Path("cells"), help="folder of CELL.intent")
    arguments = parser.parse_args(argv)

    results = []
    for name in arguments.cells:
        for result in check_cell(name, arguments.gds, arguments.intent):
            print(result.summary())
            for line in result.lines():
                print(line)
            results.append(result)

    # The first of equal groups is named, so the order of the command line decides ties only
    worst = max(results, key=Result.rank)
    verdict = "FAIL" if any(result.failures for result in results) else "PASS"
    name = worst.cell if worst.whole_cell else f"{worst.cell} {worst.group}"
    print(f"layout check: worst group {name} ({len(worst.failures)} failed, {_figure(worst)}): {verdict}")
    return 1 if verdict == "FAIL" else 0


def _figure(result):
    if result.whole_cell:
        return result.failures[0][0]
    if result.spread_nm is None:
        return "centroid not claimed"
    return f"centroid spread {result.spread_nm:.1f} nm"


if __name__ == "__main__":
    sys.exit(main())
