import sys

from . import post
from .gm_phase import lag_deg

FIGURES = ["gm_cell_x3_gain", "gm_cell_x3_terminated_gain", "gm_cell_x3_terminated_phase_deg", "gm_cell_x3_f0_hz",
           "gm_cell_x3_phase_bare_deg", "gm_cell_x3_phase_lead_deg", "gm_cell_x3_gm1_us", "gm_cell_x3_gm3_us",
           "gm_cell_x3_out_cm_mv", "gm_cell_x3_terminated_out_cm_mv"]
POSITIVE = ["gm_cell_x3_gain", "gm_cell_x3_terminated_gain", "gm_cell_x3_f0_hz", "gm_cell_x3_gm1_us",
            "gm_cell_x3_gm3_us"]

# The terminated gain stays within this of gm1/gm3; the node's own output conductance takes about 1 %
TERMINATION_AGREEMENT = 0.1


class StackError(ValueError):
    pass


def figures(text):
    """{name: value} of every figure the bench prints; the last value counts."""
    found = post.named(text, FIGURES, StackError)
    return post.positive(found, POSITIVE, StackError)


def farthest(errors):
    """(name, error) of the largest error by size; the first on a tie."""
    if not errors:
        raise StackError("there is no output common mode to pick the farthest of")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def termination(found):
    """gm1/gm3 and the terminated gain over it, or StackError where pair 3 does not load the node."""
    hand = found["gm_cell_x3_gm1_us"] / found["gm_cell_x3_gm3_us"]
    gain = found["gm_cell_x3_terminated_gain"]
    phase = found["gm_cell_x3_terminated_phase_deg"]
    if abs(phase) >= 90 or gain >= found["gm_cell_x3_gain"]:
        raise StackError(f"the terminated gain of {gain:.4g} at {phase:.1f} degrees is not below the free node's "
                         f"{found['gm_cell_x3_gain']:.4g} in phase, so pair 3 does not load the node")
    ratio = gain / hand
    if abs(ratio - 1) > TERMINATION_AGREEMENT:
        raise StackError(f"the terminated gain of {gain:.4g} is {ratio:.3f} times gm1/gm3 = {hand:.4g}, outside "
                         f"{TERMINATION_AGREEMENT:.0%}")
    return hand, ratio


def report(text, cells_folder=None):
    """Printed figures, as (name, value) in order."""
    found = figures(text)
    hand, ratio = termination(found)
    _, offset = farthest({"free": found["gm_cell_x3_out_cm_mv"],
                          "terminated": found["gm_cell_x3_terminated_out_cm_mv"]})
    return [
        ("gm_cell_x3_lag_deg", lag_deg(found["gm_cell_x3_phase_lead_deg"])),
        ("gm_cell_x3_lag_bare_deg", lag_deg(found["gm_cell_x3_phase_bare_deg"])),
        ("gm_cell_x3_terminated_hand_gain", hand),
        ("gm_cell_x3_terminated_ratio", ratio),
        ("cmfb_x3_offset_mv", offset),
    ]


def main(argv=None):
    return post.run("gm_x3", report, argv)


if __name__ == "__main__":
    sys.exit(main())
