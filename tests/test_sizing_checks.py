import cmath
import math

import pytest

from puddle.sizing import biquad, checks
from puddle.sizing.specification import SizingError
from tests.conftest import ROOT


@pytest.fixture(scope="module")
def fast(sizer, design):
    return biquad.evaluate(sizer, "ff_m40", design)


# AGAINST NGSPICE
@pytest.mark.ngspice
def test_fold_pole_against_an_ac_run(sizer, typical):
    found = checks.fold_pole(sizer.corners["tt_27"], typical.stack)
    print(f"\nfolding node pole at tt_27: {found.pole_hz / 1e6:.1f} MHz from the AC run, {found.hand_hz / 1e6:.1f} MHz "
          f"by hand, ratio {found.pole_hz / found.hand_hz:.3f}")
    print(f"lag at {checks.PROBE_HZ / 1e6:g} MHz: {found.lag_deg:.2f} degrees from the AC run, "
          f"{found.hand_lag_deg:.2f} degrees as atan(f / hand pole)")
    assert checks.agrees(found.pole_hz, found.hand_hz)


@pytest.mark.ngspice
def test_compression_against_a_sweep_on_a_kit_tail(sizer, design, fast):
    found = checks.compression(sizer.corners["ff_m40"], checks.master_pair(), fast.current, design.vcm, design.vref,
                               fast.stack.fold_node)
    print(f"\ncompression at ff_m40, vref {design.vref * 1000:g} mV: {100 * found:.3f}% on a kit tail, "
          f"{100 * fast.compression:.3f}% by the sizing's ideal tail, ratio {found / fast.compression:.3f}")
    assert checks.agrees(found, fast.compression)


def test_a_stack_with_two_pairs_on_its_folding_node_is_refused(sizer, typical):
    with pytest.raises(checks.CheckError, match="one pair"):
        checks.pole_deck(sizer.corners["tt_27"], typical.master_stack)


def test_every_device_is_split_no_wider_than_the_tables(sizer, typical):
    deck = checks.pole_deck(sizer.corners["tt_27"], typical.stack)
    widths = [float(word[2:-1]) for word in deck.split() if word.startswith("w=")]
    assert max(widths) <= 5.0
    assert sum(widths) == pytest.approx(sum(device.width_um for device in typical.stack.devices
                                            if device.role in ("pair", "fold", "pcascode")))


# BAND
@pytest.mark.parametrize("ratio, inside", [(0.7501, True), (0.7499, False), (1.3299, True), (1.3301, False)])
def test_just_past_each_edge_of_the_band(ratio, inside):
    assert checks.agrees(ratio * 2e6, 2e6) is inside


