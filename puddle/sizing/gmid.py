import argparse
import gzip
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "sizing" / "gmid"
BUILD = ROOT / "build" / "gmid"
LIMITS = ROOT / "signoff" / "puddle.limits.toml"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
COLUMNS = ("l_um", "vsb", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "vdsat", "cgg_per_um", "cdd_per_um", "vth")
HEADER = ",".join(COLUMNS)
SUFFIX = ".csv.gz"
COMPRESSION = 9
QUANTITIES = COLUMNS[4:]

# SWEEP
WIDTH_UM = 5.0
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
VGS_STEP = 0.025
VGS = tuple(round(0.2 + VGS_STEP * k, 6) for k in range(41))
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.6, 0.8, 1.2)
VSB = (0.0, 0.2, 0.4, 0.6)
OPVARS = ("vgs", "vds", "vsb", "ids", "gm", "gds", "vdss", "vth", "cgg", "cgsol", "cgdol", "cdd", "cjd")
SWEEP_FILE = "sweep.txt"
NGSPICE = "ngspice"
GRID_TOLERANCE = 1e-6
MATCH_TOLERANCE = 1e-9
# The search asks a table for the same points many times over, so each table keeps this many solved points
SOLVED_MOST = 200_000


class TableError(ValueError):
    pass


class SweepError(RuntimeError):
    pass


# CORNERS
def corners(path=LIMITS):
    """{name: (process, temperature)} of every [[corner]] in the locked limits file, in its order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"the corners can't be read from {path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = (str(corner["process"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"a corner in {path} has no name, process or temp: {corner}") from None
    if not found:
        raise SweepError(f"{path} lists no corner")
    return found


# RUN FOLDER
def prepare(folder):
    """Empty folder, copy the kit's .spiceinit into it, and return the environment ngspice runs in."""
    source = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SweepError(f"the kit's {source} is missing")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source, folder / ".spiceinit")

    # The kit's .spiceinit finds its OSDI models through $PDK_ROOT/$PDK, and the shell may name another kit in PDK
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(kit.root().parent)
    environment["PDK"] = kit.KIT
    return environment


def ngspice_version():
    try:
        found = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True).stdout
    except OSError as error:
        raise SweepError(f"ngspice can't be run: {error}") from None
    match = re.search(r"ngspice-(\S+)", found)
    if not match:
        raise SweepError("ngspice -v names no version")
    return f"ngspice-{match.group(1)}"


# DECK
def vector(index, device, opvar):
    return f"@n.x{index}.n{device}[{opvar}]"


def vectors(device, lengths):
    return [vector(index, device, opvar) for index in range(1, len(lengths) + 1) for opvar in OPVARS]


