import klayout.db as db

from .. import kit
from ..draw import Canvas, rule_nm, snap, via, via1, via2
from . import guard_ring
from .cap_array import DUMMY, LINE, LINE_SPACE, ArrayError, check, pattern, ring, site_sizes

# SPACING OF THE DRAWING, nm
BUS = 2000
BUS_SPACE = 2000
RING_CLEARANCE = 1000
LABEL = 1000


class Unit:
    """Where the kit's cap_cmim PCell puts its MIM, its Metal5 bottom plate and its TopMetal1 top plate."""

    def __init__(self, canvas, side, height=None):
        height = height or side
        self.cell = canvas.layout.create_cell("cmim", kit.LIBRARY, {"w": f"{side / 1000:g}u", "l": f"{height / 1000:g}u"})
        if self.cell is None:
            raise kit.KitError("the kit's cmim PCell could not be made")

        def box(name):
            index = canvas.layout.find_layer(*kit.layer(name))
            shapes = db.Region(self.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
            if shapes.count() != 1 or not next(shapes.each()).is_box():
                raise kit.KitError(f"the kit's cap_cmim PCell did not draw one {name} rectangle")
            return shapes.bbox()

        self.mim = box("MIM.drawing")
        self.bottom = box("Metal5.drawing")
        self.top = box("TopMetal1.drawing")
        if (self.mim.width(), self.mim.height()) != (side, height):
            raise kit.KitError(f"the kit's cap_cmim PCell drew a MIM of {self.mim.width()} by {self.mim.height()} nm "
                               f"for {side} by {height} nm")


def plate_space(unit):
    """The Metal5 space between two of the unit's bottom plates side by side, by the kit's rules for wide lines.

    A plate wider than Mn_f_w over a run longer than Mn_f_cr needs Mn_f, one wider than Mn_e_w over a run longer
    than Mn_e_cr needs Mn_e, and any other Mn_b. The run is the longer side, so the space holds in both directions."""
    wide = min(unit.bottom.width(), unit.bottom.height())
    run = max(unit.bottom.width(), unit.bottom.height())
    for rule in ("Mn_f", "Mn_e"):
        if wide > rule_nm(f"{rule}_w") and run > rule_nm(f"{rule}_cr"):
            return rule_nm(rule)
    return rule_nm("Mn_b")


def gap(unit):
    """The widest of the MIM, Metal5 and TopMetal1 spaces between neighbouring units."""
    overhang_top = max(unit.mim.left - unit.top.left, unit.top.right - unit.mim.right, 0)
    overhang_bottom = unit.mim.left - unit.bottom.left
    return max(rule_nm("Mim_b"),
               2 * overhang_bottom + plate_space(unit),
               2 * overhang_top + rule_nm("TM1_b"),
               overhang_top + rule_nm("Mim_e"))


def pitch(unit):
    """Side plus the unit gap, or the TopMetal2 space between lines where that is wider."""
    return unit.mim.width() + snap(max(gap(unit), LINE_SPACE), up=True)


def via3(canvas, x0, y0, x1, y1):
    return via(canvas, "Via3.drawing", "Metal3.drawing", "Metal4.drawing", "Vn", x0, y0, x1, y1)


def via4(canvas, x0, y0, x1, y1):
    """Cuts at the array space (V4.b1), since a line's vias under a unit run more than three deep."""
    margin = rule_nm("Vn_c1")
    canvas.box("Metal4.drawing", x0, y0, x1, y1)
    canvas.box("Metal5.drawing", x0, y0, x1, y1)
    return canvas.cut_array("Via4.drawing", x0, y0, x1, y1, rule_nm("Vn_a"), rule_nm("Vn_b1"), margin, margin)


def top_via2(canvas, x0, y0, x1, y1):
    margin = max(rule_nm("TV2_c"), rule_nm("TV2_d"))
    canvas.box("TopMetal2.drawing", x0, y0, x1, y1)
    return canvas.cut_array("TopVia2.drawing", x0, y0, x1, y1, rule_nm("TV2_a"), rule_nm("TV2_b"), margin, margin)


def top_via1(canvas, x0, y0, x1, y1):
    margin = max(rule_nm("TV1_c"), rule_nm("TV1_d"))
    canvas.box("Metal5.drawing", x0, y0, x1, y1)
    canvas.box("TopMetal1.drawing", x0, y0, x1, y1)
    return canvas.cut_array("TopVia1.drawing", x0, y0, x1, y1, rule_nm("TV1_a"), rule_nm("TV1_b"), margin, margin)


def spans(count, side, step, kind):
    """(start, size) of each site along one axis. A half dummy is the inner half of a full one, so every
    inner unit keeps one gap to its neighbours, and the array starts at the half dummy's outer edge."""
    if kind == "full":
        return [(k * step, side) for k in range(count)]
    half = side // 2
    return [(0, half)] + [(k * step - half, side) for k in range(1, count - 1)] + [((count - 1) * step - half, half)]


def build(table):
    side, found = check(table)
    sites = pattern([units for _, units in found])
    kind = ring(table)
    canvas = Canvas(table["name"])
    unit = Unit(canvas, side)
    step = pitch(unit)
    rows, columns = len(sites), len(sites[0])
    sizes = site_sizes(rows, columns, side, kind)
    units = {size: unit if size == (side, side) else Unit(canvas, *size) for row in sizes for size in row}
    xs = spans(columns, side, step, kind)
    ys = spans(rows, side, step, kind)
    width = xs[-1][0] + xs[-1][1]
    height = ys[-1][0] + ys[-1][1]
    top_nets = [f"{name}p" for name, _ in found] + [DUMMY]
    bottom_nets = [f"{name}n" for name, _ in found] + [DUMMY]
    line_step = LINE + LINE_SPACE
    bus_step = BUS + BUS_SPACE

    # BUSES
    # Top-plate buses on TopMetal1 above the array, bottom-plate buses on Metal5 to its left, nearest first.
    top_bus = [(height + LINE_SPACE + i * bus_step, height + LINE_SPACE + i * bus_step + BUS) for i in range(len(top_nets))]
    first_left = -(unit.mim.left - unit.bottom.left) - LINE_SPACE
    left_bus = [(first_left - i * bus_step - BUS, first_left - i * bus_step) for i in range(len(bottom_nets))]
    for (y0, y1), net in zip(top_bus, top_nets):
        canvas.box("TopMetal1.drawing", 0, y0, width, y1)
        canvas.label("TopMetal1", net, width // 2 - LABEL // 2, y0, width // 2 + LABEL // 2, y1)
    for (x0, x1), net in zip(left_bus, bottom_nets):
        canvas.box("Metal5.drawing", x0, 0, x1, height)
        canvas.label("Metal5", net, x0, height // 2 - LABEL // 2, x1, height // 2 + LABEL // 2)

    # LINES OVER AND UNDER EVERY UNIT
    # Every unit inside the dummy ring has a TopMetal2 line of each top net over it and a Metal4 line of
    # each bottom net under it, so every unit of a capacitor sees the same wiring and only its vias differ.
    # The dummies' line runs between the capacitors' lines, and every other column and row is mirrored,
    # so that lines of one net face each other across a gap and no two capacitors' lines are neighbours.
    # The ring's own columns and rows carry the dummies' line alone, so that no capacitor's line runs
    # along the array's edge, where it would couple to its other plate's wiring beyond the edge.
    def offset(i, flipped):
        position = order.index(i)
        return (len(order) - 1 - position if flipped else position) * line_step

    order = list(range(len(found)))
    order.insert((len(found) + 1) // 2, len(found))
    def carried(index, count):
        return range(len(found) + 1) if 0 < index < count - 1 else [len(found)]

    # A half dummy's line runs along its middle
    def place(i, index, spans_along):
        start, size = spans_along[index]
        if size != side:
            return start + snap((size - LINE) // 2)
        return start + offset(i, index % 2)

    for c in range(columns):
        for i in carried(c, columns):
            y0, y1 = top_bus[i]
            x = place(i, c, xs)
            canvas.box("TopMetal2.drawing", x, 0, x + LINE, y1)
            top_via2(canvas, x, y0, x + LINE, y1)
    for r in range(rows):
        for i in carried(r, rows):
            x0, x1 = left_bus[i]
            y = place(i, r, ys)
            canvas.box("Metal4.drawing", x0, y, width, y + LINE)
            via4(canvas, x0, y, x1, y + LINE)

    # UNITS
    for r, row in enumerate(sites):
        for c, k in enumerate(row):
            (x, across), (y, _) = xs[c], ys[r]
            here = units[sizes[r][c]]
            canvas.top.insert(db.CellInstArray(here.cell.cell_index(), db.Trans(x - here.mim.left, y - here.mim.bottom)))
            i = len(found) if k is None else k
            line = place(i, c, xs)
            top_via2(canvas, line, y + here.top.bottom - here.mim.bottom, line + LINE, y + here.top.top - here.mim.bottom)
            line = place(i, r, ys)
            via4(canvas, x, line, x + across, line + LINE)

    # DUMMY PLATES JOINED
    (x0, x1), (y0, y1) = left_bus[-1], top_bus[-1]
    canvas.box("Metal5.drawing", x0, height, x1, y1)
    canvas.box("TopMetal1.drawing", x0, y0, 0, y1)
    top_via1(canvas, x0, y0, x1, y1)

    # GUARD RING
    every = db.Box()
    for name in ("Metal4.drawing", "Metal5.drawing", "TopMetal1.drawing", "TopMetal2.drawing"):
        every += canvas.top.bbox(canvas.index(name))
    inner = every.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    try:
        outer = guard_ring.draw(canvas, inner, "ptap", label=DUMMY, devices_inside=False)
    except guard_ring.RingError as error:
        raise ArrayError(f"cap_array {table['name']}: {error}") from None

    # The ring reaches the dummies' Metal5 bus through a via stack on its left side
    x0, x1 = outer.left, inner.left
    y0, y1 = 0, LINE
    canvas.box("Metal5.drawing", x0, y0, left_bus[-1][1], y1)
    via1(canvas, x0, y0, x1, y1)
    via2(canvas, x0, y0, x1, y1)
    via3(canvas, x0, y0, x1, y1)
    via4(canvas, x0, y0, x1, y1)
    return canvas
