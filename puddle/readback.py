import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit

CONDUCTORS = ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
              "Metal2.drawing", "Via2.drawing", "Metal3.drawing")
LABELS = {"Metal1.pin": "Metal1.drawing", "Metal2.pin": "Metal2.drawing"}
REQUIRED = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing")
IMPLANTS = {"ptap": "pSD.drawing", "ntap": "nSD.drawing"}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
STACK = ("Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing",
         "Via3.drawing", "Metal4.drawing", "Via4.drawing", "Metal5.drawing", "TopVia1.drawing", "TopMetal1.drawing",
         "TopVia2.drawing", "TopMetal2.drawing")
SIDES = ("left", "right", "bottom", "top")
CONTEXT_CELL = b"$$$CONTEXT_INFO$$$"
IGNORED_CELL = b"$$$CONTEXT_SKIP$$$"


class ReadbackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Channel:
    """A net with two labels, as on a short, reads as both names joined by a comma."""

    x_nm: float
    y_nm: float
    box_nm: tuple
    net: str | None
    left_net: str | None = None
    right_net: str | None = None


@dataclass(frozen=True)
class Ring:
    kind: str
    polygons: int
    holes: int
    closed: bool
    encloses_channels: bool
    contacts: dict


@dataclass(frozen=True)
class Readback:
    cell: str
    channels: list
    ring: Ring


def read(path, cell):
    """Channels with their gate and diffusion nets, and the tap ring, of one cell of a GDS file; sizes in nm."""
    layout, top = open_cell(path, cell)
    scale = layout.dbu * 1000
    regions = {name: _region(layout, top, name) for name in REQUIRED + CONDUCTORS + tuple(IMPLANTS.values())}
    for name in REQUIRED:
        if regions[name].is_empty():
            raise ReadbackError(f"{path}: cell {cell} has nothing on {name} {kit.layer(name)}")

    channels = regions["GatPoly.drawing"] & regions["Activ.drawing"]
    if channels.is_empty():
        raise ReadbackError(f"{path}: cell {cell} has no transistor channel (GatPoly over Activ)")

    # A diffusion that lost its gate is no tap, so the ring is what reaches the outer frame of the gate-less pieces
    gateless = regions["Activ.drawing"].merged().not_interacting(regions["GatPoly.drawing"])
    outer = gateless.bbox()
    ring = gateless.interacting(db.Region(outer) - db.Region(outer.enlarged(-1, -1)))
    kinds = [kind for kind, implant in IMPLANTS.items() if not (ring & regions[implant]).is_empty()]
    if ring.is_empty() or len(kinds) != 1:
        raise ReadbackError(f"{path}: cell {cell} has no tap ring (Activ clear of every gate under one of "
                            f"{' or '.join(IMPLANTS.values())})")

    nets = _nets(layout, top, path, cell)
    found = []
    for polygon in channels.each_merged():
        box = polygon.bbox()
        middle = box.center().y
        found.append(Channel(
            x_nm=box.center().x * scale, y_nm=middle * scale,
            box_nm=(box.left * scale, box.bottom * scale, box.right * scale, box.top * scale),
            net=probe(nets, "GatPoly.drawing", inside_point(polygon)),
            left_net=probe(nets, "Diffusion", db.Point(box.left - 1, middle)),
            right_net=probe(nets, "Diffusion", db.Point(box.right + 1, middle))))
    found.sort(key=lambda channel: (-channel.y_nm, channel.x_nm))
    return Readback(cell, found, tap_ring(kinds[0], ring, channels, regions["Cont.drawing"]))