def deck(device, corner, process, temperature, lengths):
    sign = 1 if device == "sg13_lv_nmos" else -1
    lines = [f"gm/Id sweep of {device} at {corner}",
             f".lib {kit.ngspice_models() / 'cornerMOSlv.lib'} mos_{process}",
             f".temp {temperature:g}",
             "Vg g 0 0",
             "Vd d 0 0",
             "Vb b 0 0"]
    for index, length in enumerate(lengths, 1):
        lines.append(f"X{index} d g 0 b {device} w={WIDTH_UM:g}u l={length:g}u ng=1")

    # CONTROL
    saved = " ".join(vectors(device, lengths))
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set appendwrite",
              f"save {saved}"]
    for vsb in VSB:
        for vds in VDS:
            lines += [f"alter vb dc={-sign * vsb + 0.0:g}",
                      f"alter vd dc={sign * vds:g}",
                      f"dc vg {sign * VGS[0]:g} {sign * VGS[-1]:g} {sign * VGS_STEP:g}",
                      f"wrdata {SWEEP_FILE} {saved}",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# SWEEP OUTPUT
def read_sweep(text, device, lengths):
    """Table rows, as tuples in COLUMNS order, from the wrdata output of the deck."""
    names = vectors(device, lengths)
    header = ["v-sweep"] + names
    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "v-sweep":
            if words != header:
                raise SweepError(f"line {number} of the sweep names other vectors than the deck saved")
            blocks.append([])
            continue
        if not blocks:
            raise SweepError(f"line {number} of the sweep comes before any header")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"line {number} of the sweep holds a non-number: {line.strip()}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise SweepError(f"line {number} of the sweep is not {len(header)} finite numbers")
        blocks.append(blocks.pop() + [values])

    expected = [(vsb, vds) for vsb in VSB for vds in VDS]
    if len(blocks) != len(expected):
        raise SweepError(f"the sweep holds {len(blocks)} dc runs, not {len(expected)}")
    rows = []
    for (vsb, vds), block in zip(expected, blocks):
        if len(block) != len(VGS):
            raise SweepError(f"the dc run at vds {vds:g}, vsb {vsb:g} has {len(block)} points, not {len(VGS)}")
        for vgs, values in zip(VGS, block):
            for index, length in enumerate(lengths):
                found = dict(zip(OPVARS, values[1 + index * len(OPVARS):1 + (index + 1) * len(OPVARS)]))
                rows.append(row(device, length, vsb, vds, vgs, found))
    return sorted(rows)


def row(device, length, vsb, vds, vgs, found):
    # PSP reports a PMOS in magnitudes, which the bias check below relies on
    for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
        if abs(found[name] - value) > GRID_TOLERANCE:
            raise SweepError(f"{device} L {length:g} um reports {name} {found[name]:g} where the deck set {value:g}")
    for name in ("ids", "gm", "gds"):
        if found[name] <= 0:
            raise SweepError(f"{device} L {length:g} um has {name} {found[name]:g} at vgs {vgs:g}, vds {vds:g}, "
                             f"vsb {vsb:g}")

    # Overlap and junction capacitances are opvars of their own in PSP, so they are added to cgg and cdd here
    gate = (found["cgg"] + found["cgsol"] + found["cgdol"]) / WIDTH_UM
    drain = (found["cdd"] + found["cjd"] + found["cgdol"]) / WIDTH_UM
    if gate <= 0 or drain <= 0:
        raise SweepError(f"{device} L {length:g} um has a capacitance that is not positive at vgs {vgs:g}, "
                         f"vds {vds:g}, vsb {vsb:g}")
    return (length, vsb, vds, vgs, found["ids"] / WIDTH_UM, found["gm"] / found["ids"], found["gm"] / found["gds"],
            found["vdss"], gate, drain, found["vth"])


# RUNNER
def sweep(device, corner, process, temperature, lengths, folder):
    """(rows, CPU seconds) of one ngspice run for one device at one corner."""
    environment = prepare(folder)
    (folder / "sweep.sp").write_text(deck(device, corner, process, temperature, lengths))
    with open(folder / "ngspice.log", "w") as log:
        try:
            run = subprocess.Popen([NGSPICE, "-b", "sweep.sp"], cwd=folder, env=environment,
                                        stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SweepError(f"ngspice can't be run: {error}") from None
        _, status, usage = os.wait4(run.pid, 0)
        run.returncode = os.waitstatus_to_exitcode(status)
    if run.returncode != 0:
        raise SweepError(f"ngspice exited with {run.returncode} on {device} at {corner}; see {folder}/ngspice.log")
    output = folder / SWEEP_FILE
    if not output.is_file():
        raise SweepError(f"ngspice wrote no sweep for {device} at {corner}; see {folder}/ngspice.log")
    return read_sweep(output.read_text(), device, lengths), usage.ru_utime + usage.ru_stime


def number(value):
    return f"{value:.5g}"


def write_table(path, rows, device, corner, process, temperature, version):
    text = [f"# generated by python -m puddle.sizing.gmid from the kit's {device} model, mos_{process} at "
            f"{temperature:g} C, with {version}; do not edit by hand",
            HEADER]
    text += [",".join(map(number, values)) for values in rows]
    write_gzip(path, "\n".join(text) + "\n")


def write_gzip(path, text):
    # The header is written with mtime 0 and no file name, so two runs give the same bytes
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as raw:
        with gzip.GzipFile(filename="", mode="wb", compresslevel=COMPRESSION, fileobj=raw, mtime=0) as packed:
            packed.write(text.encode())
    partial.replace(path)


def build(names, lengths, out, work=BUILD):
    """Sweep every device at every named corner into out; yields (path, rows, CPU seconds) as tables are written."""
    known = corners()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SweepError(f"corner {', '.join(unknown)} is not in {LIMITS.name}; it has {', '.join(known)}")
    version = ngspice_version()
    jobs = [(device, name) for name in names for device in DEVICES]

    def job(task):
        device, name = task
        process, temperature = known[name]
        rows, cpu = sweep(device, name, process, temperature, lengths, work / f"{device}_{name}")
        path = out / f"{device}_{name}{SUFFIX}"
        write_table(path, rows, device, name, process, temperature, version)
        return path, len(rows), cpu

    with ThreadPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        yield from pool.map(job, jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.sizing.gmid")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME")
    parser.add_argument("--length", action="append", dest="lengths", type=float, metavar="UM")
    parser.add_argument("--out", type=Path, default=TABLES, metavar="FOLDER")
    arguments = parser.parse_args(argv)
    try:
        names = list(dict.fromkeys(arguments.corners or corners()))
        lengths = sorted(set(arguments.lengths or LENGTHS_UM))
        if arguments.lengths and arguments.out == TABLES:
            raise SweepError(f"--length writes tables short of lengths, so it needs an --out other than {TABLES}")
        strange = [length for length in lengths if not any(abs(length - known) < MATCH_TOLERANCE for known in LENGTHS_UM)]
        if strange:
            raise SweepError(f"length {', '.join(map(number, strange))} um is not swept; the lengths are "
                             f"{', '.join(map(number, LENGTHS_UM))} um")
        for path, rows, cpu in build(names, lengths, arguments.out):
            print(f"wrote {path} ({rows} rows, {cpu:.1f} s of ngspice CPU)")
    except (SweepError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# READER
class Table:
    def __init__(self, device, corner, rows, path):
        self.device, self.corner, self.path = device, corner, path
        self._grids = {}
        self._solved = {}
        data = np.array(rows)
        for length in sorted(set(data[:, 0])):
            part = data[data[:, 0] == length]
            axes = [np.unique(part[:, column]) for column in (1, 2, 3)]
            for name, axis in zip(("vsb", "vds", "vgs"), axes):
                if len(axis) < 2:
                    raise TableError(f"{path} has one {name} value only at L {length:g} um")
            shape = tuple(len(axis) for axis in axes)
            if len(part) != math.prod(shape):
                raise TableError(f"{path} is short: L {length:g} um has {len(part)} rows where its vsb, vds and "
                                 f"vgs values make {math.prod(shape)}")
            order = np.lexsort((part[:, 3], part[:, 2], part[:, 1]))
            part = part[order]
            keys = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 3)
            if not np.array_equal(part[:, 1:4], keys):
                raise TableError(f"{path} is short: the vsb, vds and vgs grid at L {length:g} um has a point missing "
                                 f"and another twice")
            if np.any(part[:, 4] <= 0):
                raise TableError(f"{path} has an id_per_um that is not positive at L {length:g} um")
            values = part[:, 4:].copy()
            values[:, 0] = np.log(values[:, 0])
            values = values.reshape(*shape, len(QUANTITIES))
            self._grids[float(length)] = (axes, values)
        self.lengths = tuple(self._grids)

    def _grid(self, l_um):
        for length, grid in self._grids.items():
            if abs(length - l_um) <= MATCH_TOLERANCE:
                return grid
        raise TableError(f"L {l_um:g} um is not in the {self.device} table at {self.corner}; it has "
                         f"{', '.join(f'{length:g}' for length in self.lengths)} um")

    def _inside(self, axes, vsb, vds, vgs=None):
        found = []
        for name, value, axis in (("vsb", vsb, axes[0]), ("vds", vds, axes[1]), ("vgs", vgs, axes[2])):
            if value is None:
                continue
            if not (math.isfinite(value) and axis[0] - MATCH_TOLERANCE <= value <= axis[-1] + MATCH_TOLERANCE):
                raise TableError(f"{name} {value:g} V is outside the {self.device} table at {self.corner}, which "
                                 f"spans {axis[0]:g} to {axis[-1]:g} V")
            found.append(min(max(value, axis[0]), axis[-1]))
        return found

    def _result(self, vgs, vds, vsb, values):
        found = {"vgs": float(vgs), "vds": float(vds), "vsb": float(vsb)}
        found.update(zip(QUANTITIES, map(float, values)))
        found["id_per_um"] = math.exp(found["id_per_um"])
        return found

    def _remembered(self, key, solve):
        """A copy of the point solved for key, solved now where it has not been. The key holds the sign of each
        voltage, since 0.0 and -0.0 are one key but may give points that differ in the sign of a zero."""
        found = self._solved.get(key)
        if found is None:
            if len(self._solved) >= SOLVED_MOST:
                self._solved.clear()
            found = self._solved[key] = solve()
        return dict(found)

    def point(self, l_um, vgs, vds, vsb=0.0):
        axes, _ = self._grid(l_um)
        vsb, vds, vgs = self._inside(axes, vsb, vds, vgs)
        line, vds, vsb = self._along_vgs(l_um, vds, vsb)[1:]
        return self._result(vgs, vds, vsb, self._at(axes[2], line, vgs))

    @staticmethod
    def _at(vgs, line, value):
        k = min(max(int(np.searchsorted(vgs, value)) - 1, 0), len(vgs) - 2)
        fraction = (value - vgs[k]) / (vgs[k + 1] - vgs[k])
        return line[k] + fraction * (line[k + 1] - line[k])

    def _along_vgs(self, l_um, vds, vsb):
        """Every quantity along the vgs axis at vds and vsb, bilinear in vsb and vds, as the trilinear
        interpolation of the grid gives it."""
        axes, values = self._grid(l_um)
        vsb, vds = self._inside(axes, vsb, vds)
        weights = []
        for axis, value in zip(axes[:2], (vsb, vds)):
            k = min(max(int(np.searchsorted(axis, value)) - 1, 0), len(axis) - 2)
            weights.append((k, (value - axis[k]) / (axis[k + 1] - axis[k])))
        (i, a), (j, b) = weights
        line = ((1 - a) * (1 - b) * values[i, j] + a * (1 - b) * values[i + 1, j]
                + (1 - a) * b * values[i, j + 1] + a * b * values[i + 1, j + 1])
        return axes[2], line, vds, vsb

    def _solve(self, l_um, column, target, vds, vsb, what, highest, shown=float):
        vgs, values, vds, vsb = self._along_vgs(l_um, vds, vsb)
        curve = values[:, column]
        low, high = np.minimum(curve[:-1], curve[1:]), np.maximum(curve[:-1], curve[1:])
        segments = np.flatnonzero((low <= target) & (target <= high))
        if not len(segments):
            raise TableError(f"no vgs in the {self.device} table at {self.corner} reaches {what} at L {l_um:g} um, "
                             f"vds {vds:g} V, vsb {vsb:g} V; it spans {shown(curve.min()):.5g} to "
                             f"{shown(curve.max()):.5g}")
        k = int(segments[-1] if highest else segments[0])
        span = curve[k + 1] - curve[k]
        fraction = 0.0 if span == 0 else (target - curve[k]) / span
        gate = vgs[k] + fraction * (vgs[k + 1] - vgs[k])
        return self._result(gate, vds, vsb, values[k] + fraction * (values[k + 1] - values[k]))

    def at_density(self, l_um, id_per_um, vds, vsb=0.0):
        if not (math.isfinite(id_per_um) and id_per_um > 0):
            raise TableError(f"a density of {id_per_um} A/um is not a positive number")
        key = ("density", l_um, id_per_um, vds, vsb, math.copysign(1, vds), math.copysign(1, vsb))
        return self._remembered(key, lambda: self._solve(l_um, 0, math.log(id_per_um), vds, vsb,
                                                         f"{id_per_um:.5g} A/um", highest=False, shown=math.exp))

    def at_gm_id(self, l_um, gm_id, vds, vsb=0.0):
        # The PMOS gm/Id rises over the first steps of deep weak inversion, so where two vgs give the same gm/Id
        # the higher one, on the falling side, is taken
        if not math.isfinite(gm_id):
            raise TableError(f"a gm/Id of {gm_id} is not a number")
        column = QUANTITIES.index("gm_id")
        key = ("gm_id", l_um, gm_id, vds, vsb, math.copysign(1, vds), math.copysign(1, vsb))
        return self._remembered(key, lambda: self._solve(l_um, column, gm_id, vds, vsb, f"a gm/Id of {gm_id:g} /V",
                                                         highest=True))


def read_gzip(path):
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path} can't be read: {error}") from None
    try:
        return gzip.decompress(data).decode()
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not a whole gzip file of text: {error}") from None


def load(device, corner, folder=None):
    if device not in DEVICES:
        raise TableError(f"{device} is not a tabulated device; the tables are for {', '.join(DEVICES)}")
    path = Path(folder if folder is not None else TABLES) / f"{device}_{corner}{SUFFIX}"
    if not path.is_file():
        raise TableError(f"there is no table {path}")
    lines = read_gzip(path).splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines) or lines[start].strip() != HEADER:
        raise TableError(f"{path} has no header line {HEADER}")

    rows = []
    for line_number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise TableError(f"line {line_number} of {path} has {len(words)} fields, not {len(COLUMNS)}")
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            raise TableError(f"line {line_number} of {path} holds a non-number: {line}") from None
        if not all(map(math.isfinite, values)):
            raise TableError(f"line {line_number} of {path} holds a value that is not finite: {line}")
        rows.append(values)
    if not rows:
        raise TableError(f"{path} has no rows")
    return Table(device, corner, rows, path)


if __name__ == "__main__":
    sys.exit(main())
