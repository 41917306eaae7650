import math
from dataclasses import dataclass


# Cascode sources stay within the gm/Id tables' body bias; any room beyond goes to the cascode
BODY_MOST = 0.6
# The search builds the same stacks many times over, so this many built stacks are kept
BUILT_MOST = 50_000
BUILT = {}


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One device of a stack at one operating point; lengths in um, currents in A, voltages in V."""
    role: str
    kind: str
    width_um: float
    length_um: float
    current: float
    vgs: float
    vds: float
    vdsat: float
    gm: float
    gds: float
    cgg: float
    cdd: float

    @property
    def margin(self):
        return self.vds - self.vdsat


def operate(table, role, width_um, length_um, current, vds, vsb=0.0):
    """The device of the given width that carries current at vds, from the kit's gm/Id table."""
    if width_um <= 0 or current <= 0:
        raise StackError(f"{role}: width {width_um} um and current {current} A must be positive")
    point = table.at_density(length_um, current / width_um, max(vds, 0.05), vsb)
    gm = point["gm_id"] * current
    return Device(role, table.device, width_um, length_um, current, point["vgs"], vds, point["vdsat"], gm,
                  gm / point["gm_gds"], point["cgg_per_um"] * width_um, point["cdd_per_um"] * width_um)


@dataclass(frozen=True)
class Folded:
    """Half of the folded cascode at one corner: every device, the node voltages and the output conductance.
    folding holds every pair device whose drain meets the folding node, the main pair first."""
    devices: tuple
    vcm: float
    swing: float
    tail_node: float
    fold_node: float
    sink_node: float
    gout: float
    folding: tuple = ()

    @property
    def least(self):
        return min(self.devices, key=lambda device: (device.margin, device.role))

    def device(self, role):
        for device in self.devices:
            if device.role == role:
                return device
        raise StackError(f"the stack has no {role}")

    @property
    def fold_capacitance(self):
        """The folding node's capacitance: the PMOS cascode's gate and source, the folding source's drain and
        every pair's drain. The cascode's source junction is taken as large as its drain's."""
        cascode = self.device("pcascode")
        return cascode.cgg + cascode.cdd + self.device("fold").cdd + sum(pair.cdd for pair in self.folding)

    @property
    def fold_pole_hz(self):
        """The folding node's pole from the cascode's gm alone; its body effect would raise it."""
        return self.device("pcascode").gm / (2 * math.pi * self.fold_capacitance)


def folded(nmos, pmos, sizes, input_current, vcm, swing, vdd, aux=False, others=(), cascode_current=None):
    """The folded cascode with its input pair at vcm and its outputs at vcm plus and minus swing.

    sizes holds the widths and lengths of pair, tail, fold, pcascode, ncascode and sink for one pair carrying
    input_current a side, and the cascode branch's current over the input device's. The cascode gates are placed so
    that the free room of each stack is shared equally between its two devices, which is where a bias block would
    put them. With aux, an equal auxiliary pair folds into the same nodes. others lists (width_um, current) of
    further pairs folding into the same node, as in a shared stack, and cascode_current sets the branch's current
    where it is not the share of the input device's. The folding sources, cascodes and sinks grow in width with
    their currents, so they keep the density of sizes."""
    key = (nmos, pmos, tuple(sizes.items()), input_current, vcm, swing, vdd, aux, tuple(others), cascode_current)
    if key not in BUILT:
        if len(BUILT) >= BUILT_MOST:
            BUILT.clear()
        BUILT[key] = _folded(nmos, pmos, sizes, input_current, vcm, swing, vdd, aux, others, cascode_current)
    return BUILT[key]


