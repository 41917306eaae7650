import math
import tomllib

import numpy as np
import pytest

from puddle import params
from puddle.blocks import gm_cell, gmc_filter, gmc_integrator
from puddle.measure import gmc_filter as filter_post
from puddle.measure import gmc_integrator as integrator_post
from puddle.primitives import mim_plain
from tests.conftest import ROOT

INTEGRATOR = ROOT / "cells" / "gmc_integrator.toml"
FILTER = ROOT / "cells" / "gmc_filter.toml"
SIZES = tomllib.loads((ROOT / "sizing" / "sizes.toml").read_text())
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "puddle.toml").read_text())["spec"]}
CASES = ROOT / "tests" / "cases"
INTEGRATOR_RUN = CASES / "gmc_integrator_run_tt_27.txt"
FILTER_RUN = CASES / "gmc_filter_run_tt_27.txt"
TARGETS = (0.295, 0.280)


def devices(path, module):
    return module.netlist_devices(params.read(path))


def gates(found, prefix):
    return sorted((device.drain, device.gate, device.source) for device in found if device.name.startswith(prefix)
                  and "dummy" not in device.name)


# INTEGRATOR CELL
def test_integrator_halves_are_anti_parallel_behind_the_leads():
    found = devices(INTEGRATOR, gmc_integrator)
    plates = {(device.top, device.bottom) for device in found if device.name.startswith("cintg_") and device.top != "vss"}
    assert plates == {("plate_p", "outn"), ("plate_n", "outp")}
    leads = {(device.drain, device.gate, device.source, device.bulk) for device in found
             if device.name.startswith("lead_") and "dummy" not in device.name}
    assert leads == {("plate_p", "lead_g", "outp", "vdd"), ("plate_n", "lead_g", "outn", "vdd")}


def test_integrator_cmfb_senses_its_outputs_and_loads_them():
    found = devices(INTEGRATOR, gmc_integrator)
    sensed = {device.gate for device in found if device.name.startswith("sense_") and "dummy" not in device.name}
    assert sensed == {"outp", "outn", "vcm"}
    loads = {(device.gate, device.source) for device in found if device.name.startswith("cm_load_")}
    assert loads == {("outp", "vss"), ("outn", "vss")}


def test_integrator_ports_are_every_outside_net():
    table = params.read(INTEGRATOR)
    nets = {net for block in gmc_integrator.blocks(table) for net in block.nets.values()}
    assert set(gmc_integrator.ports(table)) <= nets


def test_integrator_sizes_are_the_sized_ones():
    table = params.read(INTEGRATOR)
    capacitors = SIZES["capacitors"]
    assert 2 * table["cintg"]["units_per_half"] == capacitors["cintg_units"]
    assert table["cintg"]["unit_um"] == capacitors["unit_um"]
    assert table["gm"]["pairs"] == [SIZES["pair"]["slave_units"]]
    assert table["lead"]["unit"][0] * table["lead"]["units"] == pytest.approx(SIZES["design"]["lead_width_um"])


def test_integrator_stack_is_the_master_stack_doubled():
    master = params.read(ROOT / "cells" / "gm_cell.toml")
    slave = params.read(INTEGRATOR)["gm"]
    for group in ("fold", "cmfb_load", "pcascode", "ncascode", "sink"):
        assert slave[group]["units"] == 2 * master[group]["units"], group
        assert slave[group]["unit"] == master[group]["unit"], group
    assert slave["tails"] == [2 * master["tails"][0]]


def three_pairs(table):
    table["gm"] = {**table["gm"], "pairs": [4, 4, 2], "tails": [8, 8, 4]}


def no_cintg(table):
    del table["cintg"]


def short_lead(table):
    table["lead"] = {"unit": [4.25], "units": 8}


def spare(table):
    table["spare"] = 1