def open_cell(path, cell):
    """A private, flattened copy of one cell of a GDS file, and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"layout {path} is missing")

    # KLayout rebuilds a PCell from its library on reading when the library is loaded, as it is
    # wherever the generator has run. Rename the context cell so that the file's own shapes are read.
    layout = db.Layout()
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / path.name
        copy.write_bytes(_without_context(path.read_bytes()))
        try:
            layout.read(str(copy))
        except RuntimeError as error:
            raise ReadbackError(f"layout {path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.top_cells() if not each.name.startswith("$$$"))) or "none"
        raise ReadbackError(f"layout {path} has no cell {cell} (top cells: {names})")

    # Flatten the private copy so that regions and nets see one cell
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def _without_context(data):
    """GDS stream records are a 2-byte length, a record type and a data type; 0x06 names a cell."""
    data = bytearray(data)
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4 or position + length > len(data):
            break
        if data[position + 2] == 0x06 and data[position + 4:position + length].rstrip(b"\0") == CONTEXT_CELL:
            data[position + 4:position + 4 + len(CONTEXT_CELL)] = IGNORED_CELL
        position += length
    return bytes(data)


def _index(layout, name):
    return layout.layer(*kit.layer(name))


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(_index(layout, name)))


def _nets(layout, top, path, cell):
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: nets.make_polygon_layer(_index(layout, name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        nets.connect(layers[name])
    for lower, cut, upper in zip(CONDUCTORS[0::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
        nets.connect(layers[lower], layers[cut])
        nets.connect(layers[cut], layers[upper])

    # Source and drain pieces, and the taps, are the diffusion outside every gate
    diffusion = nets.make_polygon_layer(_index(layout, "Activ.drawing"), "Active") - layers["GatPoly.drawing"]
    nets.register(diffusion, "Diffusion")
    nets.connect(diffusion)
    nets.connect(diffusion, layers["Cont.drawing"])

    texts = 0
    for pin, metal in LABELS.items():
        index = _index(layout, pin)
        texts += sum(1 for item in top.begin_shapes_rec(index).each() if item.shape().is_text())
        nets.connect(layers[metal], nets.make_text_layer(index, pin))
    if texts == 0:
        raise ReadbackError(f"{path}: cell {cell} has no port label on {' or '.join(LABELS)}")
    nets.extract_netlist()
    return nets


def stack_nets(layout, top):
    """Nets of a flattened cell from diffusion and poly up to TopMetal2, named by the text on every metal's pin layer.

    Layers are GatPoly (less PolyRes, so that a resistor body joins nothing), Diffusion (Activ less GatPoly),
    MIM (the capacitor's top plate, joined to TopMetal1 by Vmim only) and the names in STACK.
    """
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: nets.make_polygon_layer(_index(layout, name), name) for name in STACK}
    gate = nets.make_polygon_layer(_index(layout, "GatPoly.drawing"), "Gate")
    body = nets.make_polygon_layer(_index(layout, "PolyRes.drawing"), "Body")
    poly = gate - body
    nets.register(poly, "GatPoly.drawing")
    diffusion = nets.make_polygon_layer(_index(layout, "Activ.drawing"), "Active") - gate
    nets.register(diffusion, "Diffusion")
    plate = nets.make_polygon_layer(_index(layout, "MIM.drawing"), "MIM.drawing")
    cut = nets.make_polygon_layer(_index(layout, "Vmim.drawing"), "Vmim.drawing")

    for layer in (poly, diffusion, plate, cut, *layers.values()):
        nets.connect(layer)
    for below in (poly, diffusion):
        nets.connect(below, layers["Cont.drawing"])
    for lower, upper in zip(STACK, STACK[1:]):
        nets.connect(layers[lower], layers[upper])
    nets.connect(plate, cut)
    nets.connect(cut, layers["TopMetal1.drawing"])

    for metal in METALS:
        pin = f"{metal}.pin"
        nets.connect(layers[f"{metal}.drawing"], nets.make_text_layer(_index(layout, pin), pin))
    nets.extract_netlist()
    return nets


def probe(nets, layer, point):
    """The name of the net on a layer at a point; None for no shape or a net without a label."""
    net = nets.probe_net(nets.layer_by_name(layer), point)
    return (net.name or None) if net is not None else None


def inside_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre

    # An L-shaped channel can have its bbox centre outside, so take a convex piece instead
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def tap_ring(kind, ring, enclosed, contacts):
    polygons = list(ring.each())
    holes = sum(polygon.holes() for polygon in polygons)
    closed = len(polygons) == 1 and holes == 1
    counts = dict.fromkeys(SIDES, 0)
    if not closed:
        return Ring(kind, len(polygons), holes, False, False, counts)

    polygon = polygons[0]
    outer = polygon.bbox()
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    inner = hole.bbox()
    encloses = enclosed.not_inside(db.Region(hole)).is_empty()

    # Corners belong to no side, so a side counts only the contacts alongside the hole
    strips = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    contacts = contacts.dup()
    contacts.merged_semantics = False
    for shape in contacts.inside(ring).each():
        centre = shape.bbox().center()
        for side, strip in strips.items():
            if strip.contains(centre):
                counts[side] += 1
    return Ring(kind, len(polygons), holes, closed, encloses, counts)


def side_bands(polygon):
    """Each side of a closed ring: its band across the ring's width, corners included, the hole's extent along it,
    and whether it runs in y."""
    outer = polygon.bbox()
    inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    return {
        "left": (db.Box(outer.left, outer.bottom, inner.left, outer.top), (inner.bottom, inner.top), True),
        "right": (db.Box(inner.right, outer.bottom, outer.right, outer.top), (inner.bottom, inner.top), True),
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), (inner.left, inner.right), False),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), (inner.left, inner.right), False),
    }


def contact_stretches(polygon, contacts):
    """The longest stretch of each side of a closed ring, in database units, that no contact covers.

    A side runs along the hole's edge. Contacts anywhere across the side's band count, those in the corners too,
    and each covers its own extent along the side.
    """
    contacts = contacts.dup()
    contacts.merged_semantics = False
    inside = [shape.bbox() for shape in contacts.inside(db.Region(polygon)).each()]

    stretches = {}
    for side, (band, (start, end), vertical) in side_bands(polygon).items():
        spans = sorted((box.bottom, box.top) if vertical else (box.left, box.right)
                       for box in inside if band.contains(box.center()))
        longest, reached = 0, start
        for low, high in spans:
            if high <= start or low >= end:
                continue
            longest = max(longest, low - reached)
            reached = max(reached, high)
        stretches[side] = max(longest, end - reached)
    return stretches


def uncovered_lengths(polygon, bare):
    """The length along each side of a closed ring, in database units, over which the region bare crosses its band."""
    lengths = {}
    for side, (band, _, vertical) in side_bands(polygon).items():
        pieces = [piece.bbox() for piece in (bare & db.Region(band)).each_merged()]
        spans = sorted((box.bottom, box.top) if vertical else (box.left, box.right) for box in pieces)
        total, reached = 0, float("-inf")
        for low, high in spans:
            total += max(0, high - max(low, reached))
            reached = max(reached, high)
        lengths[side] = total
    return lengths