def _folded(nmos, pmos, sizes, input_current, vcm, swing, vdd, aux, others, cascode_current):
    share = sizes["cascode_share"]
    if cascode_current is None:
        cascode_current = share * input_current
    folding = [(sizes["pair"][0], input_current)] + list(others) + ([(sizes["pair"][0], input_current)] if aux else [])
    fold_current = cascode_current + sum(current for _, current in folding)
    fold_scale = fold_current / ((1 + share) * input_current)
    cascode_scale = cascode_current / (share * input_current)

    def width(role):
        scale = fold_scale if role == "fold" else cascode_scale
        return sizes[role][0] * scale, sizes[role][1]

    # INPUT PAIR AND TAIL
    tail_node = 0.0
    for _ in range(40):
        pair = operate(nmos, "pair", sizes["pair"][0], sizes["pair"][1], input_current, vdd / 2, tail_node)
        moved = vcm - pair.vgs
        if abs(moved - tail_node) < 1e-7:
            tail_node = moved
            break
        tail_node = moved
    if tail_node <= 0:
        raise StackError(f"the pair needs vgs {pair.vgs:.3f} V, more than vcm {vcm:.3f} V")
    tail = operate(nmos, "tail", sizes["tail"][0], sizes["tail"][1], 2 * input_current, tail_node)

    # UPPER STACK AT THE HIGHEST OUTPUT
    high = vcm + swing
    fold_guess = operate(pmos, "fold", *width("fold"), fold_current, 0.2)
    cascode_guess = operate(pmos, "pcascode", *width("pcascode"), cascode_current, 0.2, 0.2)
    room = vdd - high - fold_guess.vdsat - cascode_guess.vdsat
    fold_node = max(vdd - fold_guess.vdsat - room / 2, vdd - BODY_MOST)
    fold = operate(pmos, "fold", *width("fold"), fold_current, vdd - fold_node)
    pcascode = operate(pmos, "pcascode", *width("pcascode"), cascode_current, fold_node - high, vdd - fold_node)
    pairs = tuple(operate(nmos, "pair", pair_width, sizes["pair"][1], current, fold_node - tail_node, tail_node)
                  for pair_width, current in folding)
    pair = pairs[0]

    # LOWER STACK AT THE LOWEST OUTPUT
    low = vcm - swing
    sink_guess = operate(nmos, "sink", *width("sink"), cascode_current, 0.2)
    ncascode_guess = operate(nmos, "ncascode", *width("ncascode"), cascode_current, 0.2, 0.2)
    room = low - sink_guess.vdsat - ncascode_guess.vdsat
    sink_node = min(sink_guess.vdsat + room / 2, BODY_MOST)
    sink = operate(nmos, "sink", *width("sink"), cascode_current, sink_node)
    ncascode = operate(nmos, "ncascode", *width("ncascode"), cascode_current, low - sink_node, sink_node)

    # OUTPUT CONDUCTANCE AT VCM
    up_fold = 1 / (fold.gds + sum(device.gds for device in pairs))
    up = 1 / pcascode.gds + up_fold + pcascode.gm * up_fold / pcascode.gds
    down = 1 / ncascode.gds + 1 / sink.gds + ncascode.gm / (ncascode.gds * sink.gds)
    return Folded((tail, pair, fold, pcascode, ncascode, sink), vcm, swing, tail_node, fold_node, sink_node,
                  1 / up + 1 / down, pairs)


def vcm_window(nmos, pmos, sizes, input_current, swing, vdd, margin):
    """The least and greatest vcm at which every device of the folded stack keeps margin at this corner, found
    by bisection on the stack itself: the tail and the lower stack gain room as vcm rises, the upper stack loses it.
    The least is above the greatest where no vcm fits."""

    def room(vcm, roles):
        try:
            stack = folded(nmos, pmos, sizes, input_current, vcm, swing, vdd)
        except (StackError, ValueError):
            return -1.0
        return min(stack.device(role).margin for role in roles) - margin

    def edge(roles, rising):
        # 20 halvings leave the edge within 1 uV
        low, high = 0.2, vdd - 0.05
        for _ in range(20):
            middle = (low + high) / 2
            if (room(middle, roles) >= 0) == rising:
                high = middle
            else:
                low = middle
        return high if rising else low

    return edge(("tail", "ncascode", "sink"), True), edge(("fold", "pcascode"), False)


@dataclass(frozen=True)
class Telescopic:
    """The room left to each group of the telescopic cascode at one corner; negative is short."""
    pair_and_cascode: float
    tail: float
    loads: float
    vcm: float


def telescopic(nmos, pmos, sizes, input_current, vcm, swing, vdd, margin):
    """Saturation room of the telescopic cascode with the same devices and current: the input device and its
    NMOS cascode share vgs1 minus the swing whatever vcm is, the tail has vcm minus vgs1, the loads the rest."""
    tail_node = 0.0
    for _ in range(40):
        pair = operate(nmos, "pair", sizes["pair"][0], sizes["pair"][1], input_current, 0.3, tail_node)
        tail_node = vcm - pair.vgs
    cascode = operate(nmos, "ncascode", sizes["ncascode"][0], sizes["ncascode"][1], input_current, 0.2, tail_node + 0.2)
    tail = operate(nmos, "tail", sizes["tail"][0], sizes["tail"][1], 2 * input_current, max(tail_node, 0.05))
    load = operate(pmos, "fold", sizes["fold"][0], sizes["fold"][1], input_current, 0.2)
    load_cascode = operate(pmos, "pcascode", sizes["pcascode"][0], sizes["pcascode"][1], input_current, 0.2, 0.2)
    return Telescopic(pair.vgs - swing - pair.vdsat - cascode.vdsat - 2 * margin,
                      tail_node - tail.vdsat - margin,
                      vdd - vcm - swing - load.vdsat - load_cascode.vdsat - 2 * margin, vcm)
