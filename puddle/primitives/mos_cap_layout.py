import klayout.db as db

from ..draw import Canvas, snap, via1
from . import guard_ring
from .mos_cap import check, pattern
from .unit import VIA_PAD, Unit

# SPACING OF THE DRAWING, nm
UNIT_GAP = 300
RING_CLEARANCE = 500
BULK_BAR = 400
GATE_BAR = 400
BAR_SPACE = 300


def build(table):
    width, length, count = check(table)
    rows = pattern(count)
    canvas = Canvas(table["name"])
    unit = Unit(canvas, "nmos", width, length)
    pitch = unit.width + UNIT_GAP
    ring_width = guard_ring.ring_width_nm("ptap")

    # VERTICAL PLAN OF A ROW, 0 at the diffusion's bottom edge
    gate_bottom = unit.pad_bottom
    gate_top = gate_bottom + GATE_BAR
    row_top = max(gate_top, unit.poly_top)
    row_pitch = BULK_BAR + row_top + BAR_SPACE

    left_edge = -RING_CLEARANCE
    right_edge = max(rows) * pitch - UNIT_GAP + RING_CLEARANCE
    bottom_edge = -BULK_BAR - RING_CLEARANCE
    top_edge = (len(rows) - 1) * row_pitch + row_top + RING_CLEARANCE

    # ROWS
    # Each row's bulk bar runs under the poly ends of its fingers and into the ring on both sides, so every
    # source and drain stripe reaches b in Metal1 without a via.
    gate_bars = []
    for r, columns in enumerate(rows):
        base = r * row_pitch
        canvas.box("Metal1.drawing", left_edge - ring_width // 2, base - BULK_BAR, right_edge + ring_width // 2, base)
        for c in range(columns):
            x = c * pitch
            unit.place(canvas, x, base)
            unit.gate_head(lambda layer, x0, y0, x1, y1: canvas.box(layer, x0, base + y0, x1, base + y1), x)
            for middle in (unit.source_middle, unit.drain_middle):
                canvas.box("Metal1.drawing", x + middle - unit.stripe_half, base - BULK_BAR, x + middle + unit.stripe_half, base)
            gate = x + unit.gate_middle
            canvas.box("Metal1.drawing", gate - VIA_PAD // 2, base + gate_bottom, gate + VIA_PAD // 2, base + gate_top)
            via1(canvas, gate - VIA_PAD // 2, base + gate_bottom, gate + VIA_PAD // 2, base + gate_top)
        first, last = unit.gate_middle, (columns - 1) * pitch + unit.gate_middle
        canvas.box("Metal2.drawing", first - VIA_PAD // 2, base + gate_bottom, last + VIA_PAD // 2, base + gate_top)
        gate_bars.append((base + gate_bottom, base + gate_top))

    # GATE STRAP over the first column, joining the rows' gate bars
    if len(rows) > 1:
        canvas.box("Metal2.drawing", unit.gate_middle - VIA_PAD // 2, gate_bars[0][0], unit.gate_middle + VIA_PAD // 2, gate_bars[-1][1])

    # GUARD RING AND PORTS
    guard_ring.draw(canvas, db.Box(left_edge, bottom_edge, right_edge, top_edge), "ptap", label="b")
    middle = snap(((rows[0] - 1) * pitch) // 2 + unit.gate_middle)
    canvas.label("Metal2", "g", middle - VIA_PAD // 2, gate_bars[0][0], middle + VIA_PAD // 2, gate_bars[0][1])
    return canvas


def write(table, path):
    canvas = build(table)
    canvas.write(path)
    return canvas
