from dataclasses import dataclass


# Cascode sources stay within the gm/Id tables' body bias; any room beyond goes to the cascode
BODY_MOST = 0.6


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
    """Half of the folded cascode at one corner: every device, the node voltages and the output conductance."""
    devices: tuple
    vcm: float
    swing: float
    tail_node: float
    fold_node: float
    sink_node: float
    gout: float

    @property
    def least(self):
        return min(self.devices, key=lambda device: (device.margin, device.role))

    def device(self, role):
        for device in self.devices:
            if device.role == role:
                return device
        raise StackError(f"the stack has no {role}")


def folded(nmos, pmos, sizes, input_current, vcm, swing, vdd, aux=False):
    """The folded cascode with its input pair at vcm and its outputs at vcm plus and minus swing.

    sizes holds the widths and lengths of pair, tail, fold, pcascode, ncascode and sink, and the cascode
    branch's current over the input device's. The cascode gates are placed so that the free room of each
    stack is shared equally between its two devices, which is where a bias block would put them. With aux,
    an equal auxiliary pair folds into the same nodes and the fold sources grow with its current."""
    cascode_current = sizes["cascode_share"] * input_current
    fold_current = input_current + cascode_current
    if aux:
        grown = (fold_current + input_current) / fold_current
        sizes = {**sizes, "fold": (sizes["fold"][0] * grown, sizes["fold"][1])}
        fold_current += input_current

    # INPUT PAIR AND TAIL
    tail_node = 0.0
    for _ in range(40):
        pair = operate(nmos, "pair", sizes["pair"][0], sizes["pair"][1], input_current, vdd / 2, tail_node)
        tail_node = vcm - pair.vgs
    if tail_node <= 0:
        raise StackError(f"the pair needs vgs {pair.vgs:.3f} V, more than vcm {vcm:.3f} V")
    tail = operate(nmos, "tail", sizes["tail"][0], sizes["tail"][1], 2 * input_current, tail_node)

    # UPPER STACK AT THE HIGHEST OUTPUT
    high = vcm + swing
    fold_guess = operate(pmos, "fold", sizes["fold"][0], sizes["fold"][1], fold_current, 0.2)
    cascode_guess = operate(pmos, "pcascode", sizes["pcascode"][0], sizes["pcascode"][1], cascode_current, 0.2, 0.2)
    room = vdd - high - fold_guess.vdsat - cascode_guess.vdsat
    fold_node = max(vdd - fold_guess.vdsat - room / 2, vdd - BODY_MOST)
    fold = operate(pmos, "fold", sizes["fold"][0], sizes["fold"][1], fold_current, vdd - fold_node)
    pcascode = operate(pmos, "pcascode", sizes["pcascode"][0], sizes["pcascode"][1], cascode_current,
                       fold_node - high, vdd - fold_node)
    pair = operate(nmos, "pair", sizes["pair"][0], sizes["pair"][1], input_current, fold_node - tail_node, tail_node)

    # LOWER STACK AT THE LOWEST OUTPUT
    low = vcm - swing
    sink_guess = operate(nmos, "sink", sizes["sink"][0], sizes["sink"][1], cascode_current, 0.2)
    ncascode_guess = operate(nmos, "ncascode", sizes["ncascode"][0], sizes["ncascode"][1], cascode_current, 0.2, 0.2)
    room = low - sink_guess.vdsat - ncascode_guess.vdsat
    sink_node = min(sink_guess.vdsat + room / 2, BODY_MOST)
    sink = operate(nmos, "sink", sizes["sink"][0], sizes["sink"][1], cascode_current, sink_node)
    ncascode = operate(nmos, "ncascode", sizes["ncascode"][0], sizes["ncascode"][1], cascode_current,
                       low - sink_node, sink_node)

    # OUTPUT CONDUCTANCE AT VCM
    up_fold = 1 / (fold.gds + (2 if aux else 1) * pair.gds)
    up = 1 / pcascode.gds + up_fold + pcascode.gm * up_fold / pcascode.gds
    down = 1 / ncascode.gds + 1 / sink.gds + ncascode.gm / (ncascode.gds * sink.gds)
    return Folded((tail, pair, fold, pcascode, ncascode, sink), vcm, swing, tail_node, fold_node, sink_node,
                  1 / up + 1 / down)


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
        low, high = 0.2, vdd - 0.05
        for _ in range(40):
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