@pytest.mark.parametrize("change, words", [
    (three_pairs, "one input pair, not 3"),
    (no_cintg, r"\[cintg\] is missing"),
    (short_lead, "lead.unit"),
    (spare, "spare is not a parameter"),
])
def test_integrator_refusals(change, words):
    table = params.read(INTEGRATOR)
    change(table)
    with pytest.raises(gm_cell.GmCellError, match=words):
        gmc_integrator.blocks(table)


# FILTER CELL
def test_filter_loop_is_wired_as_the_biquad():
    found = devices(FILTER, gmc_filter)
    pair_gates = {}
    for device in found:
        if "pair" in device.name and "dummy" not in device.name:
            pair_gates.setdefault(device.name.split("_a")[0].split("_b")[0], set()).add((device.gate, device.drain))
    assert pair_gates["i1_pair1"] == {("inp", "i1_fold_n"), ("inn", "i1_fold_p")}
    assert pair_gates["i1_pair2"] == {("outn", "i1_fold_n"), ("outp", "i1_fold_p")}
    assert pair_gates["i1_pair3"] == {("bp_n", "i1_fold_n"), ("bp_p", "i1_fold_p")}
    assert pair_gates["i2_pair"] == {("bp_p", "i2_fold_n"), ("bp_n", "i2_fold_p")}
    outputs = {device.drain for device in found if device.name.startswith(("i1_ncascode", "i2_ncascode")) and "dummy" not in device.name}
    assert outputs == {"bp_p", "bp_n", "outp", "outn"}


def test_filter_integrators_keep_their_own_nets_and_references():
    table = params.read(FILTER)
    nets = {net for block in gmc_filter.blocks(table) for net in block.nets.values()}
    ports = set(gmc_filter.ports(table))
    assert ports <= nets
    inner = nets - ports
    assert all(net.startswith(("i1_", "i2_")) for net in inner), sorted(net for net in inner if not net.startswith(("i1_", "i2_")))


def test_filter_sizes_set_q_by_the_unit_ratio():
    table = params.read(FILTER)
    pair = SIZES["pair"]
    assert table["first"]["pairs"] == [pair["slave_units"], pair["slave_units"], pair["m3_units"]]
    assert table["first"]["tails"][0] / table["first"]["tails"][2] == pair["slave_units"] / pair["m3_units"]
    assert table["second"]["pairs"] == [pair["slave_units"]]
    assert table["second"] == params.read(INTEGRATOR)["gm"]


def test_filter_refuses_an_integrator_with_the_wrong_pairs():
    table = params.read(FILTER)
    table["second"] = dict(table["first"])
    with pytest.raises(gm_cell.GmCellError, match="3 input pairs, not 1"):
        gmc_filter.blocks(table)


def test_m3_doubled_fault_says_what_it_is_and_doubles_m3_only():
    text = (ROOT / "tests" / "faults" / "m3_doubled.patch").read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    assert "-pairs = [4, 4, 2]\n+pairs = [4, 4, 4]\n" in text
    changed = [line for line in text.splitlines() if line.startswith(("+", "-")) and not line.startswith(("+++", "---"))]
    assert changed == ["-pairs = [4, 4, 2]", "+pairs = [4, 4, 4]"]


# INTEGRATOR POST
NETLIST = """* extracted
.subckt gmc_integrator inp inn outp outn vss
X1 plate_p__label1xt0 outn__label2xt0 cap_cmim l=10u w=10u
X2 plate_n__label3xt0 outp__label4xt0 cap_cmim l=10u w=10u
X3 vss__label5xt0 vss__label5xt1 cap_cmim l=10u w=5u
Cw0 outp__label4xn0 outn__label2xn0 1e-15
Cw1 outp__label4xn1 vss__label5xn0 2e-15
Cw2 plate_n__label3xn0 fold_p__label9xn0 2e-15
Cw3 outn__label2xn1 vss__label5xn1 4f
.ends
"""


def unit_ff(width, length):
    return 150.0 * width * length / 100


