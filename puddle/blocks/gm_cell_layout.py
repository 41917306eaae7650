from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from ..draw import Canvas, rule_nm, snap, via, via1, via2
from ..primitives import cap_array_layout, cascode_layout, cc_pair_layout, mirror_layout, mos_cap_layout
from . import gm_cell
from .gm_cell import GmCellError

LAYOUTS = {"cc_pair": cc_pair_layout, "mirror": mirror_layout, "cascode": cascode_layout,
           "cap_array": cap_array_layout, "mos_cap": mos_cap_layout}
RING_PORT = "b"
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LOWERED = ("Metal5", "TopMetal1")

# SPACING OF THE DRAWING, nm
BLOCK_GAP = 2000
CHANNEL_CLEARANCE = 600
TRACK = 300
TRACK_SPACE = 250
PAD = 400
PAD_SPACE = 300
OVERLAP = 400
LABEL_HALF = 200
STACK = 2000
STACK_CLEARANCE = 1500
STACK_SPACE = 1000


@dataclass
class Drawn:
    """One block drawn by its primitive's generator, its Metal2 rails and its ring in the primitive's frame."""
    block: gm_cell.Block
    canvas: Canvas
    outline: db.Box
    rails: list
    ring: db.Box
    ring_width: int
    column: int = 0
    shift: db.Trans = field(default_factory=db.Trans)
    left_only: bool = False


def build(table, composition=gm_cell):
    """The cell of composition.blocks(table), with every port of composition.ports(table) on a block."""
    blocks = composition.blocks(table)
    canvas = Canvas(table["name"])
    drawn = [draw_block(block) for block in blocks]
    ports = composition.ports(table)
    used = {net for one in drawn for net in one.block.nets.values()}
    missing = [net for net in ports if net not in used]
    if missing:
        raise GmCellError(f"gm_cell {table['name']}: no block is on port(s) {', '.join(missing)}")

    # NETS WITH A TRACK, those on more than one rail or ring
    stubs = {}
    for one in drawn:
        for port, _ in one.rails:
            stubs.setdefault(one.block.nets[port], []).append(one)
        stubs.setdefault(one.block.nets[RING_PORT], []).append(one)
    tracked = [net for net, where in stubs.items() if len(where) > 1]

    # COLUMNS AND CHANNEL
    split(drawn, len(tracked))
    left_edge = 0
    first_track = left_edge + CHANNEL_CLEARANCE
    track_x = {net: first_track + k * (TRACK + TRACK_SPACE) for k, net in enumerate(tracked)}
    pad_x = first_track + len(tracked) * (TRACK + TRACK_SPACE) - TRACK_SPACE + PAD_SPACE
    right_edge = pad_x + PAD + CHANNEL_CLEARANCE
    for column, edge in ((0, left_edge), (1, right_edge)):
        top = 0
        for one in (one for one in drawn if one.column == column):
            x = edge - one.outline.right if column == 0 else edge - one.outline.left
            one.shift = db.Trans(x, top - one.outline.top)
            top -= one.outline.height() + BLOCK_GAP

    # BLOCKS, their own labels left out
    proxies = {}
    for one in drawn:
        copy(canvas, one, proxies)

    # STUBS TO THE TRACKS
    spans = {net: [] for net in tracked}
    labels = {}
    for one in drawn:
        places = [(one.block.nets[port], one.shift * box) for port, box in one.rails]
        ring = one.shift * one.ring
        width = one.ring_width
        corner = (db.Box(ring.right - width, ring.bottom, ring.right, ring.bottom + width) if one.column == 0
                  else db.Box(ring.left, ring.bottom, ring.left + width, ring.bottom + width))
        via1(canvas, corner.left, corner.bottom, corner.right, corner.top)
        places.append((one.block.nets[RING_PORT], corner))
        for net, box in places:
            labels.setdefault(net, label_box(box))
            if net in spans:
                stub(canvas, box, one.column, track_x[net], pad_x)
                spans[net].append((box.bottom, box.top))

    # TRACKS
    for net, found in spans.items():
        x = track_x[net]
        canvas.box("Metal3.drawing", x, min(low for low, _ in found), x + TRACK, max(high for _, high in found))

    # LABELS, one a net, every internal net too so that a bench can probe it
    for net, box in labels.items():
        canvas.label("Metal2", net, box.left, box.bottom, box.right, box.top)
    return canvas


