import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from .. import params
from ..blocks import gm_cell
from ..sizing import gmid, stack
from . import post

FIGURE = re.compile(r"(?m)^\s*(gm_cell_\w+)\s*=\s*(\S+)\s*$")
CELL = Path("cells/gm_cell.toml")
SIZES = Path("sizing/sizes.toml")
PREDICTIONS = Path("sizing/predictions.csv")
DECK = Path("benches/gm_cell.sp")
SATURATION = "gm_cell_saturation.txt"
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# NETS OF THE BENCH
PORTS = ("outp", "outn", "inp", "inn", "vcm", "vcp", "vcn", "itail", "ifold", "isink", "icmfb")
INNER = ("tail", "fold_p", "fold_n", "fold_ref", "sink_p", "sink_n", "cmfb_y", "cmfb_x", "cmfb_tail_p", "cmfb_tail_n")
POINT_NETS = tuple(net for net in PORTS if net != "vcm") + ("vdd",) + INNER
COLUMNS = ("index", "tail_scale", "vcm_level", "swing_sign") + tuple(f"v_{net}" for net in POINT_NETS)
# The bench ties each sense input to its output
TIED = {"sense_p": "outp", "sense_n": "outn"}

LOG_NAMES = ("tail_scale", "vdd", "cm_error_mv", "drive_itail_ua", "drive_isink_ua", "held_i_outp_na",
             "held_i_outn_na", "gm1_us", "gm1_phase_deg", "fold_pole_hz", "gain_1khz", "gain_phase_deg",
             "saturation_points")

# The 1 kHz reading is the DC gain while the outputs' own pole lies ten times higher or more
GAIN_PHASE_MOST_DEG = 5.7
# gm1's phase at 1 kHz tells its sign: near 0 for the convention, near 180 for swapped outputs
GM_PHASE_MOST_DEG = 90.0
BENCH_TOLERANCE_V = 1e-4
WEAK_BELOW_V = 0.1
BENCH_TOLERANCE = 1e-4


class GmCellOpError(ValueError):
    pass


def _number(name, text):
    return post.number(name, text, GmCellOpError)


# LOG
def figures(text, names=LOG_NAMES):
    """{name without gm_cell_: value} of every gm_cell_ figure of the log; the last value printed under a name
    counts. Every one of names must be there."""
    found = {}
    for name, number in FIGURE.findall(text):
        found[name[len("gm_cell_"):]] = _number(name, number)
    missing = [f"gm_cell_{name}" for name in names if name not in found]
    if missing:
        raise GmCellOpError(f"the log lacks {', '.join(missing)}")
    return found


def operating_point(found, which):
    """{net: V} of the free or held operating point of the log, vss at 0 and vdd at the run's supply."""
    names = [f"{which}_v_{net}" for net in PORTS + INNER]
    missing = [f"gm_cell_{name}" for name in names if name not in found]
    if missing:
        raise GmCellOpError(f"the log lacks {', '.join(missing)}")
    point = {net: found[f"{which}_v_{net}"] for net in PORTS + INNER}
    point.update(vdd=found["vdd"], vss=0.0)
    return point


def servo_targets(deck=DECK):
    """The folding reference's and the sink node's voltages that the deck's servos hold, from its .param lines."""
    return post.deck_params(deck, ("fold_ref_drop", "sink_node"), GmCellOpError)


def check_servos(point, which, targets):
    """The servos must hold their nodes, or the operating point failed and its figures mean nothing."""
    for net, target in (("fold_ref", point["vdd"] - targets["fold_ref_drop"]), ("sink_p", targets["sink_node"])):
        if abs(point[net] - target) > post.SERVO_TOLERANCE_V:
            raise GmCellOpError(f"the {which} operating point has {net} at {point[net]:.4f} V, not the servo's "
                                f"{target:.4f} V, so it failed or settled elsewhere")


