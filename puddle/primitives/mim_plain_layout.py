import klayout.db as db

from ..draw import Canvas, snap
from . import guard_ring
from .cap_array_layout import LABEL, RING_CLEARANCE, Unit
from .mim_plain import RING, MimError, check


def ring(canvas, where):
    """A ptap ring labelled b at the array's clearance around every metal of the cell."""
    every = db.Box()
    for name in ("Metal4.drawing", "Metal5.drawing", "TopMetal1.drawing", "TopMetal2.drawing"):
        every += canvas.top.bbox(canvas.index(name))
    try:
        return guard_ring.draw(canvas, every.enlarged(RING_CLEARANCE, RING_CLEARANCE), "ptap", label=RING, devices_inside=False)
    except guard_ring.RingError as error:
        raise MimError(f"{where}: {error}") from None


def build(table):
    side = check(table)
    canvas = Canvas(table["name"])
    unit = Unit(canvas, side)
    canvas.top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(-unit.mim.left, -unit.mim.bottom)))

    # PORTS
    # The bottom plate is labelled on its rim left of the MIM, where Metal5 is bare.
    middle = snap(side // 2)
    canvas.label("TopMetal1", "p", middle - LABEL // 2, middle - LABEL // 2, middle + LABEL // 2, middle + LABEL // 2)
    rim = unit.bottom.left - unit.mim.left
    canvas.label("Metal5", "n", rim, middle - LABEL // 2, 0, middle + LABEL // 2)

    ring(canvas, f"mim_plain {table['name']}")
    return canvas
