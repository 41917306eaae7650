import cmath
import hashlib
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import gmid
from .design import SIZES, design_from_sizes
from .specification import ROOT, SizingError

RUNS = ROOT / "build" / "sizing_checks"
NGSPICE = "ngspice"
NMOS, PMOS = gmid.DEVICES

# A hand value and its simulation agree within this ratio, which a factor of 2 leaves
BAND = (0.75, 1.33)

# AC RUN
START_HZ = 1e4
STOP_HZ = 1e10
PER_DECADE = 50
PROBE_HZ = 10e6
LAG_DEG = 45.0
# The folded stack inverts: a rising gate draws more of the folding node's current away from the cascode
SENSE_DEG = 180.0
SENSE_TOLERANCE_DEG = 5.0

# DC SWEEP
STEPS = 30

# SERVOS
FOLD_GAIN = 1e8
CASCODE_GAIN = 1e3
TAIL_GAIN = 1e7
# The servos drive their gates through 1 ohm into 1e6 F, so their loops close below a few hertz and the AC run
# sees those gates grounded
HOLD_F = 1e6
NODE_TOLERANCE_V = 0.005
CURRENT_TOLERANCE = 0.01

TIMEOUT_S = 120


class CheckError(RuntimeError):
    pass


def agrees(found, hand):
    """Whether a simulated figure lies within BAND of its hand value."""
    if not (math.isfinite(found) and math.isfinite(hand)) or hand <= 0 or found <= 0:
        raise CheckError(f"figures {found!r} and {hand!r} are not both positive numbers")
    return BAND[0] <= found / hand <= BAND[1]


# DECK PARTS
def fingers(name, drain, gate, source, bulk, device, width_um, length_um):
    """Equal instances no wider than the gm/Id tables' device. The kit's model leaves the tables on a single wide
    finger (a 76 um PMOS carries a tenth of the tables' current per um), so every device is split."""
    count = max(1, math.ceil(width_um / gmid.WIDTH_UM - 1e-9))
    return [f"X{name}{k} {drain} {gate} {source} {bulk} {device} w={width_um / count:.6g}u l={length_um:g}u ng=1"
            for k in range(count)]


def header(title, corner):
    return [f"{title}, {corner['name']}",
            f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".temp {corner['temp']}",
            ".option num_threads=1"]


def servo(name, gate, start, error, gain, vdd):
    """An ideal high-gain loop that holds gate at start plus gain times error, within the rails."""
    return [f"B{name} {gate}_drive 0 V = max(0, min({vdd:g}, {start:.6f} + {gain:g} * ({error})))",
            f"R{name} {gate}_drive {gate} 1",
            f"C{name} {gate} 0 {HOLD_F:g}"]


# LOGS
# Given a folder of logs, run reads each deck's outputs from the log named by the deck's digest there instead of
# running ngspice. With RECORD set to (folder, first line), run writes that log after each ngspice run.
RECORD = None
SECTION = "== "


def digest(deck):
    return hashlib.sha256(deck.encode()).hexdigest()[:20]


def write_log(folder, first_line, deck, texts):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [first_line, f"{SECTION}check.sp", deck.rstrip("\n")]
    for name, text in texts.items():
        lines += [f"{SECTION}{name}", text.rstrip("\n")]
    (folder / f"{digest(deck)}.txt").write_text("\n".join(lines) + "\n")


def read_log(folder, deck, outputs):
    """{name: text} of the named outputs from the committed log of deck, which must hold the deck itself."""
    path = Path(folder) / f"{digest(deck)}.txt"
    if not path.is_file():
        raise CheckError(f"no committed log {path} for the deck {deck.splitlines()[0]!r}; "
                         f"rerun the command its folder's logs name in their first line")
    sections, name = {}, None
    for line in path.read_text().splitlines()[1:]:
        if line.startswith(SECTION):
            name = line[len(SECTION):]
            if name in sections:
                raise CheckError(f"the log {path} holds {name} twice")
            sections[name] = []
        elif name is None:
            raise CheckError(f"the log {path} has a line before its first section: {line!r}")
        else:
            sections[name].append(line)
    texts = {name: "\n".join(lines) + "\n" for name, lines in sections.items()}
    if texts.get("check.sp") != deck:
        raise CheckError(f"the log {path} was written from another deck")
    missing = [name for name in outputs if name not in texts]
    if missing:
        raise CheckError(f"the log {path} holds no {', '.join(missing)}")
    return {name: texts[name] for name in outputs}