def test_netlist_capacitance_counts_the_units_across_and_the_grounded_sides_in_series():
    found = integrator_post.netlist_capacitance(NETLIST, 300.0, unit_of=unit_ff)
    assert found["units"] == 2
    assert found["mim"] == pytest.approx(300.0)
    assert found["across"] == pytest.approx(1.0)
    assert found["series"] == pytest.approx(302 * 306 / 608)


def test_grounded_sides_in_both_orders_give_one_series_value():
    heavier_p = NETLIST.replace("Cw1 outp__label4xn1 vss__label5xn0 2e-15", "Cw1 outp__label4xn1 vss__label5xn0 6e-15")
    heavier_p = heavier_p.replace("Cw2 plate_n__label3xn0 fold_p__label9xn0 2e-15", "")
    heavier_p = heavier_p.replace("Cw3 outn__label2xn1 vss__label5xn1 4f", "Cw3 outn__label2xn1 vss__label5xn1 2f")
    heavier_n = NETLIST.replace("Cw1 outp__label4xn1 vss__label5xn0 2e-15", "Cw1 outp__label4xn1 vss__label5xn0 2e-15")
    heavier_n = heavier_n.replace("Cw2 plate_n__label3xn0 fold_p__label9xn0 2e-15", "")
    heavier_n = heavier_n.replace("Cw3 outn__label2xn1 vss__label5xn1 4f", "Cw3 outn__label2xn1 vss__label5xn1 6f")
    first = integrator_post.netlist_capacitance(heavier_p, 300.0, unit_of=unit_ff)["series"]
    second = integrator_post.netlist_capacitance(heavier_n, 300.0, unit_of=unit_ff)["series"]
    assert first == pytest.approx(second) == pytest.approx(306 * 302 / 608)


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(".ends\n", ""), "no .ends"),
    (NETLIST.replace("gmc_integrator", "other"), "0 .subckt"),
    (NETLIST.replace("cap_cmim l=10u w=10u", "cap_cmim", 1), "no w and l"),
    (NETLIST.replace("Cw0 outp__label4xn0 outn__label2xn0 1e-15", "Cw0 outp__label4xn0 outn__label2xn0 lots"), "can't be read"),
    ("\n".join(line for line in NETLIST.splitlines() if "plate" not in line) + "\n", "no MIM unit"),
])
def test_bad_netlists_fail(text, words):
    with pytest.raises(integrator_post.IntegratorError, match=words):
        integrator_post.netlist_capacitance(text, 300.0, unit_of=unit_ff)


def integrator_log(**changes):
    found = integrator_post.figures(INTEGRATOR_RUN.read_text())
    found.update({f"gmc_integrator_{name}": value for name, value in changes.items()})
    return "".join(f"{name} = {value}\n" for name, value in found.items())


def test_integrator_report_of_the_committed_run():
    lines = dict(integrator_post.report(INTEGRATOR_RUN.read_text(), NETLIST, 300.0, TARGETS))
    gm1 = integrator_post.figures(INTEGRATOR_RUN.read_text())["gmc_integrator_gm1_us"]
    total = lines["gmc_integrator_netlist_cap_ff"]
    assert lines["gmc_integrator_hand_hz"] == pytest.approx(gm1 * 1e-6 / (2 * total * 1e-15) / (2 * math.pi))
    assert lines["gmc_integrator_lag_deg"] == pytest.approx(-90 + 88.177, abs=0.01)


@pytest.mark.parametrize("bound", ["min", "max"])
def test_unity_ratio_just_past_the_row_is_printed_past_it(bound):
    limit = ROWS["gmc_integrator_unity"][bound]
    hand = dict(integrator_post.report(integrator_log(), NETLIST, 300.0, TARGETS))["gmc_integrator_hand_hz"]
    step = 1.001 if bound == "max" else 0.999
    lines = dict(integrator_post.report(integrator_log(unity_hz=hand * limit * step), NETLIST, 300.0, TARGETS))
    assert lines["gmc_integrator_unity_ratio"] == pytest.approx(limit * step)


