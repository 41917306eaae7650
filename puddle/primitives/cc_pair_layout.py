import klayout.db as db

from ..draw import Canvas, snap, via1, via2
from . import guard_ring
from .cc_pair import check, pattern
from .unit import VIA_PAD, Unit

# SPACING OF THE DRAWING, nm
UNIT_GAP = 300
RING_CLEARANCE = 500
BAND_GAP = 400
RAIL_SPACE = 300
SOURCE_RAIL = 1000
DRAIN_RAIL = 600
GATE_RAIL = 400
STRAP = 290
STRAP_SPACE = 230


def build(table):
    width, length, units = check(table)
    rows = pattern(units)
    canvas = Canvas(table["name"])
    unit = Unit(canvas, "nmos", width, length)
    two_rows = len(rows) == 2
    pitch = unit.width + UNIT_GAP
    columns = len(rows[0]) + 2

    # VERTICAL PLAN, in the local frame of a row (0 at the diffusion's bottom edge, band below)
    pad_bottom, pad_top = unit.pad_bottom, unit.pad_top
    gate_rails_bottom = unit.poly_top + BAND_GAP

    # RAILS OF THE BAND, global y, top down
    band = [("da", DRAIN_RAIL), ("s", SOURCE_RAIL), ("db", DRAIN_RAIL)]
    if two_rows:
        band += [("s", SOURCE_RAIL), ("da", DRAIN_RAIL)]
    rails = []
    y = -BAND_GAP
    for net, size in band:
        rails.append((net, y - size, y))
        y -= size + RAIL_SPACE
    band_bottom = y + RAIL_SPACE
    row_base = [0, band_bottom - BAND_GAP] if two_rows else [0]
    row_rails = [rails[:3], rails[2:][::-1]] if two_rows else [rails]
    gate_order = [("ga", "gb"), ("gb", "ga")]

    def global_y(r, local):
        return row_base[r] + local if r == 0 else row_base[r] - local

    def box(layer, r, x0, local0, x1, local1):
        canvas.box(layer, x0, global_y(r, local0), x1, global_y(r, local1))

    def gate_rail_span(k):
        bottom = gate_rails_bottom + k * (GATE_RAIL + RAIL_SPACE)
        return bottom, bottom + GATE_RAIL

    left_edge = -RING_CLEARANCE - 2 * (STRAP + STRAP_SPACE) if two_rows else -RING_CLEARANCE
    right_edge = columns * pitch - UNIT_GAP - left_edge
    gate_rails = {}
    for r in range(len(rows)):
        for k, net in enumerate(gate_order[r]):
            low, high = gate_rail_span(k)
            y0, y1 = sorted((global_y(r, low), global_y(r, high)))
            gate_rails.setdefault(net, []).append((y0, y1))
            canvas.box("Metal2.drawing", left_edge + RING_CLEARANCE // 2, y0, right_edge - RING_CLEARANCE // 2, y1)
    for net, y0, y1 in rails:
        canvas.box("Metal2.drawing", left_edge + RING_CLEARANCE // 2, y0, right_edge - RING_CLEARANCE // 2, y1)

    # UNITS
    gate_middle = unit.gate_middle
    source_middle, drain_middle, stripe_half = unit.source_middle, unit.drain_middle, unit.stripe_half

    def stripe_to_rail(r, x_middle, net):
        y0, y1 = next((low, high) for name, low, high in row_rails[r] if name == net)
        canvas.box("Metal1.drawing", x_middle - stripe_half, global_y(r, 0), x_middle + stripe_half, y0 if r == 0 else y1)
        via1(canvas, x_middle - VIA_PAD // 2, y0, x_middle + VIA_PAD // 2, y1)

    for r, row in enumerate(rows):
        for c, side in enumerate(["dummy"] + list(row) + ["dummy"]):
            x = c * pitch
            unit.place(canvas, x, global_y(r, 0), mirror=r == 1)
            unit.gate_head(lambda layer, *corners: box(layer, r, *corners), x)

            if side == "dummy":
                box("Metal1.drawing", r, x + source_middle - stripe_half, 0, x + drain_middle + stripe_half, pad_top)
                if c == 0:
                    box("Metal1.drawing", r, left_edge, pad_bottom, x + source_middle, pad_top)
                else:
                    box("Metal1.drawing", r, x + drain_middle, pad_bottom, right_edge, pad_top)
                continue

            net = side.lower()
            stripe_to_rail(r, x + source_middle, "s")
            stripe_to_rail(r, x + drain_middle, "d" + net)
            k = gate_order[r].index("g" + net)
            low, high = gate_rail_span(k)
            box("Metal1.drawing", r, x + gate_middle - VIA_PAD // 2, pad_top - 10, x + gate_middle + VIA_PAD // 2, high)
            y0, y1 = sorted((global_y(r, low), global_y(r, high)))
            via1(canvas, x + gate_middle - VIA_PAD // 2, y0, x + gate_middle + VIA_PAD // 2, y1)

    # STRAPS JOINING THE ROWS
    if two_rows:
        joined = {"ga": gate_rails["ga"], "gb": gate_rails["gb"],
                  "s": [(y0, y1) for net, y0, y1 in rails if net == "s"],
                  "da": [(y0, y1) for net, y0, y1 in rails if net == "da"]}
        for k, net in enumerate(("ga", "gb", "s", "da")):
            offset = RING_CLEARANCE // 2 + 60 + k * (STRAP + STRAP_SPACE)
            for x0 in (left_edge + offset, right_edge - offset - STRAP):
                spans = joined[net]
                canvas.box("Metal3.drawing", x0, min(y0 for y0, _ in spans), x0 + STRAP, max(y1 for _, y1 in spans))
                for y0, y1 in spans:
                    via2(canvas, x0, y0, x0 + STRAP, y1)

    # GUARD RING AND PORTS
    every = db.Box()
    for index in (canvas.index("Metal1.drawing"), canvas.index("Metal2.drawing"), canvas.index("GatPoly.drawing")):
        every += canvas.top.bbox(index)
    inner = db.Box(left_edge, every.bottom - RING_CLEARANCE, right_edge, every.top + RING_CLEARANCE)
    guard_ring.draw(canvas, inner, "ptap", label="b")

    middle = snap((left_edge + right_edge) // 2)
    spans = {net: (y0, y1) for net, y0, y1 in reversed(rails)}
    spans.update((net, found[0]) for net, found in gate_rails.items())
    for net in ("da", "db", "s", "ga", "gb"):
        y0, y1 = spans[net]
        canvas.label("Metal2", net, middle - 200, y0, middle + 200, y1)
    return canvas


def write(table, path):
    canvas = build(table)
    canvas.write(path)
    return canvas
