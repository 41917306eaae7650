import argparse
import sys

from . import post

PROBE = ["gain_db", "low_phase_deg", "ugf_hz", "ugf_phase_deg", "decade_gain_db"]
BREAK = ["break_gain_db", "break_low_phase_deg", "break_ugf_hz", "break_ugf_phase_deg", "break_decade_gain_db",
         "break_at_ugf_gain_db"]
FREQUENCIES = ["ugf_hz", "break_ugf_hz", "decade_hz"]
PREFIX = "cmfb"

# The probe and the broken lines agree within these near the unity-gain frequency
GAIN_AGREEMENT_DB = 1.0
MARGIN_AGREEMENT_DEG = 5.0


class LoopError(ValueError):
    pass


def figures(text, prefix=PREFIX):
    """{name: value} of every figure the bench prints under the prefix, keyed without it; the last value counts."""
    names = [f"{prefix}_{name}" for name in PROBE + BREAK + ["decade_hz"]]
    printed = post.named(text, names, LoopError)
    found = {name[len(prefix) + 1:]: value for name, value in printed.items()}
    for name in FREQUENCIES:
        if found[name] <= 0:
            raise LoopError(f"{prefix}_{name} = {found[name]:g} is not positive")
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


def report(text, cells_folder=None, prefix=PREFIX):
    """Printed figures, as (name, value) in order, or LoopError where the probe and the broken lines disagree."""
    found = figures(text, prefix)
    low = wrapped(found["low_phase_deg"])
    if abs(low) >= 90:
        raise LoopError(f"the probe's loop gain at 1 kHz has a phase of {low:.1f} degrees, so the common-mode "
                        f"feedback is positive")
    margin = margin_deg(found["low_phase_deg"], found["ugf_phase_deg"])
    break_margin = margin_deg(found["break_low_phase_deg"], found["break_ugf_phase_deg"])

    # PROBE AGAINST THE BROKEN LINES
    # The probe's loop gain is 0 dB at its own unity-gain frequency by definition
    gain_errors = {"decade": found["break_decade_gain_db"] - found["decade_gain_db"],
                   "unity": found["break_at_ugf_gain_db"]}
    where, gain_error = worst(gain_errors)
    margin_error = break_margin - margin
    if abs(gain_error) > GAIN_AGREEMENT_DB:
        place = f"{found['decade_hz'] / 1e6:.4g} MHz" if where == "decade" else "the unity-gain frequency"
        raise LoopError(f"the broken lines' loop gain differs from the probe's by {gain_error:+.2f} dB at {place}, "
                        f"more than {GAIN_AGREEMENT_DB:g} dB")
    if abs(margin_error) > MARGIN_AGREEMENT_DEG:
        raise LoopError(f"the broken lines' phase margin of {break_margin:.1f} degrees differs from the probe's "
                        f"{margin:.1f} by more than {MARGIN_AGREEMENT_DEG:g} degrees")
    return [
        (f"{prefix}_gain_db", found["gain_db"]),
        (f"{prefix}_ugf_mhz", found["ugf_hz"] / 1e6),
        (f"{prefix}_pm_deg", margin),
        (f"{prefix}_break_gain_db", found["break_gain_db"]),
        (f"{prefix}_break_ugf_mhz", found["break_ugf_hz"] / 1e6),
        (f"{prefix}_break_pm_deg", break_margin),
        (f"{prefix}_probe_gain_error_db", gain_error),
        (f"{prefix}_probe_pm_error_deg", margin_error),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--prefix", default=PREFIX)
    known, rest = parser.parse_known_args(argv)
    return post.run("cmfb_loop", lambda text, cells: report(text, cells, known.prefix), rest)


if __name__ == "__main__":
    sys.exit(main())