@pytest.mark.parametrize("bound", ["min", "max"])
def test_lag_just_past_the_row_is_printed_past_it(bound):
    limit = ROWS["gmc_integrator_lag"][bound]
    step = 0.001 if bound == "max" else -0.001
    lines = dict(integrator_post.report(integrator_log(phase_deg=-90 - limit - step), NETLIST, 300.0, TARGETS))
    assert lines["gmc_integrator_lag_deg"] == pytest.approx(limit + step)


@pytest.mark.parametrize("changes, words", [
    ({"phase_deg": 12.0}, "swapped"),
    ({"gm1_us": -3.0}, "not positive"),
    ({"fold_ref_v": 0.95}, "servo"),
    ({"sink_v": 0.31}, "servo"),
])
def test_integrator_bad_figures_fail(changes, words):
    with pytest.raises(integrator_post.IntegratorError, match=words):
        integrator_post.report(integrator_log(**changes), NETLIST, 300.0, TARGETS)


def test_integrator_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    arguments = [str(log), "--cell", str(INTEGRATOR), "--deck", str(ROOT / "benches" / "gmc_integrator.sp")]
    assert integrator_post.main(arguments) == 1
    assert "missing" in capsys.readouterr().err
    log.write_text(INTEGRATOR_RUN.read_text())
    assert integrator_post.main(arguments) == 1
    assert "extracted netlist" in capsys.readouterr().err
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert integrator_post.main(arguments) == 0
    assert "gmc_integrator_unity_ratio = " in capsys.readouterr().out
    log.write_text(INTEGRATOR_RUN.read_text()[:300])
    assert integrator_post.main(arguments) == 1
    assert "gives no" in capsys.readouterr().err


# FILTER POST
FILTER_NETLIST = """.subckt gmc_filter inp inn outp outn bp_p bp_n vss
X1 i1_plate_p__a bp_n__a cap_cmim l=10u w=10u
X2 i1_plate_n__a bp_p__a cap_cmim l=10u w=10u
X3 i2_plate_p__a outn__a cap_cmim l=10u w=10u
X4 i2_plate_n__a outp__a cap_cmim l=10u w=10u
.ends
"""


def response_text(f0=10e6, q=2.0, gain=1.0, bump_db=0.0):
    frequency = np.logspace(5, 8, 601)
    values = filter_post.biquad(frequency, gain, f0, q)
    values = values * 10 ** (bump_db / 20 * np.exp(-np.log(frequency / (2 * f0)) ** 2 / 0.01))
    rows = [" frequency response_real response_imag"] + [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, values)]
    return "\n".join(rows) + "\n"


def filter_log(**changes):
    found = filter_post.figures(FILTER_RUN.read_text())
    found.update({"gmc_filter_f0_hz": 10e6, "gmc_filter_q": 2.0, "gmc_filter_gain": 1.0, "gmc_filter_peak": 2.0})
    found.update({f"gmc_filter_{name}": value for name, value in changes.items()})
    return "".join(f"{name} = {value}\n" for name, value in found.items())


def tone_text(third_db=-45.0, tone=10e6 / 3, periods=3, points=601):
    time = np.linspace(0, periods / tone, points)
    output = 0.1 * np.sin(2 * np.pi * tone * time) + 0.1 * 10 ** (third_db / 20) * np.sin(6 * np.pi * tone * time + 0.3)
    rows = [" time output"] + [f" {a:.10e} {b:.10e}" for a, b in zip(time, output)]
    return "\n".join(rows) + "\n"


def filter_report(text=None, response=None, predicted_ua=5.43, tone=None):
    return dict(filter_post.report(text or filter_log(), response or response_text(), FILTER_NETLIST, 300.0, TARGETS,
                                   predicted_ua, tone or tone_text()))


