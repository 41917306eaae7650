import math
import re

import pytest

from puddle import params
from puddle.blocks import gm_cell
from puddle.measure import gm_cell_op
from puddle.sizing import checks, gmid, stack
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
# Both written by benches/gm_cell.sp in the tt_27 run of signoff sim at tail 1 on the schematic; their first lines
# name the run
RUN = CASES / "gm_cell_run_tt_27.txt"
SATURATION = CASES / "gm_cell_saturation_tt_27.txt"
CELL = ROOT / "cells" / "gm_cell.toml"
CORNER = "tt_27"


@pytest.fixture(scope="module")
def tables():
    return gm_cell_op.load_tables(CORNER)


@pytest.fixture(scope="module")
def cell():
    return params.read(CELL)


@pytest.fixture(scope="module")
def sized():
    return gm_cell_op.sizing(ROOT / gm_cell_op.SIZES)


@pytest.fixture(scope="module")
def lock_ua():
    return gm_cell_op.predicted(ROOT / gm_cell_op.PREDICTIONS, CORNER, "master_tail", "uA")


@pytest.fixture(scope="module")
def printed(tables, cell, sized, lock_ua):
    def report(log=None, saturation=None):
        lines, notes = gm_cell_op.report(RUN.read_text() if log is None else log,
                                         SATURATION.read_text() if saturation is None else saturation,
                                         CORNER, cell, tables, sized, lock_ua)
        return dict(lines), notes
    return report


def log(**values):
    """The committed log with each named gm_cell_ figure set to its value, or removed for None."""
    text = RUN.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^gm_cell_{name} = \S+\n")
        assert pattern.search(text), name
        text = pattern.sub("" if value is None else f"gm_cell_{name} = {value}\n", text)
    return text


def shifted(net, delta, text=None):
    """The committed saturation file with net's voltage moved by delta in every point."""
    lines = (SATURATION.read_text() if text is None else text).splitlines()
    comment, header, rows = lines[0], lines[1], lines[2:]
    column = header.split().index(f"v_{net}")
    moved = []
    for row in rows:
        words = row.split()
        words[column] = f"{float(words[column]) + delta:.10e}"
        moved.append(" ".join(words))
    return "\n".join([comment, header] + moved) + "\n"


def tuned(printed, figure, target, net):
    """The saturation file with net moved so that the figure lands within 1 uV of target, by the secant rule."""
    def value(delta):
        return printed(saturation=shifted(net, delta))[0][figure]

    first, second = 0.0, 0.001
    found_first, found_second = value(first), value(second)
    for _ in range(8):
        if abs(found_second - target) < 0.001:
            return shifted(net, second)
        step = (target - found_second) * (second - first) / (found_second - found_first)
        first, found_first = second, found_second
        second += step
        found_second = value(second)
    raise AssertionError(f"{figure} did not reach {target}")


def run(tmp_path, capsys, log_text=None, saturation_text=None, extra=()):
    log_path, saturation_path = tmp_path / "run.log", tmp_path / "gm_cell_saturation.txt"
    if log_text is not False:
        log_path.write_text(RUN.read_text() if log_text is None else log_text)
    if saturation_text is not False:
        saturation_path.write_text(SATURATION.read_text() if saturation_text is None else saturation_text)
    code = gm_cell_op.main([str(log_path), "--saturation", str(saturation_path), "--corner", CORNER,
                            "--cell", str(CELL), "--sizes", str(ROOT / gm_cell_op.SIZES),
                            "--predictions", str(ROOT / gm_cell_op.PREDICTIONS), *extra])
    out, error = capsys.readouterr()
    return code, dict(re.findall(r"(?m)^(\w+) = (\S+)$", out)), out, error