def draw_block(block):
    module = LAYOUTS.get(block.table.get("generator"))
    if module is None:
        raise GmCellError(f"block {block.name}: generator {block.table.get('generator')!r} has no layout here")
    canvas = module.build(block.table)
    layout, top = canvas.layout, canvas.top
    rails, ring, ring_width, found, high = [], None, 0, set(), []
    for metal in ("Metal1", "Metal2") + LOWERED:
        pins = layout.find_layer(*kit.layer(f"{metal}.pin"))
        if pins is None:
            continue
        drawing = db.Region(top.shapes(canvas.index(f"{metal}.drawing"))).merged()
        boxes = [shape.box for shape in top.shapes(pins).each() if shape.is_box()]
        for shape in top.shapes(pins).each():
            if not shape.is_text():
                continue
            port, point = shape.text.string, shape.text.trans.disp
            if port not in block.nets:
                raise GmCellError(f"block {block.name}: the primitive has port {port}, which the block does not join")
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            piece = drawing.interacting(probe)
            if piece.count() != 1:
                raise GmCellError(f"block {block.name}: port {port} is on no single {metal} shape")
            found.add(port)
            if metal in LOWERED:
                if port != RING_PORT:
                    high.append((port, metal, piece.bbox()))
            elif metal == "Metal2":
                rails.append((port, piece.bbox()))
            elif port == RING_PORT:
                ring = piece.bbox()
                ring_width = next((box.width() for box in boxes if box.contains(point)), 0)
    if ring is None or ring_width <= 0:
        raise GmCellError(f"block {block.name}: the primitive has no ring labelled {RING_PORT} on Metal1")
    unjoined = sorted(set(block.nets) - found)
    if unjoined:
        raise GmCellError(f"block {block.name}: port(s) {', '.join(unjoined)} have no label in the primitive")
    rails += lower(canvas, high)
    rails.sort(key=lambda rail: (-rail[1].top, rail[1].left))
    return Drawn(block, canvas, top.bbox(), rails, ring, ring_width, left_only=bool(high))


def lower(canvas, high):
    """Metal2 rails for the buses of a MIM array, each at the end of its bus drawn out past the ring.

    A TopMetal1 bus runs out to the right and a Metal5 bus down, so a block with such rails stands in the left
    column, whose stubs run right. The Metal5 buses turn down at depths that grow outwards, so none crosses another."""
    outline = canvas.top.bbox()
    rails = []
    downs = sorted((item for item in high if item[1] == "Metal5"), key=lambda item: -item[2].right)
    for port, metal, bus in high:
        if metal == "TopMetal1":
            left = snap(outline.right + STACK_CLEARANCE)
            pad = db.Box(left, bus.bottom, left + STACK, bus.bottom + max(STACK, bus.height()))
            canvas.box("TopMetal1.drawing", bus.right - STACK, bus.bottom, pad.right, bus.top)
            top_via(canvas, pad)
        else:
            depth = downs.index((port, metal, bus))
            top = snap(outline.bottom - STACK_CLEARANCE - depth * (STACK + STACK_SPACE))
            pad = db.Box(bus.left, top - STACK, bus.left + max(STACK, bus.width()), top)
            canvas.box("Metal5.drawing", bus.left, pad.bottom, bus.right, bus.bottom + STACK)
        stack(canvas, pad)
        rails.append((port, pad))
    return rails


def top_via(canvas, box):
    margin = max(rule_nm("TV1_c"), rule_nm("TV1_d"))
    canvas.cut_array("TopVia1.drawing", box.left, box.bottom, box.right, box.top, rule_nm("TV1_a"), rule_nm("TV1_b"),
                     margin, margin)
    canvas.box("TopMetal1.drawing", box.left, box.bottom, box.right, box.top)


def stack(canvas, box):
    """Metal5 down to Metal2 on one box, its cuts at the array space (Vn.b1), since a pad holds more than three
    rows of them."""
    margin = rule_nm("Vn_c1")
    for cut, lower, upper in (("Via4", "Metal4", "Metal5"), ("Via3", "Metal3", "Metal4"), ("Via2", "Metal2", "Metal3")):
        canvas.cut_array(f"{cut}.drawing", box.left, box.bottom, box.right, box.top, rule_nm("Vn_a"), rule_nm("Vn_b1"),
                         margin, margin)
        canvas.box(f"{lower}.drawing", box.left, box.bottom, box.right, box.top)
        canvas.box(f"{upper}.drawing", box.left, box.bottom, box.right, box.top)