# SATURATION POINTS
def saturation(text, expected):
    """Rows of the saturation file as {column: value}, with vcm and vss added; a comment line may precede its
    header. expected is the count of points that the log says the deck ran."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    while lines and lines[0][0].startswith(("*", "#")):
        lines.pop(0)
    if not lines or tuple(lines[0]) != COLUMNS:
        raise GmCellOpError(f"the saturation file has no header line {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise GmCellOpError(f"line {number} of the saturation file has {len(words)} fields, not {len(COLUMNS)}")
        values = [_number(f"line {number}, {column}", word) for column, word in zip(COLUMNS, words)]
        row = dict(zip(COLUMNS, values))
        point = {net: row[f"v_{net}"] for net in POINT_NETS}
        point.update(vcm=row["vcm_level"], vss=0.0)
        rows.append({"scale": row["tail_scale"], "vcm": row["vcm_level"], "sign": row["swing_sign"], "point": point})
    if len(rows) != expected:
        raise GmCellOpError(f"the saturation file holds {len(rows)} points where the deck ran {expected:g}")
    return rows


def cases(rows, tail_range, vcm, swing):
    """{(vcm, sign): [(scale, point), ...] in rising scale}. Every scale must hold the same cases, the scales must
    span the tail range, the middle vcm must be the sizing's and the outputs must sit at vcm plus and minus its
    swing."""
    found, scales = {}, {}
    for row in rows:
        if abs(abs(row["point"]["outp"] - row["vcm"]) - swing) > BENCH_TOLERANCE_V:
            raise GmCellOpError(f"a saturation point at vcm {row['vcm']:.3f} V has outp at {row['point']['outp']:.4f} V, "
                                f"not {swing * 1000:g} mV from vcm")
        if row["sign"] * (row["point"]["outp"] - row["vcm"]) < 0:
            raise GmCellOpError(f"a saturation point of sign {row['sign']:g} has outp on the other side of vcm")
        key = (round(row["vcm"], 6), int(row["sign"]))
        found.setdefault(key, []).append((row["scale"], row["point"]))
        scales.setdefault(key, []).append(round(row["scale"], 6))
    if not found:
        raise GmCellOpError("the saturation file holds no point")
    first = sorted(next(iter(scales.values())))
    for key, values in scales.items():
        if sorted(values) != first or len(set(values)) != len(values):
            raise GmCellOpError(f"the case at vcm {key[0]:g} V, sign {key[1]} has scales {sorted(values)}, "
                                f"not the others' {first}")
    if first[0] > tail_range[0] + 1e-9 or first[-1] < tail_range[1] - 1e-9:
        raise GmCellOpError(f"the saturation points span tail scales {first[0]:g} to {first[-1]:g}, short of "
                            f"{tail_range[0]:g} to {tail_range[1]:g}")
    levels = sorted({key[0] for key in found})
    if abs(levels[len(levels) // 2] - vcm) > BENCH_TOLERANCE_V:
        raise GmCellOpError(f"the saturation points' middle vcm is {levels[len(levels) // 2]:g} V, not the sizing's "
                            f"{vcm:g} V")
    return {key: sorted(points, key=lambda item: item[0]) for key, points in found.items()}


# DEVICES
def active(devices):
    """The devices that carry current: a dummy has every terminal on one net."""
    return [device for device in devices if len({device.drain, device.gate, device.source, device.bulk}) > 1]


def voltage(point, net):
    net = TIED.get(net, net)
    if net not in point:
        raise GmCellOpError(f"the run gives no voltage of net {net}")
    return point[net]


def bias(device, point):
    """(vgs, vds, vsb) of a device, in magnitudes for a PMOS."""
    drain, gate, source, bulk = (voltage(point, net) for net in (device.drain, device.gate, device.source, device.bulk))
    sign = 1 if device.kind == "nmos" else -1
    return sign * (gate - source), sign * (drain - source), sign * (source - bulk)


def vdsat(table, device, point):
    """The table's Vdsat of a device at its terminal voltages.

    A device in deep triode has vds under the table's least, and its Vdsat is read at that least vds. A device
    up to WEAK_BELOW_V under the table's least vgs is in weak inversion, where Vdsat falls with vgs, and it takes
    the Vdsat of the least vgs, which leaves its margin short rather than long."""
    vgs, vds, vsb = bias(device, point)
    if vgs < gmid.VGS[0] - WEAK_BELOW_V:
        raise GmCellOpError(f"{device.name}: vgs {vgs:.4g} V is more than {WEAK_BELOW_V * 1000:g} mV under the "
                            f"table's least of {gmid.VGS[0]:g} V")
    try:
        return table.point(device.length_nm / 1000, max(vgs, gmid.VGS[0]), min(max(vds, gmid.VDS[0]), gmid.VDS[-1]),
                           vsb)["vdsat"]
    except gmid.TableError as error:
        raise GmCellOpError(f"{device.name}: {error}") from None


def margins(devices, tables, point):
    """{device: Vds minus Vdsat in mV} at one operating point."""
    return {device.name: 1000 * (bias(device, point)[1] - vdsat(tables[device.kind], device, point))
            for device in devices}


def least(found):
    """(mV, device, case) of the least margin in {case: {device: mV}}; the first device and case by name on a tie."""
    if not found or not all(found.values()):
        raise GmCellOpError("there is no margin to take the least of")
    return min((value, name, case) for case, values in found.items() for name, value in values.items())


def interpolated(points, scale):
    """{device: mV} at scale, linear between the two stepped scales about it; points is [(scale, {device: mV})]."""
    for (low, below), (high, above) in zip(points, points[1:]):
        if low - 1e-9 <= scale <= high + 1e-9:
            share = (scale - low) / (high - low)
            return {name: below[name] + share * (above[name] - below[name]) for name in below}
    raise GmCellOpError(f"the lock scale {scale:.4g} is outside the stepped scales {points[0][0]:g} to {points[-1][0]:g}")


def describe(case, scale=None):
    level, sign = case
    where = f"vcm {level:.3f} V, outp {'above' if sign > 0 else 'below'} vcm by the swing"
    return where if scale is None else f"tail scale {scale:g}, {where}"


# SIZING
def sizing(path=SIZES):
    try:
        table = tomllib.loads(Path(path).read_text())
        return {"master_tail_ua": float(table["currents"]["master_tail_ua"]),
                "cascode_share": float(table["currents"]["cascode_share"]),
                "tail_range": [float(value) for value in table["currents"]["tail_range"]],
                "vcm": float(table["bias"]["vcm_v"]), "swing": float(table["bias"]["swing_mv"]) / 1000}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GmCellOpError(f"the sizing file {path} can't be read: {error!r}") from None


def predicted(path, corner, figure, unit):
    return post.prediction(path, corner, figure, unit, GmCellOpError)


def cell_sizes(cell, cascode_share):
    """The cell's stack as puddle.sizing.stack.folded takes it: (width, length) of one side of each group."""
    def group(name, count):
        width, length = cell[name]["unit"]
        return width * count, length

    if cell["fold"]["unit"] != cell["cmfb_load"]["unit"]:
        raise GmCellOpError("the folding sources' CMFB part has another unit than their tracking part")
    if len(cell["pairs"]) != 1:
        raise GmCellOpError(f"the bench drives one pair, the cell has {len(cell['pairs'])}")
    width, length = cell["pair_unit"]
    return {"pair": (width * cell["pairs"][0], length), "tail": group("tail", cell["tails"][0]),
            "fold": group("fold", cell["fold"]["units"] + cell["cmfb_load"]["units"]),
            "pcascode": group("pcascode", cell["pcascode"]["units"]), "ncascode": group("ncascode", cell["ncascode"]["units"]),
            "sink": group("sink", cell["sink"]["units"]), "cascode_share": cascode_share}