# FIGURES OF THE COMMITTED RUN
def test_figures_of_the_committed_run(printed):
    found, notes = printed()
    assert found["gm_cell_lock_scale"] == pytest.approx(5.42988 / 5.43)
    assert found["gm_cell_margin_mv"] == pytest.approx(52.40, abs=0.01)
    assert found["gm_cell_saturated_mv"] == pytest.approx(6.32, abs=0.01)
    assert found["gm_cell_gain"] == pytest.approx(662.35, abs=0.01)
    assert found["gm_cell_gout_ns"] == pytest.approx(51.97 / 662.35 * 1000, rel=1e-3)
    assert found["gm_cell_gain_ratio"] >= 1
    assert found["cmfb_offset_mv"] == pytest.approx(1.8698, abs=1e-4)
    assert "gm_cell_margin_device: pcascode_r_0 at tail scale 1," in "\n".join(notes)
    assert "gm_cell_saturated_device: pcascode_r_0 at tail scale 0.4," in "\n".join(notes)


def test_main_prints_the_figures_and_the_devices(tmp_path, capsys):
    code, found, out, error = run(tmp_path, capsys)
    assert code == 0, error
    assert float(found["gm_cell_gain"]) == pytest.approx(662.353)
    assert re.search(r"(?m)^gm_cell_margin_device: pcascode_r_0 ", out)
    # Every device line stays out of the name = number form that signoff judges
    assert not re.search(r"(?m)^gm_cell_\w*device\w* =", out)


def test_cell_stack_is_the_sizing_stack(cell, sized):
    found = gm_cell_op.cell_sizes(cell, sized["cascode_share"])
    sizes = params.read(ROOT / gm_cell_op.SIZES)
    for role in ("tail", "fold", "pcascode", "ncascode", "sink"):
        assert found[role][0] == pytest.approx(sizes[role]["width_um"], abs=0.05)
        assert found[role][1] == sizes[role]["length_um"]
    assert found["pair"] == (4.0, 1.0)


# ROWS JUST PAST THEIR LIMITS
@pytest.mark.parametrize("gain", [99.99, 100.01])
def test_gain_is_printed_as_simulated_about_its_limit(printed, gain):
    assert printed(log(gain_1khz=gain))[0]["gm_cell_gain"] == gain


@pytest.mark.parametrize("ratio", [0.8999, 0.9001, 1.0999, 1.1001])
def test_gm_ratio_about_its_limits(printed, ratio):
    predicted = printed()[0]["gm_cell_gm_predicted_us"]
    assert printed(log(gm1_us=ratio * predicted))[0]["gm_cell_gm_ratio"] == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("error", [-10.001, -9.999, 9.999, 10.001])
def test_cmfb_offset_about_its_limits(printed, error):
    assert printed(log(cm_error_mv=error))[0]["cmfb_offset_mv"] == error


@pytest.mark.parametrize("target", [49.995, 50.005])
def test_margin_about_its_limit(printed, target):
    # Raising the folding mirror's gate takes Vds from the folding reference's cascode, the limiting device
    found = printed(saturation=tuned(printed, "gm_cell_margin_mv", target, "ifold"))[0]["gm_cell_margin_mv"]
    assert found == pytest.approx(target, abs=0.001)
    assert (found < 50) == (target < 50)


@pytest.mark.parametrize("target", [-0.005, 0.005])
def test_saturated_about_its_limit(printed, target):
    found = printed(saturation=tuned(printed, "gm_cell_saturated_mv", target, "ifold"))[0]["gm_cell_saturated_mv"]
    assert found == pytest.approx(target, abs=0.001)
    assert (found < 0) == (target < 0)


# LEAST MARGIN AND WORST DEVICE
@pytest.mark.parametrize("values, device", [({"a": 60.0, "b": 55.0}, "b"), ({"a": 55.0, "b": 60.0}, "a"),
                                            ({"b": 55.0, "a": 55.0}, "a")])
def test_least_takes_the_device_of_least_margin(values, device):
    assert gm_cell_op.least({"case": values})[:2] == (55.0, device)


@pytest.mark.parametrize("found, case", [({"x": {"a": 70.0}, "y": {"a": 65.0}}, "y"),
                                         ({"x": {"a": 65.0}, "y": {"a": 70.0}}, "x")])
def test_least_takes_the_case_of_least_margin(found, case):
    assert gm_cell_op.least(found) == (65.0, "a", case)


def test_least_of_nothing_fails():
    with pytest.raises(gm_cell_op.GmCellOpError, match="no margin"):
        gm_cell_op.least({})