def channel_width(tracks, pads):
    width = 2 * CHANNEL_CLEARANCE + tracks * (TRACK + TRACK_SPACE) - TRACK_SPACE
    return width + (PAD_SPACE + PAD if pads else 0)


def split(drawn, tracks):
    """Blocks into two columns, in drawing order within each, for the least outline.

    Blocks wider than a limit and blocks with lowered MIM buses stay left, and the rest go, tallest first, to the
    shorter column."""
    def height(column):
        return sum(one.outline.height() + BLOCK_GAP for one in column) - BLOCK_GAP if column else 0

    def width(column):
        return max((one.outline.width() for one in column), default=0)

    best = None
    for limit in sorted({0} | {one.outline.width() for one in drawn}):
        columns = ([one for one in drawn if one.outline.width() > limit or one.left_only], [])
        for one in sorted((one for one in drawn if one.outline.width() <= limit and not one.left_only),
                          key=lambda one: -one.outline.height()):
            columns[height(columns[1]) < height(columns[0])].append(one)
        area = (width(columns[0]) + channel_width(tracks, bool(columns[1])) + width(columns[1])) * max(map(height, columns))
        if best is None or area < best[0]:
            best = (area, {id(one): k for k, column in enumerate(columns) for one in column})
    for one in drawn:
        one.column = best[1][id(one)]


def copy(canvas, one, proxies):
    """The block's shapes into the cell, flattened, and its kit devices as instances of the cell's own proxies."""
    source = one.canvas.layout
    skipped = {kit.layer(f"{metal}.{purpose}") for metal in LABELLED for purpose in ("pin", "text")}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if (info.layer, info.datatype) in skipped:
            continue
        target = canvas.top.shapes(canvas.layout.layer(info))
        for shape in one.canvas.top.shapes(index).each():
            target.insert(shape, one.shift)
    for instance in one.canvas.top.each_inst():
        array = instance.cell_inst.dup()
        array.cell_index = proxy(canvas, source.cell(instance.cell_index), proxies)
        canvas.top.insert(array.transformed(one.shift))


def proxy(canvas, cell, proxies):
    if not cell.is_library_cell():
        raise GmCellError(f"cell {cell.name} of a primitive is not a kit device")
    parameters = cell.pcell_parameters_by_name()
    key = (cell.basic_name(), tuple(sorted((name, repr(value)) for name, value in parameters.items())))
    if key not in proxies:
        made = canvas.layout.create_cell(cell.basic_name(), kit.LIBRARY, parameters)
        if made is None:
            raise kit.KitError(f"the kit's PCell {cell.basic_name()} could not be made with {parameters}")
        proxies[key] = made.cell_index()
    return proxies[key]


def stub(canvas, box, column, track, pad):
    """A left block's rail runs on Metal2 to its track. A right block's rail steps up at the pad beside the channel
    and runs on Metal4, so that it crosses the left blocks' Metal2 stubs."""
    overlap = min(OVERLAP, box.width())
    if column == 0:
        canvas.box("Metal2.drawing", box.right - overlap, box.bottom, track + TRACK, box.top)
        via2(canvas, track, box.bottom, track + TRACK, box.top)
        return
    canvas.box("Metal2.drawing", pad, box.bottom, box.left + overlap, box.top)
    via2(canvas, pad, box.bottom, pad + PAD, box.top)
    via3(canvas, pad, box.bottom, pad + PAD, box.top)
    canvas.box("Metal4.drawing", track, box.bottom, pad + PAD, box.top)
    via3(canvas, track, box.bottom, track + TRACK, box.top)


def via3(canvas, x0, y0, x1, y1):
    return via(canvas, "Via3.drawing", "Metal3.drawing", "Metal4.drawing", "Vn", x0, y0, x1, y1)


def label_box(box):
    middle = snap((box.left + box.right) // 2)
    half = min(LABEL_HALF, box.width() // 2)
    return db.Box(middle - half, box.bottom, middle + half, box.top)


class Composed:
    """The layout command's generator for a cell of another composition's blocks."""

    def __init__(self, composition):
        self.composition = composition

    def build(self, table):
        return build(table, self.composition)


def write(table, path, composition=gm_cell):
    canvas = build(table, composition)
    canvas.write(path)
    return canvas
