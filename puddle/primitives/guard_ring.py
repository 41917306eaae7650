import klayout.db as db

from ..draw import nm, rule_nm, snap

KINDS = ("ptap", "ntap")
LEAST_NTAP_WIDTH_UM = 1.0


class RingError(ValueError):
    pass


def ring_width_nm(kind):
    """The tap's Activ width: room for one row of contacts, and 1 um for an ntap (NBL.a)."""
    least = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_c")
    if kind == "ntap":
        least = max(least, nm(LEAST_NTAP_WIDTH_UM))
    return snap(max(least, nm(0.36)), up=True)


def draw(canvas, inner, kind="ptap", width=None, label=None, devices_inside=True):
    """A closed tap ring whose inner edge is the box inner. Returns the outer box.

    LU.b limits how far a transistor's diffusion may be from its tap, so its reach is checked only
    where the ring holds transistors or resistors. A MIM array over the field has none."""
    if kind not in KINDS:
        raise RingError(f"guard ring kind {kind!r} is none of {', '.join(KINDS)}")
    width = width or ring_width_nm(kind)
    if width < ring_width_nm(kind):
        raise RingError(f"a {kind} ring {width} nm wide is under the least {ring_width_nm(kind)} nm")
    if inner.width() <= 0 or inner.height() <= 0:
        raise RingError("a guard ring needs an inner box of positive size")
    farthest = min(inner.width(), inner.height()) // 2
    if devices_inside and farthest > rule_nm("LU_b"):
        raise RingError(f"the middle of a {inner.width()} by {inner.height()} nm ring is {farthest} nm from its tap, over LU.b")
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)

    canvas.region("Activ.drawing", ring)
    canvas.region("Metal1.drawing", ring)
    if kind == "ptap":
        canvas.region("pSD.drawing", ring.sized(rule_nm("pSD_c1") + 20))
    else:
        well = rule_nm("NW_c")
        canvas.region("NWell.drawing", db.Region(outer.enlarged(well, well)))
        canvas.region("nSD.drawing", ring.sized(rule_nm("pSD_c1") + 20))

    contacts(canvas, outer, inner, width)
    if label:
        canvas.label("Metal1", label, outer.left, outer.bottom, outer.left + width, outer.top)
    return outer


def contacts(canvas, outer, inner, width):
    """One row of contacts along the middle of each side, corners included."""
    size, space = rule_nm("Cnt_a"), rule_nm("Cnt_b")
    pitch = size + space
    offset = snap((width - size) // 2)
    sides = [
        (outer.left + offset, outer.bottom + offset, outer.right - offset - size, None),
        (outer.left + offset, outer.top - offset - size, outer.right - offset - size, None),
        (outer.left + offset, outer.bottom + offset + pitch, None, outer.top - offset - size - pitch),
        (outer.right - offset - size, outer.bottom + offset + pitch, None, outer.top - offset - size - pitch),
    ]
    for x, y, x_end, y_end in sides:
        if y_end is None:
            steps = (x_end - x) // pitch
            extra = snap((x_end - x - steps * pitch) // 2)
            for i in range(steps + 1):
                canvas.box("Cont.drawing", x + extra + i * pitch, y, x + extra + i * pitch + size, y + size)
        else:
            steps = (y_end - y) // pitch
            extra = snap((y_end - y - steps * pitch) // 2)
            for i in range(steps + 1):
                canvas.box("Cont.drawing", x, y + extra + i * pitch, x + size, y + extra + i * pitch + size)
