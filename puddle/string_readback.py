import argparse
import dataclasses
import json
import sys
from pathlib import Path

import klayout.db as db

from . import kit, readback

CONDUCTORS = ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing")
PINS = {"Metal1.pin": "Metal1.drawing", "Metal2.pin": "Metal2.drawing"}
PROBE = 50


class ReadbackError(RuntimeError):
    pass


def read(path, cell):
    """rppd bodies with the nets at their two ends, port labels, top-cell EXTBlock and the ptap ring; sizes in nm.

    Run it in a process that has not loaded the kit's PCell library. Where the library is loaded,
    KLayout rebuilds PCells on reading, and the file's own shapes would go unseen.
    """
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"layout {path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise ReadbackError(f"layout {path} has no cell {cell}")
    scale = layout.dbu * 1000

    def index(name):
        return layout.layer(*kit.layer(name))

    def region(name, recursive=True):
        return db.Region(top.begin_shapes_rec(index(name))) if recursive else db.Region(top.shapes(index(name)))

    own_extblock = region("EXTBlock.drawing", recursive=False).merged()
    nets = _nets(layout, top, index)
    bodies = []
    for polygon in region("PolyRes.drawing").merged().each():
        box = polygon.bbox()
        ends = []
        for y in (box.bottom - PROBE, box.top + PROBE):
            net = nets.probe_net(nets.layer_by_name("GatPoly.drawing"), db.Point(box.center().x, y))
            ends.append((net.name or None) if net is not None else None)
        bodies.append({
            "box": [value * scale for value in (box.left, box.bottom, box.right, box.top)],
            "rectangle": polygon.is_box(),
            "ends": ends,
            "extblock": db.Region(box).inside(own_extblock).count() == 1,
        })
    bodies.sort(key=lambda body: (body["box"][1], body["box"][0]))

    labels = []
    for pin in PINS:
        for shape in top.shapes(index(pin)).each():
            if shape.is_text():
                labels.append({"text": shape.text_string, "layer": pin, "x": shape.text_pos.x * scale, "y": shape.text_pos.y * scale})
    ring = dataclasses.asdict(readback.tap_ring("ptap", (region("Activ.drawing") & region("pSD.drawing")).merged(),
                                                region("PolyRes.drawing"), region("Cont.drawing")))
    return {"cell": cell, "bodies": bodies, "labels": labels, "ring": ring}


def _nets(layout, top, index):
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: nets.make_polygon_layer(index(name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        nets.connect(layers[name])
    for lower, cut, upper in zip(CONDUCTORS[0::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
        nets.connect(layers[lower], layers[cut])
        nets.connect(layers[cut], layers[upper])
    for pin, metal in PINS.items():
        nets.connect(layers[metal], nets.make_text_layer(index(pin), pin))
    nets.extract_netlist()
    return nets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.string_readback")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        found = read(arguments.gds, arguments.cell)
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
