import klayout.db as db

from . import guard_ring, kit
from .cc_pair import check, pattern
from .draw import Canvas, rule_nm, snap, via1, via2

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
VIA_PAD = 290


class Unit:
    """Where the kit's nmos PCell puts its diffusion, gate and source and drain stripes."""

    def __init__(self, canvas, width, length):
        self.cell = canvas.layout.create_cell("nmos", kit.LIBRARY, {"w": f"{width / 1000}u", "l": f"{length / 1000}u", "ng": 1})
        if self.cell is None:
            raise kit.KitError("the kit's nmos PCell could not be made")
        layout = canvas.layout

        def boxes(name):
            index = layout.find_layer(*kit.layer(name))
            return sorted((shape.bbox() for shape in self.cell.shapes(index).each()), key=lambda box: box.left) if index is not None else []

        active = db.Box()
        for box in boxes("Activ.drawing"):
            active += box
        gates = boxes("GatPoly.drawing")
        stripes = boxes("Metal1.drawing")
        if active.empty() or len(gates) != 1 or len(stripes) != 2:
            raise kit.KitError("the kit's nmos PCell is not drawn as one gate between two contacted stripes")
        self.width = active.width()
        self.height = active.height()
        self.origin = (active.left, active.bottom)
        self.gate = gates[0]
        self.source, self.drain = stripes


def build(table):
    width, length, units = check(table)
    rows = pattern(units)
    canvas = Canvas(table["name"])
    unit = Unit(canvas, width, length)
    two_rows = len(rows) == 2
    pitch = unit.width + UNIT_GAP
    columns = len(rows[0]) + 2
    top_of = unit.height

    # VERTICAL PLAN, in the local frame of a row (0 at the diffusion's bottom edge, band below)
    contact_bottom = top_of + 240
    contact_top = contact_bottom + rule_nm("Cnt_a")
    pad_bottom = contact_bottom - rule_nm("M1_c1")
    pad_top = contact_top + rule_nm("M1_c1")
    poly_top = contact_top + rule_nm("Cnt_d")
    gate_rails_bottom = poly_top + BAND_GAP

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
    contact = rule_nm("Cnt_a")
    contact_pitch = contact + rule_nm("Cnt_b")
    poly_left = unit.gate.left - unit.origin[0]
    poly_right = unit.gate.right - unit.origin[0]
    gate_middle = snap((poly_left + poly_right) // 2)
    head = contact + 2 * rule_nm("Cnt_d")
    gate_left, gate_right = min(poly_left, gate_middle - head // 2), max(poly_right, gate_middle + head // 2)
    source_middle = (unit.source.left + unit.source.right) // 2 - unit.origin[0]
    drain_middle = (unit.drain.left + unit.drain.right) // 2 - unit.origin[0]
    stripe_half = (unit.source.right - unit.source.left) // 2

    def stripe_to_rail(r, x_middle, net):
        y0, y1 = next((low, high) for name, low, high in row_rails[r] if name == net)
        canvas.box("Metal1.drawing", x_middle - stripe_half, global_y(r, 0), x_middle + stripe_half, y0 if r == 0 else y1)
        via1(canvas, x_middle - VIA_PAD // 2, y0, x_middle + VIA_PAD // 2, y1)

    for r, row in enumerate(rows):
        for c, side in enumerate(["dummy"] + list(row) + ["dummy"]):
            x = c * pitch
            canvas.top.insert(db.CellInstArray(
                unit.cell.cell_index(),
                db.Trans(db.Trans.R0 if r == 0 else db.Trans.M0, x - unit.origin[0], global_y(r, 0) - (unit.origin[1] if r == 0 else -unit.origin[1]))))

            # A short gate gets a wider head for its contact, kept clear of the diffusion by Cnt.d below the contact.
            box("GatPoly.drawing", r, x + poly_left, top_of, x + poly_right, poly_top)
            if (gate_left, gate_right) != (poly_left, poly_right):
                box("GatPoly.drawing", r, x + gate_left, contact_bottom - rule_nm("Cnt_d"), x + gate_right, poly_top)
            count = max(1, (gate_right - gate_left - 2 * rule_nm("Cnt_d") + rule_nm("Cnt_b")) // contact_pitch)
            first = snap(x + gate_middle - (count * contact_pitch - rule_nm("Cnt_b")) // 2)
            for i in range(count):
                box("Cont.drawing", r, first + i * contact_pitch, contact_bottom, first + i * contact_pitch + contact, contact_top)
            pad_left = min(first, x + gate_middle - VIA_PAD // 2)
            pad_right = max(first + count * contact_pitch - rule_nm("Cnt_b"), x + gate_middle + VIA_PAD // 2)
            box("Metal1.drawing", r, pad_left, pad_bottom, pad_right, pad_top)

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
