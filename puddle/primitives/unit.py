import klayout.db as db

from .. import kit
from ..devices import MOS_KINDS as KINDS
from ..draw import rule_nm, snap

VIA_PAD = 290


class Unit:
    """One finger of the kit's nmos or pmos PCell, and where its diffusion, gate and stripes lie."""

    def __init__(self, canvas, kind, width, length):
        if kind not in KINDS:
            raise kit.KitError(f"unit kind {kind!r} is none of {', '.join(KINDS)}")
        self.cell = canvas.layout.create_cell(kind, kit.LIBRARY, {"w": f"{width / 1000}u", "l": f"{length / 1000}u", "ng": 1})
        if self.cell is None:
            raise kit.KitError(f"the kit's {kind} PCell could not be made")
        layout = canvas.layout

        # The pmos PCell draws its gate and stripes twice, so equal boxes count once
        def boxes(name):
            index = layout.find_layer(*kit.layer(name))
            found = {shape.bbox() for shape in self.cell.shapes(index).each()} if index is not None else set()
            return sorted(found, key=lambda box: (box.left, box.bottom))

        active = db.Box()
        for box in boxes("Activ.drawing"):
            active += box
        gates = boxes("GatPoly.drawing")
        stripes = boxes("Metal1.drawing")
        if active.empty() or len(gates) != 1 or len(stripes) != 2:
            raise kit.KitError(f"the kit's {kind} PCell is not drawn as one gate between two contacted stripes")
        self.kind = kind
        self.width = active.width()
        self.height = active.height()
        self.origin = (active.left, active.bottom)
        self.gate = gates[0]
        self.source, self.drain = stripes

        # GATE HEAD PLAN, in the unit's frame with the diffusion's lower left corner at 0
        self.contact = rule_nm("Cnt_a")
        self.contact_pitch = self.contact + rule_nm("Cnt_b")
        self.contact_bottom = self.height + 240
        self.contact_top = self.contact_bottom + self.contact
        self.pad_bottom = self.contact_bottom - rule_nm("M1_c1")
        self.pad_top = self.contact_top + rule_nm("M1_c1")
        self.poly_top = self.contact_top + rule_nm("Cnt_d")
        self.poly_left = self.gate.left - self.origin[0]
        self.poly_right = self.gate.right - self.origin[0]
        self.gate_middle = snap((self.poly_left + self.poly_right) // 2)
        head = self.contact + 2 * rule_nm("Cnt_d")
        self.gate_left = min(self.poly_left, self.gate_middle - head // 2)
        self.gate_right = max(self.poly_right, self.gate_middle + head // 2)
        self.source_middle = (self.source.left + self.source.right) // 2 - self.origin[0]
        self.drain_middle = (self.drain.left + self.drain.right) // 2 - self.origin[0]
        self.stripe_half = (self.source.right - self.source.left) // 2

    def place(self, canvas, x, y, mirror=False):
        """The unit with its diffusion's lower left corner at x, y, or its upper left corner when mirrored."""
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x - self.origin[0], y + self.origin[1] if mirror else y - self.origin[1])
        canvas.top.insert(db.CellInstArray(self.cell.cell_index(), trans))

    def gate_head(self, draw, x):
        """Poly, contacts and a Metal1 pad above the diffusion of the unit at x; draw takes the unit's frame in y."""

        # A short gate gets a wider head for its contact, kept clear of the diffusion by Cnt.d below the contact.
        draw("GatPoly.drawing", x + self.poly_left, self.height, x + self.poly_right, self.poly_top)
        if (self.gate_left, self.gate_right) != (self.poly_left, self.poly_right):
            draw("GatPoly.drawing", x + self.gate_left, self.contact_bottom - rule_nm("Cnt_d"), x + self.gate_right, self.poly_top)
        count = max(1, (self.gate_right - self.gate_left - 2 * rule_nm("Cnt_d") + rule_nm("Cnt_b")) // self.contact_pitch)
        first = snap(x + self.gate_middle - (count * self.contact_pitch - rule_nm("Cnt_b")) // 2)
        for i in range(count):
            left = first + i * self.contact_pitch
            draw("Cont.drawing", left, self.contact_bottom, left + self.contact, self.contact_top)
        pad_left = min(first, x + self.gate_middle - VIA_PAD // 2)
        pad_right = max(first + count * self.contact_pitch - rule_nm("Cnt_b"), x + self.gate_middle + VIA_PAD // 2)
        draw("Metal1.drawing", pad_left, self.pad_bottom, pad_right, self.pad_top)
