import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import gmc_integrator, post

FIGURES = ["gmc_filter_tail_scale", "gmc_filter_vdd", "gmc_filter_out_cm_mv", "gmc_filter_bp_cm_mv",
           "gmc_filter_fold_ref_v", "gmc_filter_sink_v", "gmc_filter_fold_ref_2_v", "gmc_filter_sink_2_v",
           "gmc_filter_f0_hz", "gmc_filter_peak", "gmc_filter_gain", "gmc_filter_q",
           "gmc_filter_gm1_us", "gmc_filter_gm2_us", "gmc_filter_gm3_us", "gmc_filter_gm4_us", "gmc_filter_tone_hz"]
POSITIVE = ["gmc_filter_tail_scale", "gmc_filter_f0_hz", "gmc_filter_peak", "gmc_filter_gain", "gmc_filter_q",
            "gmc_filter_gm1_us", "gmc_filter_gm2_us", "gmc_filter_gm3_us", "gmc_filter_gm4_us", "gmc_filter_tone_hz"]
RESPONSE = "gmc_filter_response.txt"
TONE = "gmc_filter_tone.txt"
TONE_PERIODS = 3
WINDOW_PERIODS = 1
CELL = Path("cells/gmc_filter.toml")
DECK = Path("benches/gmc_filter.sp")
PREDICTIONS = Path("sizing/predictions.csv")
SUBCKT = "gmc_filter"
INTEGRATORS = {"first": {"p": ("bp_p", "i1_plate_p"), "n": ("bp_n", "i1_plate_n")},
               "second": {"p": ("outp", "i2_plate_p"), "n": ("outn", "i2_plate_n")}}
STACKS = [("gmc_filter_fold_ref_v", "gmc_filter_sink_v"), ("gmc_filter_fold_ref_2_v", "gmc_filter_sink_2_v")]
MASTER_TAIL_UA = 5.43
SPAN = 3

# The fit and the deck read one response, so they agree to a few percent unless a measurement is broken
FIT_AGREEMENT = 0.25


class FilterError(ValueError):
    pass


def figures(text):
    return post.positive(post.named(text, FIGURES, FilterError), POSITIVE, FilterError)


