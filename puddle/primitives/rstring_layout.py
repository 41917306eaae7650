import klayout.db as db

from .. import kit
from ..draw import Canvas, rule_nm
from . import guard_ring
from .rstring import StringError, check

# SPACING OF THE DRAWING, nm
RING_CLEARANCE = 500
LABEL = 200


def segment_gap():
    """Bodies stand apart by SalBlock's space plus its overlap of both bodies, so that no two SalBlocks merge (Sal.b)."""
    return rule_nm("Sal_b") + 2 * rule_nm("Sal_c")


class Segment:
    """Where the kit's rppd PCell puts its body, its two Metal1 heads and its EXTBlock."""

    def __init__(self, canvas, width, length):
        self.cell = canvas.layout.create_cell("rppd", kit.LIBRARY, {"w": f"{width / 1000}u", "l": f"{length / 1000}u", "b": 0})
        if self.cell is None:
            raise kit.KitError("the kit's rppd PCell could not be made")
        layout = canvas.layout

        def region(name):
            index = layout.find_layer(*kit.layer(name))
            return db.Region(self.cell.begin_shapes_rec(index)) if index is not None else db.Region()

        bodies = list(region("PolyRes.drawing").merged().each())
        heads = sorted((polygon.bbox() for polygon in region("Metal1.drawing").merged().each()), key=lambda box: box.bottom)
        if len(bodies) != 1 or not bodies[0].is_box() or len(heads) != 2:
            raise kit.KitError("the kit's rppd PCell is not drawn as one straight body between two Metal1 heads")
        self.body = bodies[0].bbox()
        if (self.body.width(), self.body.height()) != (width, length):
            raise kit.KitError(f"the kit's rppd PCell drew a body of {self.body.width()} by {self.body.height()} nm for {width} by {length} nm")
        self.bottom_head, self.top_head = heads
        self.extblock = region("EXTBlock.drawing").merged()
        if self.extblock.is_empty():
            raise kit.KitError("the kit's rppd PCell drew no EXTBlock")
        self.bbox = self.cell.bbox()


def inner_box(segment, units):
    """The guard ring's inner edge around the dummy, the units and the dummy, in columns at one pitch."""
    every = segment.bbox.moved(-segment.body.left, -segment.body.bottom)
    every += every.moved((units + 1) * (segment.body.width() + segment_gap()), 0)
    return every.enlarged(RING_CLEARANCE, RING_CLEARANCE)


def build(table):
    width, length, units, brought_out = check(table)
    canvas = Canvas(table["name"])
    segment = Segment(canvas, width, length)
    gap = segment_gap()
    pitch = width + gap

    def x_of(column):
        return column * pitch - segment.body.left

    def head(column, top):
        box = segment.top_head if top else segment.bottom_head
        return box.moved(x_of(column), -segment.body.bottom)

    # SEGMENTS
    for column in range(units + 2):
        canvas.top.insert(db.CellInstArray(segment.cell.cell_index(), db.Trans(x_of(column), -segment.body.bottom)))

        # Magic drops EXTBlock when it writes an rppd, so the top cell carries its own copy over each segment.
        canvas.region("EXTBlock.drawing", segment.extblock.moved(x_of(column), -segment.body.bottom))

    # TAPS
    # Tap k joins unit k - 1 (column k) to unit k (column k + 1) in the middle of the gap between them,
    # at the top for odd k. The ends get half a bridge each, so that every unit sees two half bridges.
    for k in range(units + 1):
        top = k % 2 == 1
        middle = k * pitch + width + gap // 2
        left = head(k, top).left if k > 0 else middle - LABEL // 2
        right = head(k + 1, top).right if k < units else middle + LABEL // 2
        span = head(k + 1 if k < units else k, top)
        canvas.box("Metal1.drawing", left, span.bottom, right, span.top)
        if k in brought_out:
            canvas.label("Metal1", f"t{k}", middle - LABEL // 2, span.bottom, middle + LABEL // 2, span.top)

    # GUARD RING AND DUMMIES
    inner = inner_box(segment, units)
    for top in (False, True):
        left, right = head(0, top), head(units + 1, top)
        canvas.box("Metal1.drawing", inner.left, left.bottom, left.right, left.top)
        canvas.box("Metal1.drawing", right.left, right.bottom, inner.right, right.top)
    try:
        guard_ring.draw(canvas, inner, "ptap", label="b")
    except guard_ring.RingError as error:
        raise StringError(f"rstring {table['name']}: {error}") from None
    return canvas