# CURRENTS
def mirrored(table, length_um, reference, ratio, gate, drain):
    """Output current of an NMOS mirror whose diode reference carries reference at gate, its output at drain;
    the table gives the output's Vds term."""
    try:
        out = table.point(length_um, gate, drain, 0.0)["id_per_um"]
        diode = table.point(length_um, gate, gate, 0.0)["id_per_um"]
    except gmid.TableError as error:
        raise GmCellOpError(f"mirror of L {length_um:g} um: {error}") from None
    return reference * ratio * out / diode


def currents(cell, tables, found, point):
    """(tail current, one side's cascode current) of the held operating point, in A."""
    nmos = tables["nmos"]
    tail = mirrored(nmos, cell["tail"]["unit"][1], found["drive_itail_ua"] * 1e-6,
                    cell["tails"][0] / cell["tail"]["reference"], point["itail"], point["tail"])
    sink = mirrored(nmos, cell["sink"]["unit"][1], found["drive_isink_ua"] * 1e-6,
                    cell["sink"]["units"] / cell["sink"]["reference"], point["isink"], point["sink_p"])
    # The held output takes the difference of the side's PMOS and NMOS cascode currents
    return tail, sink + found["held_i_outp_na"] * 1e-9


def pair_point(cell, tables, side, point):
    width, length = cell["pair_unit"][0] * cell["pairs"][0], cell["pair_unit"][1]
    try:
        return tables["nmos"].at_density(length, side / width, point["fold_p"] - point["tail"], point["tail"])
    except gmid.TableError as error:
        raise GmCellOpError(f"input pair: {error}") from None