def response(text):
    """(frequency in Hz, complex lowpass gain) from the deck's wrdata file."""
    data = columns(text, 3, "response")
    if len(data) < 20:
        raise FilterError(f"the response holds {len(data)} points, too few to fit a biquad to")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise FilterError("the response's frequencies do not rise, or a value is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def columns(text, count, what):
    """The rows of a wrdata file of count columns, its header line skipped."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not all(word[0] in "0123456789+-." for word in words):
            if number == 1:
                continue
            raise FilterError(f"line {number} of the {what}, {line.strip()!r}, is not {count} numbers")
        if len(words) != count:
            raise FilterError(f"line {number} of the {what} has {len(words)} columns, not {count}")
        rows.append([float(word) for word in words])
    return np.array(rows)


def hd3_db(text, tone_hz):
    """Third harmonic over the fundamental, dB, of the last WINDOW_PERIODS periods of the tone run."""
    data = columns(text, 2, "tone run")
    if len(data) < 100:
        raise FilterError(f"the tone run holds {len(data)} points, too few for its harmonics")
    time, output = data[:, 0], data[:, 1]
    period = 1 / tone_hz
    if time[-1] < TONE_PERIODS * period * 0.999:
        raise FilterError(f"the tone run stops at {time[-1]:.4g} s, before its {TONE_PERIODS} periods")
    start = time[-1] - WINDOW_PERIODS * period
    grid = np.linspace(start, time[-1], 64 * WINDOW_PERIODS, endpoint=False)
    samples = np.interp(grid, time, output)
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental, third = spectrum[WINDOW_PERIODS], spectrum[3 * WINDOW_PERIODS]
    if fundamental <= 0:
        raise FilterError("the tone run has no fundamental at the output")
    return 20 * math.log10(max(third, 1e-30) / fundamental)


def biquad(frequency, gain, f0, q):
    s = 1j * frequency / f0
    return gain / (s * s + s / q + 1)


def fit(frequency, measured, guess):
    """(gain, f0, Q) of the ideal lowpass biquad nearest the response, in relative complex error."""
    def error(x):
        model = biquad(frequency, x[0], math.exp(x[1]), math.exp(x[2]))
        difference = (measured - model) / np.abs(measured)
        return np.concatenate([difference.real, difference.imag])
    gain, f0, q = guess
    result = least_squares(error, [gain, math.log(f0), math.log(q)], method="lm")
    if not result.success:
        raise FilterError(f"the biquad fit did not converge: {result.message}")
    return result.x[0], math.exp(result.x[1]), math.exp(result.x[2])


def deviation_db(frequency, measured, gain, f0, q):
    """Largest difference in gain, dB, up to SPAN times f0 between the response and the ideal biquad."""
    inside = frequency <= SPAN * f0
    if not inside.any() or frequency[inside][-1] < 2 * f0:
        raise FilterError(f"the response does not reach 2 f0 = {2 * f0:.4g} Hz")
    ideal = np.abs(biquad(frequency[inside], gain, f0, q))
    return float(np.max(np.abs(20 * np.log10(np.abs(measured[inside]) / ideal))))


def hand(found, netlist_text, cm_load_ff):
    """f0 and Q from the gm of each pair and each integrator's capacitance in the extracted netlist."""
    capacitance = {key: gmc_integrator.netlist_capacitance(netlist_text, cm_load_ff, sides=sides, name=SUBCKT)["total"] * 1e-15
                   for key, sides in INTEGRATORS.items()}
    gm2, gm3, gm4 = (found[f"gmc_filter_gm{k}_us"] * 1e-6 for k in (2, 3, 4))
    first, second = 2 * capacitance["first"], 2 * capacitance["second"]
    f0 = math.sqrt(gm2 * gm4 / (first * second)) / (2 * math.pi)
    q = math.sqrt(gm2 * gm4 * first / second) / gm3
    return f0, q, capacitance


def report(text, response_text, netlist_text, cm_load_ff, targets, predicted_tail_ua, tone_text):
    found = figures(text)
    gmc_integrator.check_servos(found, targets, STACKS, "gmc_filter_vdd", FilterError)
    frequency, measured = response(response_text)
    gain, f0, q = found["gmc_filter_gain"], found["gmc_filter_f0_hz"], found["gmc_filter_q"]
    fit_gain, fit_f0, fit_q = fit(frequency[frequency <= SPAN * f0], measured[frequency <= SPAN * f0], (gain, f0, q))
    for name, deck, fitted in (("f0", f0, fit_f0), ("Q", q, fit_q), ("gain", gain, abs(fit_gain))):
        if abs(fitted / deck - 1) > FIT_AGREEMENT:
            raise FilterError(f"the deck's {name} of {deck:.4g} and the fitted biquad's {fitted:.4g} differ by more than "
                              f"{FIT_AGREEMENT:.0%}, so a measurement is broken")
    hand_f0, hand_q, capacitance = hand(found, netlist_text, cm_load_ff)
    predicted = predicted_tail_ua / MASTER_TAIL_UA
    return [
        ("gmc_filter_f0_mhz", f0 / 1e6),
        ("gmc_filter_gain_db", 20 * math.log10(gain)),
        ("gmc_filter_deviation_db", deviation_db(frequency, measured, gain, f0, q)),
        ("gmc_filter_fit_f0_ratio", fit_f0 / f0),
        ("gmc_filter_fit_q_ratio", fit_q / q),
        ("gmc_filter_hand_f0_mhz", hand_f0 / 1e6),
        ("gmc_filter_hand_q", hand_q),
        ("gmc_filter_hand_f0_ratio", f0 / hand_f0),
        ("gmc_filter_hand_q_ratio", q / hand_q),
        ("gmc_filter_cintg_1_ff", capacitance["first"] * 1e15),
        ("gmc_filter_cintg_2_ff", capacitance["second"] * 1e15),
        ("gmc_filter_predicted_scale", predicted),
        ("gmc_filter_scale_ratio", found["gmc_filter_tail_scale"] / predicted),
        ("gmc_filter_hd3_db", hd3_db(tone_text, found["gmc_filter_tone_hz"])),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.measure.gmc_filter")
    parser.add_argument("log", type=Path, nargs="?")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--cell", type=Path, default=CELL)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--predictions", type=Path, default=PREDICTIONS)
    arguments = parser.parse_args(argv)
    log = arguments.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not arguments.corner:
            raise FilterError("no corner: SIGNOFF_CORNER is not set and --corner is not given")
        paths = {"log": log, "response": log.parent / RESPONSE, "tone run": log.parent / TONE, "netlist": log.parent / "cells.spice"}
        for what, path in paths.items():
            if not path.is_file():
                raise FilterError(f"the run's {what} {path} is missing")
        text = paths["log"].read_text()
        post.settled(text, FilterError)
        predicted = post.prediction(arguments.predictions, arguments.corner, "master_tail", "uA", FilterError)
        lines = report(text, paths["response"].read_text(), paths["netlist"].read_text(),
                       gmc_integrator.cm_load(arguments.cell), gmc_integrator.servo_targets(arguments.deck, FilterError),
                       predicted,
                       paths["tone run"].read_text())
    except (ValueError, RuntimeError, UnicodeDecodeError) as error:
        print(f"gmc_filter failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