@pytest.mark.parametrize("tail_shift, device", [(0.0, "pcascode_r_0"), (-0.08, "tail_d1_0")])
def test_report_names_the_worst_device_either_way(printed, tail_shift, device):
    # Lowering the tail node by 80 mV takes the tail mirror's outputs under the folding reference's cascode
    _, notes = printed(saturation=shifted("tail", tail_shift))
    assert any(note.startswith(f"gm_cell_margin_device: {device} ") for note in notes)


def test_interpolation_between_stepped_scales():
    points = [(1.0, {"a": 50.0, "b": 80.0}), (1.2, {"a": 60.0, "b": 70.0})]
    assert gm_cell_op.interpolated(points, 1.05) == pytest.approx({"a": 52.5, "b": 77.5})
    assert gm_cell_op.interpolated(points, 1.2) == {"a": 60.0, "b": 70.0}
    with pytest.raises(gm_cell_op.GmCellOpError, match="outside the stepped scales"):
        gm_cell_op.interpolated(points, 1.3)


# DEVICES
def test_dummies_are_left_out(cell):
    every = gm_cell.netlist_devices(cell)
    found = gm_cell_op.active(every)
    assert len(found) == len([device for device in every if "dummy" not in device.name])
    assert not [device for device in found if "dummy" in device.name]


def test_pmos_bias_is_in_magnitudes():
    device = gm_cell.netlist_devices(params.read(CELL))[0]._replace(drain="d", gate="g", source="s", bulk="b",
                                                                      kind="pmos")
    assert gm_cell_op.bias(device, {"d": 0.7, "g": 0.4, "s": 0.9, "b": 1.2}) == pytest.approx((0.5, 0.2, 0.3))


def test_weak_inversion_takes_the_least_vgs(cell, tables):
    device = next(device for device in gm_cell_op.active(gm_cell.netlist_devices(cell)) if device.name == "sink_d1_1")
    point = {"isink": 0.15, "sink_p": 0.3, "vss": 0.0}
    edge = tables["nmos"].point(2.0, gmid.VGS[0], 0.3, 0.0)["vdsat"]
    assert gm_cell_op.vdsat(tables["nmos"], device, point) == pytest.approx(edge)
    with pytest.raises(gm_cell_op.GmCellOpError, match="sink_d1_1: vgs 0.09"):
        gm_cell_op.vdsat(tables["nmos"], device, {**point, "isink": 0.09})


