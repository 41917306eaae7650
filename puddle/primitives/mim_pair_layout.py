import klayout.db as db

from ..draw import Canvas, rule_nm, snap
from .cap_array_layout import LABEL, Unit, gap
from .mim_pair import MimError, check, track
from .mim_plain_layout import ring


def cut_boxes(box, size, space, margin, what, where):
    """Cuts of one size centred in the box less its margin; the box must hold one at least."""
    pitch = size + space
    across = (box.width() - 2 * margin + space) // pitch
    up = (box.height() - 2 * margin + space) // pitch
    if across < 1 or up < 1:
        raise MimError(f"{where}: a {what} pad of {box.width()} by {box.height()} nm can't hold a cut")
    left = snap((box.left + box.right - across * pitch + space) // 2)
    bottom = snap((box.bottom + box.top - up * pitch + space) // 2)
    return [db.Box(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
            for i in range(across) for j in range(up)]


def build(table):
    side = check(table)
    where = f"mim_pair {table['name']}"
    canvas = Canvas(table["name"])
    unit = Unit(canvas, side)
    spacing = snap(gap(unit), up=True)
    total = 2 * side + spacing
    width, space, _ = track()
    outer, inner, stop = width + space, 2 * width + space, 2 * width + 2 * space

    # ONE CORNER
    # The bottom-left unit is A's, and B's corner runs over and under it: an outer track up the left side to
    # B's unit above, and an inner track along the bottom to B's unit on the right. A's own tracks end on this
    # unit beyond B's, so A's plates take A across B's corner. The cell is this corner turned by 0, 90, 180 and
    # 270 degrees about its middle, each turn swapping A and B, so both capacitors see the same wiring.
    above = db.Box(0, side + spacing, side, total)
    right = db.Box(side + spacing, 0, total, side)
    plate = db.Box(unit.bottom.left, unit.bottom.bottom, unit.bottom.right, unit.bottom.top).moved(-unit.mim.left, -unit.mim.bottom)
    tracks = [db.Box(0, outer, width, total - outer), db.Box(0, outer, total - stop, inner)]
    pads = [(db.Box(0, total - outer - width, width, total - outer), above),
            (db.Box(total - stop - width, outer, total - stop, inner), right)]

    shapes = [(layer, box) for box in tracks for layer in ("TopMetal2.drawing", "Metal4.drawing")]
    for pad, mim in pads:
        # A pad's TopMetal1 is filled out to the MIM's edge, where the kit's plate stops short of it
        shapes += [("TopMetal2.drawing", pad), ("TopMetal1.drawing", pad & mim), ("Metal4.drawing", pad)]
        margin = max(rule_nm("TV2_c"), rule_nm("TV2_d"))
        shapes += [("TopVia2.drawing", cut) for cut in
                   cut_boxes(pad & mim, rule_nm("TV2_a"), rule_nm("TV2_b"), margin, "TopVia2", where)]
        shapes += [("Via4.drawing", cut) for cut in
                   cut_boxes(pad & plate.moved(mim.left, mim.bottom), rule_nm("Vn_a"), rule_nm("Vn_b1"), rule_nm("Vn_c1"), "Via4", where)]

    turn = db.Trans(1, False, total, 0)
    placed = db.Trans(-unit.mim.left, -unit.mim.bottom)
    each = db.Trans()
    for _ in range(4):
        canvas.top.insert(db.CellInstArray(unit.cell.cell_index(), each * placed))
        for layer, box in shapes:
            canvas.top.shapes(canvas.index(layer)).insert(box.transformed(each))
        each = turn * each

    # PORTS
    # A's ports are on its outer track along the top, B's on its outer track up the left side.
    middle, edge = snap(total // 2), snap(width // 2)
    for metal, a, b in (("TopMetal2", "ap", "bp"), ("Metal4", "an", "bn")):
        canvas.label(metal, a, middle - LABEL // 2, total - edge - LABEL // 2, middle + LABEL // 2, total - edge + LABEL // 2)
        canvas.label(metal, b, edge - LABEL // 2, middle - LABEL // 2, edge + LABEL // 2, middle + LABEL // 2)

    ring(canvas, where)
    return canvas