def fold_node(devices, tables, cascode_current, point, node="fold_p"):
    """(gm of the PMOS cascode, capacitance of the folding node) at the held operating point. The cascode carries
    its current at its own Vds and body bias; every device whose drain is on the node adds its Cdd at its node
    voltages, and the cascode adds its Cgg and, for its source junction, its Cdd."""
    cascodes = [device for device in devices if device.source == node and device.kind == "pmos"]
    drains = [device for device in devices if device.drain == node]
    if not cascodes or not drains:
        raise GmCellOpError(f"the cell has no cascode or no drain on {node}")
    shapes = {(device.kind, device.width_nm, device.length_nm, device.gate, device.drain) for device in cascodes}
    if len(shapes) != 1:
        raise GmCellOpError(f"the cascodes on {node} are not alike")
    width = sum(device.width_nm for device in cascodes) / 1000
    vgs, vds, vsb = bias(cascodes[0], point)
    try:
        cascode = tables["pmos"].at_density(cascodes[0].length_nm / 1000, cascode_current / width, vds, vsb)
        capacitance = (cascode["cgg_per_um"] + cascode["cdd_per_um"]) * width
        for device in drains:
            vgs, vds, vsb = bias(device, point)
            capacitance += tables[device.kind].point(device.length_nm / 1000, vgs, vds, vsb)["cdd_per_um"] * device.width_nm / 1000
    except gmid.TableError as error:
        raise GmCellOpError(f"folding node: {error}") from None
    return cascode["gm_id"] * cascode_current, capacitance


# REPORT
def report(text, saturation_text, corner, cell, tables, sized, lock_tail_ua):
    """(figures as (name, value) in order, notes as lines). A figure that can't be found raises GmCellOpError,
    except the sizing's gain at the run's current, whose failure is a note."""
    found = figures(text)
    lines, notes = [], []
    scale = found["tail_scale"]
    if abs(2 * found["drive_itail_ua"] / (scale * sized["master_tail_ua"]) - 1) > BENCH_TOLERANCE:
        raise GmCellOpError(f"the bench drives the tail reference with {found['drive_itail_ua']:g} uA at scale {scale:g}, "
                            f"not half the sizing's master tail of {sized['master_tail_ua']:g} uA")
    devices = active(gm_cell.netlist_devices(cell))
    targets = servo_targets()
    for which in ("free", "held"):
        check_servos(operating_point(found, which), which, targets)

    # SATURATION
    # A run at one tail scale steps no saturation points, and its log says so with a count of 0
    if found["saturation_points"] == 0:
        if saturation_text is not None:
            raise GmCellOpError("the log steps no saturation points, yet a saturation file is there")
        return lines + rest(found, cell, tables, sized, corner, devices, notes), notes
    if saturation_text is None:
        raise GmCellOpError(f"the log steps {found['saturation_points']:g} saturation points and the saturation file is missing")
    swept = saturation(saturation_text, found["saturation_points"])
    for row in swept:
        check_servos(row["point"], f"saturation point at tail scale {row['scale']:g}, vcm {row['vcm']:.3f} V", targets)
    rows = cases(swept, sized["tail_range"], sized["vcm"], sized["swing"])
    stepped = {key: [(step, margins(devices, tables, point)) for step, point in points] for key, points in rows.items()}
    lock = lock_tail_ua / sized["master_tail_ua"]
    value, name, case = least({key: interpolated(points, lock) for key, points in stepped.items()})
    lines += [("gm_cell_lock_scale", lock), ("gm_cell_margin_mv", value)]
    notes.append(f"gm_cell_margin_device: {name} at {describe(case, round(lock, 4))}, between the stepped scales")
    value, name, (case, step) = least({(key, step): values for key, points in stepped.items() for step, values in points})
    lines.append(("gm_cell_saturated_mv", value))
    notes.append(f"gm_cell_saturated_device: {name} at {describe(case, step)}")
    for step in sorted({step for points in stepped.values() for step, _ in points}):
        value, name, case = least({key: values for key, points in stepped.items() for at, values in points if at == step})
        label = f"{step:g}".replace(".", "p")
        lines.append((f"gm_cell_least_mv_at_{label}", value))
        notes.append(f"gm_cell_least_device_at_{label}: {name} at {describe(case)}")

    return lines + rest(found, cell, tables, sized, corner, devices, notes), notes


