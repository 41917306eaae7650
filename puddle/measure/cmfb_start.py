import sys

from . import post

STARTS = ("low", "high")
SIDES = ("p", "n")
SETTLING = [f"cmfb_start_ns_{start}_{side}" for start in STARTS for side in SIDES]
LEVELS = ["cmfb_start_stop_ns", "cmfb_start_vdd_v", "cmfb_start_vcm_v", "cmfb_start_band_mv"] + [
    f"cmfb_start_{point}_{start}_v" for point in ("begin", "final") for start in STARTS]

# The outputs' start is held by .ic, which ngspice meets to well within this
START_TOLERANCE_V = 0.001


class StartError(ValueError):
    pass


def figures(text):
    """{name: value} of every figure the bench prints; the last value counts."""
    found = post.named(text, SETTLING + LEVELS, StartError)
    for name in ("cmfb_start_stop_ns", "cmfb_start_vdd_v", "cmfb_start_vcm_v", "cmfb_start_band_mv"):
        if found[name] <= 0:
            raise StartError(f"{name} = {found[name]:g} is not positive")
    for name in SETTLING:
        if not 0 < found[name] <= found["cmfb_start_stop_ns"]:
            raise StartError(f"{name} = {found[name]:g} lies outside the run of {found['cmfb_start_stop_ns']:g} ns")
    targets = {"low": 0.0, "high": found["cmfb_start_vdd_v"]}
    for start, target in targets.items():
        begin = found[f"cmfb_start_begin_{start}_v"]
        if abs(begin - target) > START_TOLERANCE_V:
            raise StartError(f"the outputs of the {start} start begin at {begin:g} V, not {target:g} V")
    return found


def latest(times):
    """(name, time) of the latest settling; the first on a tie."""
    if not times:
        raise StartError("there is no settling time to pick the latest of")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def farthest(offsets):
    """(name, offset) of the offset largest by size; the first on a tie."""
    if not offsets:
        raise StartError("there is no offset to pick the largest of")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, offsets[name]


def report(text, cells_folder=None):
    """Printed figures, as (name, value) in order."""
    found = figures(text)
    starts = {start: latest({side: found[f"cmfb_start_ns_{start}_{side}"] for side in SIDES})[1] for start in STARTS}
    offsets = {start: 1e3 * (found[f"cmfb_start_final_{start}_v"] - found["cmfb_start_vcm_v"]) for start in STARTS}
    return [
        ("cmfb_start_ns", latest(starts)[1]),
        *((f"cmfb_start_ns_{start}", starts[start]) for start in STARTS),
        ("cmfb_start_cm_mv", farthest(offsets)[1]),
        *((f"cmfb_start_cm_mv_{start}", offsets[start]) for start in STARTS),
    ]


def main(argv=None):
    return post.run("cmfb_start", report, argv)


if __name__ == "__main__":
    sys.exit(main())