# RUNNER
def run(folder, deck, outputs, logs=None):
    """{name: text} of the named output files of one ngspice run of deck in folder, or of its log in logs."""
    if logs is not None:
        return read_log(logs, deck, outputs)
    folder = Path(folder)
    if shutil.which(NGSPICE) is None:
        raise CheckError(f"{NGSPICE} is not on the path")
    try:
        environment = gmid.prepare(folder)
    except (gmid.SweepError, kit.KitError) as error:
        raise CheckError(str(error)) from None
    (folder / "check.sp").write_text(deck)
    try:
        result = subprocess.run([NGSPICE, "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran past {TIMEOUT_S} s on {folder / 'check.sp'}") from None
    (folder / "check.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"ngspice failed on {folder / 'check.sp'} (exit {result.returncode}), see check.log")
    texts = {}
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise CheckError(f"ngspice wrote no {name} in {folder}, see check.log")
        texts[name] = path.read_text()
    if RECORD is not None:
        write_log(*RECORD, deck, texts)
    return texts


# PARSERS
def table(text, names, what):
    """Rows of finite numbers under a wrdata header that holds the names; each row as {name: value}."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CheckError(f"the {what} output is empty")
    found = lines[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"the {what} output's header {' '.join(found)} lacks {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"line {number} of the {what} output holds a non-number: {' '.join(words)}") from None
        if len(values) != len(found) or not all(map(math.isfinite, values)):
            raise CheckError(f"line {number} of the {what} output is not {len(found)} finite numbers")
        rows.append(dict(zip(found, values)))
    return rows


def parse_bias(text, names):
    rows = table(text, names, "operating point")
    if len(rows) != 1:
        raise CheckError(f"the operating point output holds {len(rows)} rows, not 1")
    return {name: rows[0][name] for name in names}


def ac_points():
    return round(PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1


def parse_ac(text):
    """[(frequency, complex response)] of the AC run, every point of the sweep in rising frequency."""
    rows = table(text, ("frequency", "re", "im"), "AC")
    if len(rows) != ac_points():
        raise CheckError(f"the AC output holds {len(rows)} points, not {ac_points()}")
    points = [(row["frequency"], complex(row["re"], row["im"])) for row in rows]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise CheckError("the AC output's frequencies do not rise")
    low, high = points[0][0], points[-1][0]
    if not (math.isclose(low, START_HZ, rel_tol=1e-6) and math.isclose(high, STOP_HZ, rel_tol=1e-6)):
        raise CheckError(f"the AC output spans {low:g} to {high:g} Hz, not {START_HZ:g} to {STOP_HZ:g}")
    return points


def parse_sweep(text):
    """[(input step, drain current difference, tail current)] of the DC sweep, every step from -STEPS to STEPS."""
    rows = table(text, ("v-sweep", "delta", "tail"), "DC sweep")
    steps = [row["v-sweep"] for row in rows]
    if len(rows) != 2 * STEPS + 1 or any(abs(step - k) > 1e-6 for step, k in zip(steps, range(-STEPS, STEPS + 1))):
        raise CheckError(f"the DC sweep holds {len(rows)} points, not the {2 * STEPS + 1} steps "
                         f"from {-STEPS} to {STEPS}")
    return [(round(row["v-sweep"]), row["delta"], row["tail"]) for row in rows]


# FOLDING NODE POLE
@dataclass(frozen=True)
class Pole:
    corner: str
    pole_hz: float
    hand_hz: float
    lag_deg: float
    fold_v: float
    output_a: float

    @property
    def hand_lag_deg(self):
        return math.degrees(math.atan(PROBE_HZ / self.hand_hz))


def pole_deck(corner, folded):
    """One side of the folded stack: the input device from the stack's tail node to the folding node, the folding
    source and the PMOS cascode, its drain held at vcm by the source whose current is the output. Servos set the
    folding source's gate to the cascode's current and the cascode's gate to the folding node's voltage."""
    if len(folded.folding) != 1:
        raise CheckError(f"the bench holds one pair on the folding node, the stack has {len(folded.folding)}")
    vdd = corner["vdd"]
    pair, fold, cascode = (folded.device(role) for role in ("pair", "fold", "pcascode"))
    fold_gate, cascode_gate = vdd - fold.vgs, folded.fold_node - cascode.vgs
    lines = header("Folding node pole of one side of the folded stack", corner)
    lines += [f"Vdd vdd 0 {vdd:g}",
              f"Vtail tail 0 {folded.tail_node:.6f}",
              f"Vin gate 0 dc {folded.vcm:.6f} ac 1",
              f"Vout out 0 {folded.vcm:.6f}"]
    lines += fingers("pair", "fold", "gate", "tail", "0", NMOS, pair.width_um, pair.length_um)
    lines += fingers("fold", "fold", "fgate", "vdd", "vdd", PMOS, fold.width_um, fold.length_um)
    lines += fingers("cascode", "out", "cgate", "fold", "vdd", PMOS, cascode.width_um, cascode.length_um)

    # SERVOS
    lines += servo("fold", "fgate", fold_gate, f"i(Vout) - {cascode.current:.6e}", FOLD_GAIN, vdd)
    lines += servo("cascode", "cgate", cascode_gate, f"{folded.fold_node:.6f} - v(fold)", CASCODE_GAIN, vdd)
    lines.append(f".nodeset v(fgate)={fold_gate:.6f} v(fgate_drive)={fold_gate:.6f} v(cgate)={cascode_gate:.6f} "
                 f"v(cgate_drive)={cascode_gate:.6f} v(fold)={folded.fold_node:.6f}")

    # CONTROL
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              "let fold = v(fold)",
              "let output = i(Vout)",
              "wrdata bias.txt fold output",
              f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
              "let re = real(i(Vout))",
              "let im = imag(i(Vout))",
              "wrdata pole.txt re im",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def lag_points(points):
    """[(frequency, lag in degrees behind the lowest frequency's phase)], after checking the sense."""
    phase = math.degrees(cmath.phase(points[0][1])) % 360
    if abs(phase - SENSE_DEG) > SENSE_TOLERANCE_DEG:
        raise CheckError(f"the response starts at {phase:.1f} degrees, not {SENSE_DEG:g}, so a sense is swapped")
    lags, previous = [], 0.0
    for frequency, value in points:
        step = (math.degrees(cmath.phase(points[0][1]) - cmath.phase(value)) - previous + 180) % 360 - 180
        previous += step
        lags.append((frequency, previous))
    return lags


def at_lag(lags, target):
    """The lowest frequency at which the lag reaches target, by interpolation on a log frequency scale."""
    for (f_low, lag_low), (f_high, lag_high) in zip(lags, lags[1:]):
        if lag_low < target <= lag_high:
            fraction = (target - lag_low) / (lag_high - lag_low)
            return math.exp(math.log(f_low) + fraction * math.log(f_high / f_low))
    raise CheckError(f"the response does not lag {target:g} degrees between {lags[0][0]:g} and {lags[-1][0]:g} Hz")


def lag_at(lags, frequency):
    for (f_low, lag_low), (f_high, lag_high) in zip(lags, lags[1:]):
        if f_low <= frequency <= f_high:
            fraction = math.log(frequency / f_low) / math.log(f_high / f_low)
            return lag_low + fraction * (lag_high - lag_low)
    raise CheckError(f"{frequency:g} Hz is outside the AC run")


def held(fold_v, fold_target, output_a, output_target):
    """Refuse a bench whose servos left the folding node or the output current off their targets."""
    if abs(fold_v - fold_target) > NODE_TOLERANCE_V or abs(output_a / output_target - 1) > CURRENT_TOLERANCE:
        raise CheckError(f"the servos left the folding node at {fold_v:.4f} V and the output at "
                         f"{output_a * 1e6:.3f} uA, not {fold_target:.4f} V and {output_target * 1e6:.3f} uA")


def fold_pole(corner, folded, folder=None):
    """The folding node's pole from an AC run of one side of the stack, with the stack's hand value."""
    folder = Path(folder) if folder is not None else RUNS / f"pole_{corner['name']}"
    texts = run(folder, pole_deck(corner, folded), ("bias.txt", "pole.txt"))
    bias = parse_bias(texts["bias.txt"], ("fold", "output"))
    held(bias["fold"], folded.fold_node, bias["output"], folded.device("pcascode").current)
    lags = lag_points(parse_ac(texts["pole.txt"]))
    return Pole(corner["name"], at_lag(lags, LAG_DEG), folded.fold_pole_hz, lag_at(lags, PROBE_HZ), bias["fold"],
                bias["output"])


# PAIR COMPRESSION
@dataclass(frozen=True)
class MasterPair:
    units: int
    unit_width_um: float
    length_um: float
    tail_width_um: float
    tail_length_um: float


def master_pair(path=SIZES):
    """The master pair and its tail as a sizes file records them."""
    design = design_from_sizes(path)
    width, length = design.sizes["pair"]
    tail_width, tail_length = design.sizes["tail"]
    units = round(width / design.unit_width_um)
    found = MasterPair(units, design.unit_width_um, length, tail_width, tail_length)
    if units < 1 or min(found.unit_width_um, length, tail_width, tail_length) <= 0:
        raise SizingError(f"the sizes file {path} gives a master pair of no size: {found}")
    return found


def compression_deck(corner, pair, current, vcm, vref, vdrain):
    """A DC sweep of the master pair on a kit tail, the input at vcm plus and minus half of vid and the drains held.
    A replica of pair and tail at zero input sets the tail's gate to carry twice current, so the gate stays put
    through the sweep as a bias would hold it."""
    vdd = corner["vdd"]
    step = vref / STEPS
    lines = header("Master pair DC sweep with a kit tail", corner)
    lines += [f"Vcm cm 0 {vcm:.6f}",
              f"Vdrain dr 0 {vdrain:.6f}",
              "Vid id 0 0",
              f"Ea ga cm id 0 {step / 2:.9g}",
              f"Eb gb cm id 0 {-step / 2:.9g}",
              "Vda dr da 0",
              "Vdb dr db 0",
              "Vtail s t 0"]
    for k in range(pair.units):
        lines += fingers(f"a{k}_", "da", "ga", "s", "0", NMOS, pair.unit_width_um, pair.length_um)
        lines += fingers(f"b{k}_", "db", "gb", "s", "0", NMOS, pair.unit_width_um, pair.length_um)
    lines += fingers("tail", "t", "tg", "0", "0", NMOS, pair.tail_width_um, pair.tail_length_um)

    # REPLICA AT ZERO INPUT
    lines.append("Vreplica rs rt 0")
    for k in range(pair.units):
        lines += fingers(f"ra{k}_", "dr", "cm", "rs", "0", NMOS, pair.unit_width_um, pair.length_um)
        lines += fingers(f"rb{k}_", "dr", "cm", "rs", "0", NMOS, pair.unit_width_um, pair.length_um)
    lines += fingers("rtail", "rt", "tg", "0", "0", NMOS, pair.tail_width_um, pair.tail_length_um)
    lines += servo("tail", "tg", 0.3, f"{2 * current:.6e} - i(Vreplica)", TAIL_GAIN, vdd)

    # CONTROL
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc Vid {-STEPS} {STEPS} 1",
              "let delta = i(Vda) - i(Vdb)",
              "let tail = i(Vtail)",
              "wrdata sweep.txt delta tail",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def compression_of(points, vref):
    """1 minus the current difference at vid = vref over gm times vref, from the odd part of the sweep, gm from
    the slope across zero."""
    by_step = {k: delta for k, delta, _ in points}
    if set(by_step) != set(range(-STEPS, STEPS + 1)):
        raise CheckError(f"the sweep does not hold every step from {-STEPS} to {STEPS}")
    step = vref / STEPS
    slope = (by_step[1] - by_step[-1]) / (2 * step)
    if slope <= 0:
        raise CheckError("the pair's current difference does not rise with the input, so a sense is swapped")
    return 1 - (by_step[STEPS] - by_step[-STEPS]) / 2 / (slope * vref)


def tail_held(tail_a, target_a):
    if abs(tail_a / target_a - 1) > CURRENT_TOLERANCE:
        raise CheckError(f"the tail carries {tail_a * 1e6:.3f} uA at zero input, not {target_a * 1e6:.3f} uA")


def compression(corner, pair, current, vcm, vref, vdrain, folder=None):
    """Compression of the master pair at vref on a kit tail carrying twice current at zero input."""
    if not (vref > 0 and current > 0):
        raise CheckError(f"vref {vref!r} V and current {current!r} A must be positive")
    folder = Path(folder) if folder is not None else RUNS / f"compression_{corner['name']}"
    texts = run(folder, compression_deck(corner, pair, current, vcm, vref, vdrain), ("sweep.txt",))
    points = parse_sweep(texts["sweep.txt"])
    tail_held(next(tail for k, _, tail in points if k == 0), 2 * current)
    return compression_of(points, vref)