def rest(found, cell, tables, sized, corner, devices, notes):
    """The figures of the operating point and the AC runs, as (name, value) in order."""
    lines = []

    # TRANSCONDUCTANCE
    if abs(found["gm1_phase_deg"]) > GM_PHASE_MOST_DEG:
        raise GmCellOpError(f"gm1 has phase {found['gm1_phase_deg']:.1f} degrees at 1 kHz, so a rising inp does not "
                            f"raise the current out of outp")
    held = operating_point(found, "held")
    tail, cascode_current = currents(cell, tables, found, held)
    side = tail / 2
    pair = pair_point(cell, tables, side, held)
    gm_predicted = pair["gm_id"] * side
    gm1 = found["gm1_us"] * 1e-6
    lines += [("gm_cell_tail_ua", tail * 1e6), ("gm_cell_side_ua", side * 1e6),
              ("gm_cell_pair_gm_id", pair["gm_id"]), ("gm_cell_gm_predicted_us", gm_predicted * 1e6),
              ("gm_cell_gm_ratio", gm1 / gm_predicted),
              ("gm_cell_pair_vgs_error_mv", 1000 * (pair["vgs"] - (held["inn"] - held["tail"])))]

    # GAIN
    if abs(found["gain_phase_deg"]) > GAIN_PHASE_MOST_DEG:
        raise GmCellOpError(f"the gain has phase {found['gain_phase_deg']:.1f} degrees at 1 kHz, so it is not the DC gain")
    gain = found["gain_1khz"]
    lines += [("gm_cell_gain", gain), ("gm_cell_gout_ns", gm1 / gain * 1e9)]
    try:
        folded = stack.folded(tables["nmos"], tables["pmos"], cell_sizes(cell, sized["cascode_share"]), side,
                              sized["vcm"], sized["swing"], found["vdd"])
        hand = folded.device("pair").gm / folded.gout
        lines += [("gm_cell_gain_predicted", hand), ("gm_cell_gain_ratio", gain / hand)]
    except (gmid.TableError, stack.StackError) as error:
        notes.append(f"gm_cell_gain_ratio not found: the sizing's folded stack can't be placed at "
                     f"{side * 1e6:.3f} uA a side at {corner}: {error}")

    # FOLDING-NODE POLE
    gm_cascode, capacitance = fold_node(devices, tables, cascode_current, held)
    pole = gm_cascode / (2 * math.pi * capacitance)
    lines += [("gm_cell_fold_pole_mhz", found["fold_pole_hz"] / 1e6), ("gm_cell_pcascode_gm_us", gm_cascode * 1e6),
              ("gm_cell_fold_cap_ff", capacitance * 1e15), ("gm_cell_fold_pole_hand_mhz", pole / 1e6),
              ("gm_cell_fold_pole_ratio", found["fold_pole_hz"] / pole)]

    # COMMON MODE
    lines.append(("cmfb_offset_mv", found["cm_error_mv"]))
    return lines


def load_tables(corner, folder=None):
    try:
        return {kind: gmid.load(device, corner, folder) for kind, device in KINDS.items()}
    except gmid.TableError as error:
        raise GmCellOpError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.measure.gm_cell_op")
    parser.add_argument("log", type=Path, nargs="?")
    parser.add_argument("--saturation", type=Path)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--cell", type=Path, default=CELL)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--predictions", type=Path, default=PREDICTIONS)
    parser.add_argument("--tables", type=Path)
    arguments = parser.parse_args(argv)
    log = arguments.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    path = arguments.saturation or log.parent / SATURATION
    try:
        if not arguments.corner:
            raise GmCellOpError("no corner: SIGNOFF_CORNER is not set and --corner is not given")
        if not log.is_file():
            raise GmCellOpError(f"the run's log {log} is missing")
        sized = sizing(arguments.sizes)
        lock_tail_ua = predicted(arguments.predictions, arguments.corner, "master_tail", "uA")
        text = log.read_text()
        post.settled(text, GmCellOpError)
        lines, notes = report(text, path.read_text() if path.is_file() else None, arguments.corner, params.read(arguments.cell),
                              load_tables(arguments.corner, arguments.tables), sized, lock_tail_ua)
    except (ValueError, RuntimeError, UnicodeDecodeError) as error:
        print(f"gm_cell_op failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
