import klayout.db as db

from ..draw import Canvas, snap, via1
from . import guard_ring
from .mirror import check, drain, pattern
from .unit import VIA_PAD, Unit

# SPACING OF THE DRAWING, nm
UNIT_GAP = 300
RING_CLEARANCE = 500
BAND_GAP = 400
RAIL_SPACE = 300
SOURCE_RAIL = 1000
DRAIN_RAIL = 600
GATE_BAR_GAP = 300

RINGS = {"nmos": "ptap", "pmos": "ntap"}


def build(table):
    kind, width, length, units = check(table)
    row = pattern(units)
    rails = [("s", SOURCE_RAIL)] + [(drain(g), DRAIN_RAIL) for g in range(len(units))]
    return draw(table["name"], kind, width, length, row, rails, lambda group: ("s", drain(group)))


def draw(name, kind, width, length, row, rails, nets):
    """A row of units between end dummies, one Metal2 rail a net below it and one gate bar above.
    nets gives the source and drain net of a unit's group."""
    canvas = Canvas(name)
    unit = Unit(canvas, kind, width, length)
    pitch = unit.width + UNIT_GAP
    columns = len(row) + 2
    left_edge = -RING_CLEARANCE
    right_edge = columns * pitch - UNIT_GAP + RING_CLEARANCE

    # RAILS BELOW THE ROW, top down
    spans = {}
    y = -BAND_GAP
    for net, size in rails:
        spans[net] = (y - size, y)
        canvas.box("Metal2.drawing", left_edge + RING_CLEARANCE // 2, y - size, right_edge - RING_CLEARANCE // 2, y)
        y -= size + RAIL_SPACE

    def stripe_to_rail(x_middle, net):
        y0, y1 = spans[net]
        canvas.box("Metal1.drawing", x_middle - unit.stripe_half, y0, x_middle + unit.stripe_half, 0)
        via1(canvas, x_middle - VIA_PAD // 2, y0, x_middle + VIA_PAD // 2, y1)

    # UNITS
    for c, group in enumerate([None] + row + [None]):
        x = c * pitch
        unit.place(canvas, x, 0)
        unit.gate_head(canvas.box, x)
        if group is None:
            canvas.box("Metal1.drawing", x + unit.source_middle - unit.stripe_half, 0, x + unit.drain_middle + unit.stripe_half, unit.pad_top)
            if c == 0:
                canvas.box("Metal1.drawing", left_edge, unit.pad_bottom, x + unit.source_middle, unit.pad_top)
            else:
                canvas.box("Metal1.drawing", x + unit.drain_middle, unit.pad_bottom, right_edge, unit.pad_top)
            continue
        source, drain_net = nets(group)
        stripe_to_rail(x + unit.source_middle, source)
        stripe_to_rail(x + unit.drain_middle, drain_net)

    # GATE BAR over the pads of every unit but the dummies
    bar_bottom = unit.pad_top + GATE_BAR_GAP
    bar_top = bar_bottom + DRAIN_RAIL
    first, last = pitch + unit.gate_middle, len(row) * pitch + unit.gate_middle
    canvas.box("Metal2.drawing", first - VIA_PAD // 2, bar_bottom, last + VIA_PAD // 2, bar_top)
    for c in range(1, len(row) + 1):
        x = c * pitch + unit.gate_middle
        canvas.box("Metal1.drawing", x - VIA_PAD // 2, unit.pad_bottom, x + VIA_PAD // 2, bar_top)
        via1(canvas, x - VIA_PAD // 2, bar_bottom, x + VIA_PAD // 2, bar_top)

    # GUARD RING AND PORTS
    every = db.Box()
    for index in (canvas.index("Metal1.drawing"), canvas.index("Metal2.drawing"), canvas.index("GatPoly.drawing")):
        every += canvas.top.bbox(index)
    inner = db.Box(left_edge, every.bottom - RING_CLEARANCE, right_edge, every.top + RING_CLEARANCE)
    guard_ring.draw(canvas, inner, RINGS[kind], label="b")

    middle = snap((left_edge + right_edge) // 2)
    for net, (y0, y1) in spans.items():
        canvas.label("Metal2", net, middle - 200, y0, middle + 200, y1)
    canvas.label("Metal2", "g", middle - 200, bar_bottom, middle + 200, bar_top)
    return canvas


def write(table, path):
    canvas = build(table)
    canvas.write(path)
    return canvas