# A FAILED RUN
@pytest.mark.parametrize("text, words", [
    ("", "lacks gm_cell_tail_scale"),
    ("ngspice stopped\n", "lacks gm_cell_tail_scale"),
    (RUN.read_text()[:len(RUN.read_text()) // 2], "lacks"),
    (log(gain_1khz=None), "lacks gm_cell_gain_1khz"),
    (log(held_v_tail=None), "lacks gm_cell_held_v_tail"),
    (log(gain_1khz="6.6e+0x2"), "not a number"),
    (log(gm1_us="nan"), "not a finite number"),
    (log(gm1_phase_deg=179.9), "does not raise the current out of outp"),
    (log(gain_phase_deg=-6.0), "not the DC gain"),
    (log(drive_itail_ua=3.0), "not half the sizing's master tail"),
    (log(saturation_points=71), "holds 72 points where the deck ran 71"),
])
def test_bad_log_fails(tmp_path, capsys, text, words):
    code, found, out, error = run(tmp_path, capsys, log_text=text)
    assert code == 1
    assert out == ""
    assert error.startswith("gm_cell_op failed: ") and words in error


def saturation_rows(cut):
    lines = SATURATION.read_text().splitlines(keepends=True)
    return "".join(lines[:cut])


@pytest.mark.parametrize("text, words", [
    ("", "no header line"),
    (saturation_rows(-1), "holds 71 points where the deck ran 72"),
    (saturation_rows(1) + "".join(SATURATION.read_text().splitlines(keepends=True)[2:]), "no header line"),
    (SATURATION.read_text().replace("6.2829999996e-01", "6.28299g9996e-01", 1), "not a number"),
    (SATURATION.read_text()[:-30] + "\n", "fields"),
    (shifted("outp", 0.001), "not 55.3 mV from vcm"),
])
def test_bad_saturation_file_fails(tmp_path, capsys, text, words):
    code, _, out, error = run(tmp_path, capsys, saturation_text=text)
    assert code == 1 and out == ""
    assert error.startswith("gm_cell_op failed: ") and words in error


@pytest.mark.parametrize("missing, words", [("log", "run's log"), ("saturation", "saturation file")])
def test_missing_file_fails(tmp_path, capsys, missing, words):
    code, _, out, error = run(tmp_path, capsys, **{f"{missing}_text": False})
    assert code == 1 and out == ""
    assert words in error and "is missing" in error


def unswept():
    return RUN.read_text().replace("gm_cell_saturation_points = 7.2000000000e+01", "gm_cell_saturation_points = 0")


def test_run_at_one_scale_has_no_margins(tmp_path, capsys):
    code, found, _, error = run(tmp_path, capsys, log_text=unswept(), saturation_text=False)
    assert code == 0, error
    assert "gm_cell_gain" in found and "cmfb_offset_mv" in found
    assert "gm_cell_margin_mv" not in found and "gm_cell_saturated_mv" not in found


def test_run_at_one_scale_with_a_saturation_file_fails(tmp_path, capsys):
    code, _, out, error = run(tmp_path, capsys, log_text=unswept())
    assert code == 1 and out == ""
    assert "steps no saturation points, yet a saturation file is there" in error


def test_missing_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "run.log").write_text(RUN.read_text())
    code = gm_cell_op.main([str(tmp_path / "run.log"), "--saturation", str(SATURATION)])
    assert code == 1
    assert "no corner" in capsys.readouterr().err


def test_lock_outside_the_stepped_scales_fails(tmp_path, capsys):
    predictions = tmp_path / "predictions.csv"
    predictions.write_text("corner,figure,value,unit\ntt_27,master_tail,14.0,uA\n")
    code, _, _, error = run(tmp_path, capsys, extra=["--predictions", str(predictions)])
    assert code == 1 and "outside the stepped scales" in error


def test_sizing_gain_that_cannot_be_placed_is_a_note(tmp_path, capsys, monkeypatch):
    def refused(*arguments, **options):
        raise gmid.TableError("no vgs reaches the density")

    monkeypatch.setattr(stack, "folded", refused)
    code, found, out, error = run(tmp_path, capsys)
    assert code == 0, error
    assert "gm_cell_gain_ratio" not in found and "gm_cell_gain" in found
    assert "gm_cell_gain_ratio not found: the sizing's folded stack can't be placed" in out


# SECOND SIMULATION AND HAND VALUES
# Listed miss: the tables are swept at 5 um, and the 3.64 um tail unit's Vdsat sits 2.6 mV from the table's
@pytest.mark.xfail(strict=True, reason="listed miss: the tail unit's Vdsat is 2.6 mV from the 5 um table's")
@pytest.mark.ngspice
def test_vdsat_against_the_models_own(tmp_path, cell, tables):
    found = gm_cell_op.figures(RUN.read_text())
    point = gm_cell_op.operating_point(found, "held")
    devices = {device.name: device for device in gm_cell_op.active(gm_cell.netlist_devices(cell))}
    chosen = [devices["pcascode_r_0"], devices["tail_d1_0"]]

    # LONE KIT DEVICES AT THE SAME TERMINAL VOLTAGES
    lines = checks.header("Lone devices at the Gm cell's operating point", {"name": CORNER, "process": "tt", "temp": 27})
    nets = sorted({net for device in chosen for net in (device.drain, device.gate, device.source, device.bulk)})
    lines += [f"V{net} {net} 0 {gm_cell_op.voltage(point, net):.9f}" for net in nets]
    names = []
    for index, device in enumerate(chosen, 1):
        model = gm_cell_op.KINDS[device.kind]
        lines.append(f"X{index} {device.drain} {device.gate} {device.source} {device.bulk} {model} "
                     f"w={device.width_nm / 1000:g}u l={device.length_nm / 1000:g}u ng=1")
        names.append(gmid.vector(index, model, "vdss"))
    lines += [".control", "set num_threads=1", "op", *[f"let vdss_{k} = {name}" for k, name in enumerate(names)],
              f"echo {' '.join(f'$&vdss_{k}' for k in range(len(names)))} > vdss.txt", ".endc", ".end"]
    text = checks.run(tmp_path, "\n".join(lines) + "\n", ["vdss.txt"])["vdss.txt"]
    model = [float(word) for word in text.split()]
    assert len(model) == len(chosen)

    found = {device.name: (1000 * gm_cell_op.vdsat(tables[device.kind], device, point), 1000 * value)
             for device, value in zip(chosen, model)}
    apart = {name: f"post {post:.2f} mV, model {own:.2f} mV" for name, (post, own) in found.items() if abs(post - own) > 2}
    assert not apart


def test_gm_prediction_against_hand_gm_id_times_id(printed):
    found, _ = printed()
    # The sizing's own pair gm/Id at tt_27 lock, 2.715 uA a side
    hand_gm_id = gm_cell_op.predicted(ROOT / gm_cell_op.PREDICTIONS, CORNER, "pair_gm_id", "")
    assert hand_gm_id == pytest.approx(20.28, abs=0.01)
    assert found["gm_cell_side_ua"] == pytest.approx(2.715, rel=0.02)
    assert found["gm_cell_gm_predicted_us"] == pytest.approx(hand_gm_id * found["gm_cell_side_ua"], rel=0.01)


def test_fold_pole_against_its_hand_value(printed):
    found, _ = printed()
    assert checks.agrees(found["gm_cell_fold_pole_mhz"], found["gm_cell_fold_pole_hand_mhz"])
    assert found["gm_cell_fold_pole_ratio"] == pytest.approx(
        found["gm_cell_fold_pole_mhz"] / found["gm_cell_fold_pole_hand_mhz"])
    hand = found["gm_cell_pcascode_gm_us"] * 1e-6 / (2 * math.pi * found["gm_cell_fold_cap_ff"] * 1e-15) / 1e6
    assert found["gm_cell_fold_pole_hand_mhz"] == pytest.approx(hand, rel=1e-5)


# SERVOS
def moved(name, volts):
    text = RUN.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"gm_cell_{name} = "))
    value = float(line.split("=")[1])
    return text.replace(line, f"gm_cell_{name} = {value + volts:.10e}")