@pytest.mark.parametrize("found, hand", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_a_figure_that_is_not_positive_is_refused(found, hand):
    with pytest.raises(checks.CheckError):
        checks.agrees(found, hand)


# BIAS
@pytest.mark.parametrize("fold_v, output_a, fails", [
    (0.9049, 1e-5, False), (0.9051, 1e-5, True), (0.8951, 1e-5, False), (0.8949, 1e-5, True),
    (0.9, 1.0099e-5, False), (0.9, 1.0101e-5, True), (0.9, 0.9901e-5, False), (0.9, 0.9899e-5, True),
])
def test_servos_just_off_their_targets_fail(fold_v, output_a, fails):
    if fails:
        with pytest.raises(checks.CheckError, match="servos"):
            checks.held(fold_v, 0.9, output_a, 1e-5)
    else:
        checks.held(fold_v, 0.9, output_a, 1e-5)


@pytest.mark.parametrize("tail_a, fails", [(2.0198e-5, False), (2.0202e-5, True),
                                           (1.9802e-5, False), (1.9798e-5, True)])
def test_a_tail_just_off_its_current_fails(tail_a, fails):
    if fails:
        with pytest.raises(checks.CheckError, match="tail"):
            checks.tail_held(tail_a, 2e-5)
    else:
        checks.tail_held(tail_a, 2e-5)


# POLE FROM A RESPONSE
def response(pole_hz, turn_deg=180.0, extra=lambda f: 1):
    points = []
    for k in range(checks.ac_points()):
        f = checks.START_HZ * 10 ** (k / checks.PER_DECADE)
        points.append((f, cmath.rect(1e-4, math.radians(turn_deg)) / (1 + 1j * f / pole_hz) * extra(f)))
    return points


def test_a_single_pole_is_found():
    lags = checks.lag_points(response(50e6))
    assert checks.at_lag(lags, 45) == pytest.approx(50e6, rel=0.005)
    assert checks.lag_at(lags, 10e6) == pytest.approx(math.degrees(math.atan(0.2)), abs=0.05)


def test_the_lag_unwraps_past_180_degrees():
    lags = checks.lag_points(response(1e6, extra=lambda f: 1 / (1 + 1j * f / 2e6) ** 2))

    def lag(f):
        return math.degrees(math.atan(f / 1e6) + 2 * math.atan(f / 2e6))

    assert lags[-1][1] == pytest.approx(lag(checks.STOP_HZ) - lag(checks.START_HZ), abs=0.01)
    assert lags[-1][1] > 260


def test_the_lowest_crossing_is_taken():
    lags = [(1e6, 0.0), (2e6, 50.0), (4e6, 30.0), (8e6, 60.0)]
    assert 1e6 < checks.at_lag(lags, 45) < 2e6
    assert 4e6 < checks.at_lag(lags[:1] + lags[2:], 45) < 8e6


@pytest.mark.parametrize("turn, fails", [(184.9, False), (185.1, True), (175.1, False), (174.9, True), (0.0, True)])
def test_a_response_just_off_the_inverted_sense_fails(turn, fails):
    if fails:
        with pytest.raises(checks.CheckError, match="swapped"):
            checks.lag_points(response(50e6, turn))
    else:
        checks.lag_points(response(50e6, turn))


def test_a_response_that_never_lags_45_degrees_fails():
    with pytest.raises(checks.CheckError, match="does not lag"):
        checks.at_lag(checks.lag_points(response(1e12)), 45)


# COMPRESSION FROM A SWEEP
def tanh_sweep(sense=1.0):
    return [(k, sense * 1e-5 * math.tanh(k * 0.001 * 10), 2e-5) for k in range(-checks.STEPS, checks.STEPS + 1)]


def test_the_compression_of_a_tanh_pair():
    vref = checks.STEPS * 0.001
    slope = math.tanh(0.001 * 10) / 0.001
    expected = 1 - 1e-5 * math.tanh(10 * vref) / (1e-5 * slope * vref)
    assert checks.compression_of(tanh_sweep(), vref) == pytest.approx(expected, rel=1e-9)
    assert 0.02 < expected < 0.04


def test_a_falling_sweep_is_a_swapped_sense():
    with pytest.raises(checks.CheckError, match="swapped"):
        checks.compression_of(tanh_sweep(-1.0), 0.03)


def test_a_sweep_short_of_a_step_fails():
    with pytest.raises(checks.CheckError, match="every step"):
        checks.compression_of(tanh_sweep()[1:], 0.03)


# PARSERS
def ac_text(points):
    return "frequency re im\n" + "".join(f"{f:.8e} {value.real:.8e} {value.imag:.8e}\n" for f, value in points)


def sweep_text(points):
    return "v-sweep delta tail\n" + "".join(f"{k:.8e} {delta:.8e} {tail:.8e}\n" for k, delta, tail in points)


def test_well_formed_outputs_are_read():
    assert len(checks.parse_ac(ac_text(response(50e6)))) == checks.ac_points()
    assert len(checks.parse_sweep(sweep_text(tanh_sweep()))) == 2 * checks.STEPS + 1
    bias = checks.parse_bias("vdd fold output\n1.2 0.94 8.8e-6\n", ("fold", "output"))
    assert bias == {"fold": 0.94, "output": 8.8e-6}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("frequency re\n1e4 1 0\n", "lacks im"),
    (ac_text(response(50e6)[:-1]), "points"),
    (ac_text(response(50e6)).replace("e+04", "x+04", 1), "non-number"),
    (ac_text(response(50e6)) + "1e10 1 \n", "finite numbers"),
    (ac_text(response(50e6)).replace("1.00000000e+04", "nan", 1), "finite numbers"),
])
def test_missing_short_or_garbled_ac_output_fails(text, message):
    with pytest.raises(checks.CheckError, match=message):
        checks.parse_ac(text)


