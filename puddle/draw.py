import klayout.db as db

from . import kit

GRID = 5


def nm(um):
    return int(round(um * 1000))


def rule_nm(name):
    return nm(kit.rule(name))


def snap(value, up=False):
    if up:
        return -(-value // GRID) * GRID
    return (value // GRID) * GRID


class Canvas:
    def __init__(self, name):
        kit.load_pcells()
        self.layout = db.Layout()
        self.layout.technology_name = kit.TECHNOLOGY
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._indexes = {}

    def index(self, name):
        if name not in self._indexes:
            layer, datatype = kit.layer(name)
            self._indexes[name] = self.layout.layer(layer, datatype)
        return self._indexes[name]

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index(layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, region):
        self.top.shapes(self.index(layer)).insert(region)

    def pcell(self, name, parameters, x, y, mirror=False):
        cell = self.layout.create_cell(name, kit.LIBRARY, parameters)
        if cell is None:
            raise kit.KitError(f"the kit's PCell {name} could not be made with {parameters}")
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def label(self, metal, text, x0, y0, x1, y1):
        """Magic reads a port from the pin layer and the kit's KLayout LVS deck from the text layer, so both get it."""
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        where = db.Trans((x0 + x1) // 2, (y0 + y1) // 2)
        self.top.shapes(self.index(f"{metal}.pin")).insert(db.Text(text, where))
        self.top.shapes(self.index(f"{metal}.text")).insert(db.Text(text, where))

    def cut_array(self, cut, x0, y0, x1, y1, size, space, margin_x, margin_y):
        """Cuts of one size, centred in the box less its margins; at least one."""
        pitch = size + space
        across = max(1, (x1 - x0 - 2 * margin_x + space) // pitch)
        up = max(1, (y1 - y0 - 2 * margin_y + space) // pitch)
        left = snap((x0 + x1 - across * pitch + space) // 2)
        bottom = snap((y0 + y1 - up * pitch + space) // 2)
        for i in range(across):
            for j in range(up):
                self.box(cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        return across * up

    def write(self, path):
        self.layout.write(str(path))


def via(canvas, cut, lower, upper, prefix, x0, y0, x1, y1):
    """Cuts in the overlap of two metal boxes, with both metals drawn to enclose them."""
    margin = rule_nm(f"{prefix}_c1")
    count = canvas.cut_array(cut, x0, y0, x1, y1, rule_nm(f"{prefix}_a"), rule_nm(f"{prefix}_b"), margin, margin)
    canvas.box(lower, x0, y0, x1, y1)
    canvas.box(upper, x0, y0, x1, y1)
    return count


def via1(canvas, x0, y0, x1, y1):
    return via(canvas, "Via1.drawing", "Metal1.drawing", "Metal2.drawing", "V1", x0, y0, x1, y1)


def via2(canvas, x0, y0, x1, y1):
    return via(canvas, "Via2.drawing", "Metal2.drawing", "Metal3.drawing", "Vn", x0, y0, x1, y1)