@pytest.mark.parametrize("name, volts", [("free_v_fold_ref", 0.004), ("held_v_sink_p", -0.004)])
def test_servo_node_within_its_tolerance_passes(printed, name, volts):
    found, _ = printed(log=moved(name, volts))
    assert "gm_cell_gain" in found


@pytest.mark.parametrize("name, volts, words", [
    ("free_v_fold_ref", 0.0052, "the free operating point has fold_ref at"),
    ("free_v_sink_p", 0.286, "the free operating point has sink_p at"),
    ("held_v_fold_ref", -0.0052, "the held operating point has fold_ref at"),
    ("held_v_sink_p", 0.0052, "the held operating point has sink_p at"),
])
def test_servo_node_off_its_target_fails(printed, name, volts, words):
    with pytest.raises(gm_cell_op.GmCellOpError, match=words):
        printed(log=moved(name, volts))


def test_deck_without_its_servo_targets_fails(tmp_path):
    deck = tmp_path / "gm_cell.sp"
    deck.write_text("Gm cell\n.param fold_ref_drop=0.295\n")
    with pytest.raises(gm_cell_op.GmCellOpError, match="sets no .param sink_node"):
        gm_cell_op.servo_targets(deck)
    with pytest.raises(gm_cell_op.GmCellOpError, match="is missing"):
        gm_cell_op.servo_targets(tmp_path / "none.sp")


def test_saturation_point_off_its_servo_fails(printed):
    lines = SATURATION.read_text().splitlines()
    header = next(k for k, line in enumerate(lines) if "v_fold_ref" in line)
    column = lines[header].split().index("v_fold_ref")
    words = lines[header + 1].split()
    words[column] = f"{float(words[column]) + 0.0052:.10e}"
    lines[header + 1] = " ".join(words)
    with pytest.raises(gm_cell_op.GmCellOpError, match="saturation point at tail scale .* has fold_ref at"):
        printed(saturation="\n".join(lines) + "\n")