def test_ac_output_out_of_order_fails():
    points = response(50e6)
    points[1], points[2] = points[2], points[1]
    with pytest.raises(checks.CheckError, match="rise"):
        checks.parse_ac(ac_text(points))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v-sweep delta\n0 0\n", "lacks tail"),
    (sweep_text(tanh_sweep()[:-1]), "61"),
    (sweep_text(tanh_sweep()).replace("e-05", "e-0x", 1), "non-number"),
    (sweep_text([(k + 0.5, delta, tail) for k, delta, tail in tanh_sweep()]), "steps"),
])
def test_missing_short_or_garbled_sweep_fails(text, message):
    with pytest.raises(checks.CheckError, match=message):
        checks.parse_sweep(text)


@pytest.mark.parametrize("text", ["", "vdd fold\n1.2 0.94\n", "vdd fold output\n1.2 0.94 8.8e-6\n1.2 0.94 8.8e-6\n",
                                  "vdd fold output\n1.2 0.94\n"])
def test_missing_short_or_garbled_bias_fails(text):
    with pytest.raises(checks.CheckError):
        checks.parse_bias(text, ("fold", "output"))


# RUNNER
def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(checks, "NGSPICE", "nongspice")
    with pytest.raises(checks.CheckError, match="not on the path"):
        checks.run(tmp_path / "run", "missing tool\n.end\n", ("pole.txt",))


@pytest.mark.ngspice
def test_a_run_that_writes_nothing_fails(tmp_path):
    deck = "writes nothing\nR1 a 0 1\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(checks.CheckError, match="wrote no pole.txt"):
        checks.run(tmp_path / "run", deck, ("pole.txt",))


# LOGS
DECK = "logged deck\nR1 a 0 1\n.end\n"


def test_a_written_log_reads_back(tmp_path):
    checks.write_log(tmp_path, "written by this test", DECK, {"sweep.txt": "-1 2 \n0 0 \n", "bias.txt": "a b\n"})
    path = tmp_path / f"{checks.digest(DECK)}.txt"
    assert path.read_text().splitlines()[0] == "written by this test"
    assert checks.run(tmp_path / "run", DECK, ("sweep.txt",), tmp_path) == {"sweep.txt": "-1 2 \n0 0 \n"}
    assert not (tmp_path / "run").exists()


def test_a_deck_without_its_log_fails(tmp_path):
    checks.write_log(tmp_path, "written by this test", DECK, {"sweep.txt": "0 0\n"})
    with pytest.raises(checks.CheckError, match="no committed log"):
        checks.run(tmp_path / "run", DECK.replace("R1 a 0 1", "R1 a 0 2"), ("sweep.txt",), tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("R1 a 0 1", "R1 a 0 2"), "another deck"),
    (lambda text: text.replace("== sweep.txt", "== bias.txt"), "holds no sweep.txt"),
    (lambda text: text + "== sweep.txt\n0 0\n", "twice"),
    (lambda text: "written by this test\nstray line\n" + text.split("\n", 1)[1], "before its first section"),
    (lambda text: "", "another deck"),
])
def test_a_log_that_does_not_hold_the_deck_and_its_outputs_fails(tmp_path, change, message):
    checks.write_log(tmp_path, "written by this test", DECK, {"sweep.txt": "0 0\n"})
    path = tmp_path / f"{checks.digest(DECK)}.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(checks.CheckError, match=message):
        checks.run(tmp_path / "run", DECK, ("sweep.txt",), tmp_path)


def test_a_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "sizing" / "sizes.toml").read_text().replace("master_units", "masters"))
    with pytest.raises(SizingError, match="can't be read"):
        checks.master_pair(path)