def test_fit_recovers_an_ideal_biquad_and_its_deviation_is_nil():
    lines = filter_report()
    assert lines["gmc_filter_fit_f0_ratio"] == pytest.approx(1, abs=1e-6)
    assert lines["gmc_filter_fit_q_ratio"] == pytest.approx(1, abs=1e-6)
    assert lines["gmc_filter_deviation_db"] == pytest.approx(0, abs=1e-6)
    assert lines["gmc_filter_gain_db"] == pytest.approx(0, abs=1e-9)


def test_a_bump_at_twice_f0_is_the_deviation():
    lines = filter_report(response=response_text(bump_db=1.2))
    assert lines["gmc_filter_deviation_db"] == pytest.approx(1.2, abs=0.02)


def test_committed_run_against_its_hand_values():
    found = filter_post.figures(FILTER_RUN.read_text())
    lines = dict(filter_post.report(FILTER_RUN.read_text(), response_text(found["gmc_filter_f0_hz"], found["gmc_filter_q"],
                                                                            found["gmc_filter_gain"]),
                                    FILTER_NETLIST, 300.0, TARGETS, 5.43, tone_text()))
    each = (2 * mim_plain.value_ff(10, 10) + 300.0 / 2) * 1e-15
    gm2, gm3, gm4 = (found[f"gmc_filter_gm{k}_us"] * 1e-6 for k in (2, 3, 4))
    assert lines["gmc_filter_hand_f0_mhz"] == pytest.approx(math.sqrt(gm2 * gm4) / (2 * each) / (2 * math.pi) / 1e6)
    assert lines["gmc_filter_hand_q"] == pytest.approx(math.sqrt(gm2 * gm4) / gm3)
    assert lines["gmc_filter_scale_ratio"] == pytest.approx(found["gmc_filter_tail_scale"])


@pytest.mark.parametrize("value", [10.5001e6, 9.4999e6])
def test_f0_just_past_the_row_is_printed_past_it(value):
    lines = filter_report(filter_log(f0_hz=value), response_text(value))
    row = ROWS["gmc_filter_f0"]
    assert lines["gmc_filter_f0_mhz"] == pytest.approx(value / 1e6)
    assert not row["min"] <= lines["gmc_filter_f0_mhz"] <= row["max"]


@pytest.mark.parametrize("value", [2.2002, 1.7998])
def test_q_just_past_the_row_passes_the_post_and_is_read_past_it(value):
    text = filter_log(q=value, peak=value)
    lines = filter_report(text, response_text(q=value))
    assert lines["gmc_filter_fit_q_ratio"] == pytest.approx(1, abs=1e-6)
    row = ROWS["gmc_filter_q"]
    assert not row["min"] <= filter_post.figures(text)["gmc_filter_q"] <= row["max"]


@pytest.mark.parametrize("scale", [0.3999, 2.5001])
def test_tail_just_past_the_row_is_read_past_it(scale):
    text = filter_log(tail_scale=scale)
    filter_report(text)
    found = filter_post.figures(text)["gmc_filter_tail_scale"]
    assert not ROWS["gmc_filter_tail"]["min"] <= found <= ROWS["gmc_filter_tail"]["max"]


def test_deviation_just_past_the_row_is_printed_past_it():
    limit = ROWS["gmc_filter_deviation"]["max"]
    assert filter_report(response=response_text(bump_db=limit * 1.02))["gmc_filter_deviation_db"] > limit


@pytest.mark.parametrize("changes, words", [
    ({"q": 4.0}, "deck's Q"),
    ({"f0_hz": 16e6}, "deck's f0"),
    ({"gm3_us": 0.0}, "not positive"),
    ({"fold_ref_2_v": 0.93}, "servo"),
])
def test_filter_bad_figures_fail(changes, words):
    with pytest.raises(filter_post.FilterError, match=words):
        filter_report(filter_log(**changes))


