import json
import os
import re
import subprocess
import sys

import klayout.db as db

from puddle import kit, layout
from tests.conftest import ROOT

REMOVE = object()


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def toml_text(table):
    return "".join(f"{key} = {toml_value(value)}\n" for key, value in table.items())


def changed(good, **changes):
    """A copy of the good table, with REMOVE deleting a key."""
    table = dict(good)
    for key, value in changes.items():
        if value is REMOVE:
            del table[key]
        else:
            table[key] = value
    return table


NETLIST_COMMANDS = {"hdl21": [str(ROOT / ".venv-hdl21" / "bin" / "python"), "-m", "puddle.netlist"],
                    "jinja2": [str(ROOT / ".venv" / "bin" / "python"), "-m", "puddle.netlist_jinja"]}


def netlister():
    """The netlist path that make used, hdl21 or jinja2."""
    path = ROOT / "build" / "netlister"
    assert path.is_file(), f"{path} is missing; run make all"
    used = path.read_text().strip()
    assert used in NETLIST_COMMANDS, f"{path} names {used!r}, which is neither hdl21 nor jinja2"
    return used


def instances(path, terminals):
    """(nets..., model, w, l, m) of each instance of a written netlist."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            sizes = dict(re.findall(r"(\w+)='?([^' ]+)'?", " ".join(words[terminals + 2:])))
            found.append((*words[1:terminals + 2], sizes["w"], sizes["l"], sizes.get("m", "1")))
    return found


def generate(folder, parameters, capsys, cell):
    """Run the layout command in process on cell.toml; returns the exit code, stderr and the GDS path."""
    source = folder / f"{cell}.toml"
    source.write_text(parameters if isinstance(parameters, str) else toml_text(parameters))
    gds = folder / "out" / f"{cell}.gds"
    code = layout.main([str(source), str(gds)])
    return code, capsys.readouterr().err, gds


def assert_refused(folder, parameters, capsys, cell, words):
    """The layout command exits 1 with a one-line error naming each word, and writes no GDS."""
    code, error, gds = generate(folder, parameters, capsys, cell)
    assert code == 1
    assert error.startswith("error: ")
    assert "Traceback" not in error
    for word in words:
        assert word in error
    assert not gds.exists()
    assert not list(folder.rglob("*.gds"))


# LAYOUT CASES
# The layout-check tests draw these small GDS files and their intent files and write them to tests/cases,
# where they are kept after the run so that a failing case can be opened in KLayout. Git ignores the GDS
# files, so the drawing here is their source. Sizes are in nm.
UNIT_PITCH = 1500
RING_WIDTH = 360
RING_CLEARANCE = 500
CONTACT = 160
CONTACT_PITCH = 340
CONTACT_OFFSET = 100
SITE_PITCH = 3600
MIM_SIDE = 2000


class Sketch:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def index(self, name):
        return self.layout.layer(*kit.layer(name))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index(layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, region):
        self.top.shapes(self.index(layer)).insert(region)

    def label(self, metal, text, x, y):
        self.top.shapes(self.index(f"{metal}.pin")).insert(db.Text(text, db.Trans(x, y)))

    def pcell(self, name, parameters, x, y):
        kit.load_pcells()
        cell = self.layout.create_cell(name, kit.LIBRARY, parameters)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def extent(self):
        return self.top.bbox()

    def write(self, folder):
        # Without timestamps the file is the same on every run, which a test checks
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path), options)
        return path


def mos(sketch, x, y, gate, source, drain, length=200):
    """A MOS unit as plain shapes, its diffusion's lower left corner at x, y, every net labelled on its own Metal1."""
    sketch.box("Activ.drawing", x, y, x + 1000, y + 600)
    sketch.box("GatPoly.drawing", x + 500 - length // 2, y - 180, x + 500 - length // 2 + length, y + 780)
    sketch.box("GatPoly.drawing", x + 380, y + 780, x + 620, y + 1060)
    sketch.box("Cont.drawing", x + 420, y + 840, x + 580, y + 1000)
    sketch.box("Metal1.drawing", x + 370, y + 790, x + 630, y + 1050)
    sketch.label("Metal1", gate, x + 500, y + 920)
    for left, net in ((x + 100, source), (x + 740, drain)):
        sketch.box("Cont.drawing", left, y + 220, left + 160, y + 380)
        sketch.box("Metal1.drawing", left - 50, y + 170, left + 210, y + 430)
        sketch.label("Metal1", net, left + 80, y + 300)


def mos_row(sketch, pattern, x=0, y=0, nets=None, shifts=None, lengths=None):
    """Units along a row: D a dummy on b, a letter a member named by its gate, a dot an empty site."""
    nets = nets or {"A": "ga", "B": "gb"}
    shifts, lengths = shifts or {}, lengths or {}
    for column, letter in enumerate(pattern):
        left = x + column * UNIT_PITCH + shifts.get(column, 0)
        if letter == "D":
            mos(sketch, left, y, "b", "b", "b", lengths.get(column, 200))
        elif letter != ".":
            gate = nets[letter]
            mos(sketch, left, y, gate, "s", "d" + gate[1:])


def ring(sketch, inner, kind="ptap", net="b", bare=None, single=None, stretch=None, gap=False, notch=False):
    """A tap ring around inner, with one row of contacts; the options plant the faults of the ring tests.

    bare: a side with no contact; single: a side with one contact in its middle; stretch: a length of the
    bottom side left without contacts; gap: a cut of the Activ space rule through the right side;
    notch: the right side narrowed to the least Activ width over that length.
    """
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    frame = db.Region(outer) - db.Region(inner)
    middle = (inner.bottom + inner.top) // 2
    space, least = round(kit.rule("Act_b") * 1000), round(kit.rule("Act_a") * 1000)
    cut = db.Region()
    if gap:
        cut = db.Region(db.Box(inner.right, middle - space // 2, outer.right, middle + space // 2))
    if notch:
        cut = db.Region(db.Box(inner.right + least, middle - space // 2, outer.right, middle + space // 2))
    sketch.region("Activ.drawing", frame - cut)
    sketch.region("Metal1.drawing", frame - cut)
    if kind == "ptap":
        sketch.region("pSD.drawing", frame.sized(100))
    else:
        sketch.region("nSD.drawing", frame.sized(100))
        sketch.box("NWell.drawing", outer.left - 400, outer.bottom - 400, outer.right + 400, outer.top + 400)

    # CONTACTS
    places = {}
    along = range(outer.left + CONTACT_OFFSET, outer.right - CONTACT_OFFSET - CONTACT + 1, CONTACT_PITCH)
    up = range(inner.bottom + 90, inner.top - 90 - CONTACT + 1, CONTACT_PITCH)
    places["bottom"] = [(x, outer.bottom + CONTACT_OFFSET) for x in along]
    places["top"] = [(x, outer.top - CONTACT_OFFSET - CONTACT) for x in along]
    places["left"] = [(outer.left + CONTACT_OFFSET, y) for y in up]
    places["right"] = [(outer.right - CONTACT_OFFSET - CONTACT, y) for y in up]
    if stretch is not None:
        start = outer.left + CONTACT_OFFSET + 5 * CONTACT_PITCH + CONTACT
        y = outer.bottom + CONTACT_OFFSET
        places["bottom"] = ([(x, y) for x in along if x + CONTACT <= start]
                            + [(x, y) for x in range(start + stretch, outer.right - CONTACT_OFFSET - CONTACT + 1, CONTACT_PITCH)])
    if single is not None:
        first = places[single][0]
        places[single] = [(first[0], middle - CONTACT // 2)] if single in ("left", "right") else [((inner.left + inner.right) // 2, first[1])]
    if bare is not None:
        places[bare] = []
    for side, found in places.items():
        for x, y in found:
            if db.Region(db.Box(x, y, x + CONTACT, y + CONTACT)).interacting(cut).is_empty():
                sketch.box("Cont.drawing", x, y, x + CONTACT, y + CONTACT)
    sketch.label("Metal1", net, outer.left + RING_WIDTH // 2, middle)
    return outer


def ring_around(sketch, box=None, **options):
    box = box or sketch.extent()
    return ring(sketch, box.enlarged(RING_CLEARANCE, RING_CLEARANCE), **options)


def row_case(name, pattern="DABBAD", shifts=None, lengths=None, nets=None, **options):
    sketch = Sketch(name)
    mos_row(sketch, pattern, shifts=shifts, lengths=lengths, nets=nets)
    if options.pop("ringless", False):
        return sketch
    ring_around(sketch, **options)
    return sketch


def twin_case(name, left="DABBAD", right="DCEECD", right_shifts=None):
    """Two rows in one cell, each in its own ring: group left on ga/gb and group right on gc/ge."""
    sketch = Sketch(name)
    mos_row(sketch, left)
    first = sketch.extent()
    mos_row(sketch, right, x=15000, nets={"C": "gc", "E": "ge"}, shifts=right_shifts)
    second = db.Box(15000, first.bottom, 15000 + len(right) * UNIT_PITCH - 500, first.top)
    ring_around(sketch, first)
    ring_around(sketch, second)
    return sketch


def mim_case(name, missing=()):
    """A 4 by 4 site array of the kit's cmim units: c1 and c2 on the diagonals of the middle 2 by 2, dummies on b round them.

    Top plates reach TopMetal1 buses above the array through TopVia2 and TopMetal2 lines, bottom plates reach
    Metal5 buses below through Via4 and Metal4 lines; the b buses are joined by TopVia1 on a Metal5 strip.
    """
    sketch = Sketch(name)
    nets = {(1, 1): "c1", (2, 2): "c1", (1, 2): "c2", (2, 1): "c2"}
    tops = {"b": 14000, "c1": 15000, "c2": 16000}
    bottoms = {"b": -1800, "c1": -2800, "c2": -3800}
    right = 3 * SITE_PITCH + MIM_SIDE + 600
    for i in range(4):
        for j in range(4):
            if (i, j) in missing:
                continue
            x, y = i * SITE_PITCH, j * SITE_PITCH
            net = nets.get((i, j), "b")
            sketch.pcell("cmim", {"w": f"{MIM_SIDE / 1000}u", "l": f"{MIM_SIDE / 1000}u"}, x, y)
            line = x + 100 + j * 450
            sketch.box("TopVia2.drawing", line, y + 850, line + 300, y + 1150)
            sketch.box("TopMetal2.drawing", line, y + 850, line + 300, tops[net] + 600)
            sketch.box("TopVia2.drawing", line, tops[net] + 150, line + 300, tops[net] + 450)
            sketch.box("Via4.drawing", line, y + 850, line + 300, y + 1150)
            sketch.box("Metal4.drawing", line, y + 1150, line + 300, bottoms[net])
            sketch.box("Via4.drawing", line, bottoms[net] + 150, line + 300, bottoms[net] + 450)

    # BUSES
    for net, y in tops.items():
        sketch.box("TopMetal1.drawing", -2600 if net == "b" else -600, y, right, y + 600)
        if net != "b":
            sketch.label("TopMetal1", f"{net}p", right - 300, y + 300)
    for net, y in bottoms.items():
        sketch.box("Metal5.drawing", -2600 if net == "b" else -600, y, right, y + 600)
        sketch.label("Metal5", "b" if net == "b" else f"{net}n", right - 300, y + 300)
    sketch.box("Metal5.drawing", -2600, bottoms["b"], -1800, tops["b"] + 600)
    sketch.box("TopVia1.drawing", -2500, tops["b"] + 90, -1900, tops["b"] + 510)
    ring_around(sketch)
    return sketch


PAIR_INTENT = """group pair
device mos gate
member a ga 2
member b gb 2
dummy b
pattern rows common-centroid
ring ptap b 0.36
"""

MIM_INTENT = """group caps
device mim plates
member c1 c1p/c1n 2
member c2 c2p/c2n 2
dummy b
pattern array common-centroid
ring ptap b 0.36
"""


def twin_intent(order):
    groups = {"left": "member a ga 2\nmember b gb 2\n", "right": "member c gc 2\nmember e ge 2\n"}
    return "".join(f"group {name}\ndevice mos gate\n{groups[name]}dummy b\npattern rows common-centroid\nring ptap b 0.36\n"
                   for name in order)


def layout_cases():
    """(sketch, intent text) of every case; a sketch of None writes only the intent, an intent of None only the GDS."""
    cases = [
        (row_case("row_good"), PAIR_INTENT),
        (row_case("centroid_on_grid", shifts={1: 5, 4: 5}), PAIR_INTENT),
        (row_case("centroid_past_grid", shifts={1: 5, 2: -1, 3: -1, 4: 5}), PAIR_INTENT),
        (row_case("centroid_two_grids", shifts={1: 5, 2: -5, 3: -5, 4: 5}), PAIR_INTENT),
        (row_case("dummy_missing", pattern="DABBA"), PAIR_INTENT),
        (row_case("dummy_far", pattern="DABBA.D"), PAIR_INTENT),
        (row_case("dummy_size_at_grid", lengths={5: 205}), PAIR_INTENT),
        (row_case("dummy_size_past_grid", lengths={5: 210}), PAIR_INTENT),
        (row_case("ring_missing", ringless=True), PAIR_INTENT),
        (row_case("ring_ntap", kind="ntap"), PAIR_INTENT),
        (row_case("ring_gap", gap=True), PAIR_INTENT),
        (row_case("ring_notch", notch=True), PAIR_INTENT),
        (row_case("ring_wrong_net", net="vdd"), PAIR_INTENT),
        (row_case("side_bare", bare="top"), PAIR_INTENT),
        (row_case("side_bare_left", bare="left"), PAIR_INTENT),
        (row_case("side_single", single="left"), PAIR_INTENT),
        (row_case("stretch_at_limit", stretch=2000), PAIR_INTENT),
        (row_case("stretch_past_limit", stretch=2005), PAIR_INTENT),
        (row_case("stray_between", pattern="DABXBAD", nets={"A": "ga", "B": "gb", "X": "gx"}), PAIR_INTENT),
        (row_case("member_short"), PAIR_INTENT.replace("member b gb 2", "member b gb 3")),
        (row_case("member_absent"), PAIR_INTENT.replace("member b gb 2", "member b gb 2\nmember c gc 2")),
        (mim_case("mim_good"), MIM_INTENT),
        (mim_case("mim_corner_missing", missing=[(3, 3)]), MIM_INTENT),
        (mim_case("mim_edge_missing", missing=[(0, 2)]), MIM_INTENT),
        (twin_case("twin_pass_lr", right_shifts={1: 5, 4: 5}), twin_intent(["left", "right"])),
        (twin_case("twin_pass_rl", right_shifts={1: 5, 4: 5}), twin_intent(["right", "left"])),
        (twin_case("twin_fail_lr", left="DABBA", right=".CEEC."), twin_intent(["left", "right"])),
        (twin_case("twin_fail_rl", left="DABBA", right=".CEEC."), twin_intent(["right", "left"])),
        (row_case("garbled"), PAIR_INTENT.replace("member b gb 2", "member b gb two")),
        (None, PAIR_INTENT),
        (row_case("no_intent"), None),
    ]
    return cases


def write_layout_cases(folder):
    """Writes every case's GDS and intent file into folder; the intent-only case is no_gds."""
    folder.mkdir(parents=True, exist_ok=True)
    for sketch, intent in layout_cases():
        name = sketch.name if sketch is not None else "no_gds"
        if sketch is not None:
            sketch.write(folder)
        if intent is not None:
            (folder / f"{name}.intent").write_text(intent)


def plot(script, runs, out):
    """Run a bench's plot script on a folder of runs; returns the finished process."""
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), "--runs", str(runs), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


# BENCHES ON THE SCHEMATIC NETLISTS
CAP_SIGMA_NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice"
                      for cell in ("cap_c1_cintg", "cap_c1_cintg_half", "cap_c3", "mim_c3")]


def schematic_bench(folder, bench, library, section, seed, netlists, extra="", spiceinit=""):
    """ngspice's output of a bench on schematic netlists with one of the kit's libraries, so wiring is left out;
    extra goes in ahead of .endc."""
    for netlist in netlists:
        assert netlist.is_file(), f"{netlist} is not built; run make all"
    folder.mkdir(exist_ok=True)
    if spiceinit:
        (folder / ".spiceinit").write_text(spiceinit)
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    includes = "".join(f".include {netlist}\n" for netlist in netlists)
    deck = folder / f"run_{seed}.sp"
    deck.write_text(f"{title}\n.lib {kit.ngspice_models() / library} {section}\n"
                    f".option seed={seed}\n.temp 27\n{includes}{body.replace('.endc', extra + '.endc')}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?mi)^\s*error", done.stdout + done.stderr), done.stdout + done.stderr
    return done.stdout


def cap_sigma_bench(folder, section, seed, extra=""):
    """The cap_sigma bench with the kit's cap_cmim alone."""
    return schematic_bench(folder, "cap_sigma.sp", "cornerCAP.lib", section, seed, CAP_SIGMA_NETLISTS, extra)
