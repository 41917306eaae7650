import sys

from . import post

PROBE = ["cmfb_gain_db", "cmfb_low_phase_deg", "cmfb_ugf_hz", "cmfb_ugf_phase_deg", "cmfb_decade_gain_db"]
BREAK = ["cmfb_break_gain_db", "cmfb_break_low_phase_deg", "cmfb_break_ugf_hz", "cmfb_break_ugf_phase_deg",
         "cmfb_break_decade_gain_db", "cmfb_break_at_ugf_gain_db"]
FREQUENCIES = ["cmfb_ugf_hz", "cmfb_break_ugf_hz", "cmfb_decade_hz"]

# The probe and the broken lines agree within these near the unity-gain frequency
GAIN_AGREEMENT_DB = 1.0
MARGIN_AGREEMENT_DEG = 5.0


class LoopError(ValueError):
    pass


def figures(text):
    """{name: value} of every figure the bench prints; the last value counts."""
    found = post.named(text, PROBE + BREAK + ["cmfb_decade_hz"], LoopError)
    for name in FREQUENCIES:
        if found[name] <= 0:
            raise LoopError(f"{name} = {found[name]:g} is not positive")
    return found


def wrapped(phase_deg):
    """The phase moved by whole turns into -180 to 180 degrees."""
    return phase_deg - 360 * round(phase_deg / 360)


def margin_deg(low_deg, unity_deg):
    """Phase margin from the loop's continuous phase at unity gain, counted from the turn its low-frequency phase
    lies in."""
    return 180 + unity_deg - (low_deg - wrapped(low_deg))


def worst(errors):
    """(name, error) of the largest error by size; the first on a tie."""
    if not errors:
        raise LoopError("there is no error to pick the worst of")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def report(text, cells_folder=None):
    """Printed figures, as (name, value) in order, or LoopError where the probe and the broken lines disagree."""
    found = figures(text)
    low = wrapped(found["cmfb_low_phase_deg"])
    if abs(low) >= 90:
        raise LoopError(f"the probe's loop gain at 1 kHz has a phase of {low:.1f} degrees, so the common-mode "
                        f"feedback is positive")
    margin = margin_deg(found["cmfb_low_phase_deg"], found["cmfb_ugf_phase_deg"])
    break_margin = margin_deg(found["cmfb_break_low_phase_deg"], found["cmfb_break_ugf_phase_deg"])

    # PROBE AGAINST THE BROKEN LINES
    # The probe's loop gain is 0 dB at its own unity-gain frequency by definition
    gain_errors = {"decade": found["cmfb_break_decade_gain_db"] - found["cmfb_decade_gain_db"],
                   "unity": found["cmfb_break_at_ugf_gain_db"]}
    where, gain_error = worst(gain_errors)
    margin_error = break_margin - margin
    if abs(gain_error) > GAIN_AGREEMENT_DB:
        place = f"{found['cmfb_decade_hz'] / 1e6:.4g} MHz" if where == "decade" else "the unity-gain frequency"
        raise LoopError(f"the broken lines' loop gain differs from the probe's by {gain_error:+.2f} dB at {place}, "
                        f"more than {GAIN_AGREEMENT_DB:g} dB")
    if abs(margin_error) > MARGIN_AGREEMENT_DEG:
        raise LoopError(f"the broken lines' phase margin of {break_margin:.1f} degrees differs from the probe's "
                        f"{margin:.1f} by more than {MARGIN_AGREEMENT_DEG:g} degrees")
    return [
        ("cmfb_gain_db", found["cmfb_gain_db"]),
        ("cmfb_ugf_mhz", found["cmfb_ugf_hz"] / 1e6),
        ("cmfb_pm_deg", margin),
        ("cmfb_break_gain_db", found["cmfb_break_gain_db"]),
        ("cmfb_break_ugf_mhz", found["cmfb_break_ugf_hz"] / 1e6),
        ("cmfb_break_pm_deg", break_margin),
        ("cmfb_probe_gain_error_db", gain_error),
        ("cmfb_probe_pm_error_deg", margin_error),
    ]


def main(argv=None):
    return post.run("cmfb_loop", report, argv)


if __name__ == "__main__":
    sys.exit(main())