@pytest.mark.parametrize("third_db", [-45.0, -25.0])
def test_hd3_of_a_tone_with_a_known_third(third_db):
    assert filter_report()["gmc_filter_hd3_db"] == pytest.approx(-45.0, abs=0.2)
    assert filter_post.hd3_db(tone_text(third_db), 10e6 / 3) == pytest.approx(third_db, abs=0.2)


@pytest.mark.parametrize("text, words", [
    (tone_text(points=50), "too few"),
    (tone_text(periods=2.9), "before its 3 periods"),
    (tone_text().replace(" 0.0000000000e+00", " nan?", 1), "not 2 numbers"),
])
def test_bad_tone_runs_fail(text, words):
    with pytest.raises(filter_post.FilterError, match=words):
        filter_post.hd3_db(text, 10e6 / 3)


@pytest.mark.parametrize("text, words", [
    (" frequency response_real response_imag\n 1e5 1 0\n", "too few"),
    (response_text().replace(" 1.0000000000e+05", " garbage", 1), "not 3 numbers"),
    (response_text().replace("\n", " 1\n", 5), "columns"),
])
def test_bad_responses_fail(text, words):
    with pytest.raises(filter_post.FilterError, match=words):
        filter_post.response(text)


def test_filter_command_line(tmp_path, capsys, monkeypatch):
    log = tmp_path / "run.log"
    arguments = [str(log), "--corner", "tt_27", "--cell", str(FILTER), "--deck", str(ROOT / "benches" / "gmc_filter.sp"),
                 "--predictions", str(ROOT / "sizing" / "predictions.csv")]
    log.write_text(filter_log())
    (tmp_path / "cells.spice").write_text(FILTER_NETLIST)
    assert filter_post.main(arguments) == 1
    assert "response" in capsys.readouterr().err
    (tmp_path / filter_post.RESPONSE).write_text(response_text())
    assert filter_post.main(arguments) == 1
    assert "tone run" in capsys.readouterr().err
    (tmp_path / filter_post.TONE).write_text(tone_text())
    assert filter_post.main(arguments) == 0
    assert "gmc_filter_deviation_db = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert filter_post.main(arguments[:1] + arguments[3:]) == 1
    assert "no corner" in capsys.readouterr().err
    log.write_text(filter_log()[:200])
    assert filter_post.main(arguments) == 1
    assert "gives no" in capsys.readouterr().err


# LAYOUT OF A MIM ARRAY AMONG THE STACK
def test_array_buses_come_down_to_metal2_pads_beside_the_left_column():
    from puddle.blocks import gm_cell_layout
    import klayout.db as db
    block = next(block for block in gmc_integrator.blocks(params.read(INTEGRATOR)) if block.name == "cintg")
    drawn = gm_cell_layout.draw_block(block)
    assert drawn.left_only
    rails = {port: box for port, box in drawn.rails}
    assert set(rails) == {"cintgap", "cintgan", "cintgbp", "cintgbn"}
    layout, top = drawn.canvas.layout, drawn.canvas.top
    ring = drawn.ring
    for port, box in rails.items():
        assert not ring.overlaps(box), port
        for cut in ("Via2", "Via3", "Via4"):
            index = layout.find_layer(*gm_cell_layout.kit.layer(f"{cut}.drawing"))
            assert not db.Region(top.shapes(index)).interacting(db.Region(box)).is_empty(), (port, cut)
    tops = [box for port, box in rails.items() if port.endswith("p")]
    assert all(box.left > ring.right for box in tops)
    bottoms = sorted((box for port, box in rails.items() if port.endswith("n")), key=lambda box: -box.right)
    assert all(box.top < ring.bottom for box in bottoms)
    assert bottoms[0].top > bottoms[1].top


def test_integrator_layout_puts_the_array_in_the_left_column():
    from puddle.blocks import gm_cell_layout
    table = params.read(INTEGRATOR)
    drawn = [gm_cell_layout.draw_block(block) for block in gmc_integrator.blocks(table)]
    gm_cell_layout.split(drawn, 20)
    assert next(one for one in drawn if one.block.name == "cintg").column == 0
