from . import checks

STEP_MV = 1.0
LIMIT_MV = 60.0


class SweepError(RuntimeError):
    pass


def deck(corner, width_um, length_um, units, current, vcm, vdrain):
    """A DC sweep of one side-by-side NMOS pair with an ideal tail, every unit its own instance."""
    lines = [
        f"Pair DC sweep for compression, {corner['name']}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        ".option num_threads=1",
        f"Vcm cm 0 {vcm}",
        f"Vdrain dr 0 {vdrain}",
        "Vid id 0 0",
        "Ea ga cm id 0 0.5",
        "Eb gb cm id 0 -0.5",
        "Vda dr da 0",
        "Vdb dr db 0",
        f"Itail s 0 {current:.6e}",
    ]
    for k in range(units):
        lines.append(f"Xa{k} da ga s 0 sg13_lv_nmos w={width_um}u l={length_um}u ng=1")
        lines.append(f"Xb{k} db gb s 0 sg13_lv_nmos w={width_um}u l={length_um}u ng=1")
    lines += [
        ".control",
        f"dc Vid {-LIMIT_MV / 1000} {LIMIT_MV / 1000} {STEP_MV / 1000}",
        "let delta = i(Vda) - i(Vdb)",
        "wrdata sweep.txt delta",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, corner, width_um, length_um, units, current, vcm, vdrain, logs=None):
    """[(vid, drain current difference)] of the pair, from ngspice in folder or from its log in logs."""
    try:
        texts = checks.run(folder, deck(corner, width_um, length_um, units, current, vcm, vdrain), ("sweep.txt",),
                           logs)
    except checks.CheckError as error:
        raise SweepError(str(error)) from None
    return parse(texts["sweep.txt"])


def parse(text):
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            vid, delta = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SweepError(f"sweep line {line!r} is not two numbers") from None
        points.append((vid, delta))
    expected = round(2 * LIMIT_MV / STEP_MV) + 1
    if len(points) != expected:
        raise SweepError(f"the sweep holds {len(points)} points, not {expected}")
    return points


def compression(points, vref):
    """1 minus the large-signal Gm at vref over the small-signal gm at zero, from the odd part of the sweep."""
    by_vid = {round(vid * 1e6): delta for vid, delta in points}
    step = round(STEP_MV * 1000)
    target = round(vref * 1e6)
    if target % step or target not in by_vid or -target not in by_vid or target <= 0:
        raise SweepError(f"vref {vref * 1000:g} mV is not a swept point above zero")
    slope = (by_vid[step] - by_vid[-step]) / (2 * step * 1e-6)
    large = (by_vid[target] - by_vid[-target]) / (2 * vref)
    if slope <= 0:
        raise SweepError("the pair's current difference does not rise with the input, so a sense is swapped")
    return 1 - large / slope
