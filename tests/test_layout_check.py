import os
import subprocess
import sys

import pytest

from puddle import layout_check
from tests import helpers
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
REAL = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))


# HELPERS
@pytest.fixture(scope="module")
def cases():
    helpers.write_layout_cases(CASES)
    return CASES


def run(capsys, folder, *cells):
    code = layout_check.main([*cells, "--gds", str(folder), "--intent", str(folder)])
    return code, capsys.readouterr().out.splitlines()


def worst(lines):
    assert lines[-1].startswith("layout check: worst group ")
    return lines[-1]


# REAL CELLS
def test_real_cells_pass(capsys):
    code = layout_check.main([*REAL, "--gds", str(ROOT / "build" / "gds"), "--intent", str(ROOT / "cells")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, "\n".join(lines)
    assert len(lines) == len(REAL) + 1
    for cell, line in zip(REAL, lines):
        assert line.startswith(f"{cell} ") and line.endswith(": PASS")
    assert worst(lines).endswith(": PASS")


def test_command_line_runs_from_the_root():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "puddle.layout_check", "cc_pair_master", "rstring16"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].endswith(": PASS")


def test_cases_are_drawn_the_same_each_time(cases, tmp_path):
    helpers.write_layout_cases(tmp_path)
    for path in tmp_path.iterdir():
        assert (cases / path.name).read_bytes() == path.read_bytes(), path.name


# PLANTED CASES
# Each case is a cell of tests/cases; the text is what the failing line must hold.
PLANTED = [
    ("row_good", None),
    ("centroid_on_grid", None),
    ("centroid_past_grid", "pair centroid: member centroids differ by 6.0 nm, over one grid of 5 nm"),
    ("centroid_two_grids", "pair centroid: member centroids differ by 10.0 nm"),
    ("dummy_missing", "pair dummy: row 1 of 1 (y 300 nm) right end: no device beyond"),
    ("dummy_far", "pair dummy: row 1 of 1 (y 300 nm) right end: the nearest dummy is 3000 nm from the last member, past one pitch of 1500 nm"),
    ("dummy_size_at_grid", None),
    ("dummy_size_past_grid", "pair dummy: row 1 of 1 (y 300 nm) right end: a dummy of 210 by 600 nm is not the size of the member beside it"),
    ("ring_missing", "pair ring: no ptap ring"),
    ("ring_ntap", "pair ring: no ptap ring"),
    ("ring_gap", "pair ring: the ptap ring is open"),
    ("ring_notch", None),
    ("ring_wrong_net", "pair ring: the ptap ring is on net vdd, not b"),
    ("side_bare", "pair contacts: the top side of the ptap ring has no contact"),
    ("side_bare_left", "pair contacts: the left side of the ptap ring has no contact"),
    ("side_single", None),
    ("stretch_at_limit", None),
    ("stretch_past_limit", "pair contacts: the bottom side of the ptap ring has 2.005 um without a contact, over 2 um"),
    ("stray_between", "pair stray: row 1 of 1 (y 300 nm) holds mos at x 5000 nm, y 300 nm (gate gx, diffusion s/dx), neither"),
    ("member_short", "pair member: member b on gb has 2 units in the GDS, 3 in the intent"),
    ("member_absent", "pair member: member c on gc is not in the GDS"),
    ("mim_good", None),
    ("mim_corner_missing", "caps dummy: site 4, 4 from the lower left of 4 by 4 on the array's edge holds no device"),
    ("mim_edge_missing", "caps dummy: site 1, 3 from the lower left of 4 by 4 on the array's edge holds no device"),
]


@pytest.mark.parametrize("cell, text", PLANTED, ids=[cell for cell, _ in PLANTED])
def test_planted_case(cases, capsys, cell, text):
    code, lines = run(capsys, cases, cell)
    if text is None:
        assert code == 0, "\n".join(lines)
        assert worst(lines).endswith(": PASS")
        assert not any(line.startswith("FAIL") for line in lines)
    else:
        assert code == 1
        assert f"FAIL {cell} {text}" in "\n".join(lines)
        assert worst(lines).endswith(": FAIL")


def test_centroid_spread_is_printed(cases, capsys):
    _, lines = run(capsys, cases, "centroid_on_grid", "centroid_past_grid")
    assert "centroid_on_grid pair: centroid spread 5.0 nm" in lines[0]
    assert "centroid_past_grid pair: centroid spread 6.0 nm" in lines[1]


def test_capacitor_plates_are_read_up_the_stack(cases):
    cell = layout_check.open_cell(cases / "mim_good.gds", "mim_good")
    plates = sorted(device.nets["plates"] for device in layout_check.find_devices(cell, "mim"))
    assert plates == sorted([("c1p", "c1n")] * 2 + [("c2p", "c2n")] * 2 + [("b", "b")] * 12)


# WORST GROUP
@pytest.mark.parametrize("cell", ["twin_pass_lr", "twin_pass_rl"])
def test_worst_passing_group_is_the_larger_spread(cases, capsys, cell):
    code, lines = run(capsys, cases, cell)
    assert code == 0
    assert worst(lines).startswith(f"layout check: worst group {cell} right (0 failed, centroid spread 5.0 nm)")


@pytest.mark.parametrize("cell", ["twin_fail_lr", "twin_fail_rl"])
def test_worst_failing_group_has_more_failures(cases, capsys, cell):
    code, lines = run(capsys, cases, cell)
    assert code == 1
    assert worst(lines) == f"layout check: worst group {cell} right (2 failed, centroid spread 0.0 nm): FAIL"


@pytest.mark.parametrize("order", [["row_good", "centroid_on_grid"], ["centroid_on_grid", "row_good"]])
def test_worst_of_passing_cells(cases, capsys, order):
    code, lines = run(capsys, cases, *order)
    assert code == 0
    assert "worst group centroid_on_grid pair" in worst(lines)


@pytest.mark.parametrize("order", [["dummy_missing", "side_bare"], ["side_bare", "dummy_missing"]])
def test_worst_of_failing_cells(cases, capsys, order):
    code, lines = run(capsys, cases, *order)
    assert code == 1
    assert "worst group side_bare pair (2 failed" in worst(lines)


def test_one_failing_cell_fails_the_run(cases, capsys):
    code, lines = run(capsys, cases, "row_good", "dummy_missing", "mim_good")
    assert code == 1
    assert worst(lines).endswith(": FAIL")


# INPUTS THAT MUST FAIL
MISSING = [
    ("garbled", "input", "garbled.intent:4: member b needs a whole count of units of at least 1, not two"),
    ("nocell", "cell", "unknown cell: neither"),
    ("no_gds", "input", "no_gds.gds is missing"),
    ("no_intent", "input", "no_intent.intent is missing"),
]


@pytest.mark.parametrize("cell, rule, text", MISSING, ids=[cell for cell, _, _ in MISSING])
def test_bad_input_fails(cases, capsys, cell, rule, text):
    code, lines = run(capsys, cases, cell)
    assert code == 1
    assert lines[0] == f"{cell}: not checked: FAIL"
    assert lines[1].startswith(f"FAIL {cell} {rule}: ") and text in lines[1]
    assert worst(lines) == f"layout check: worst group {cell} (1 failed, {rule}): FAIL"


def test_bad_input_is_worse_than_a_failing_group(cases, capsys):
    _, lines = run(capsys, cases, "side_bare", "no_gds")
    assert "worst group no_gds (1 failed" in worst(lines)


def test_gds_without_the_cell_fails(cases, capsys, tmp_path):
    (tmp_path / "other.gds").write_bytes((cases / "row_good.gds").read_bytes())
    (tmp_path / "other.intent").write_text(helpers.PAIR_INTENT)
    code, lines = run(capsys, tmp_path, "other")
    assert code == 1
    assert lines[1].startswith("FAIL other input: layout ") and "has no cell other" in lines[1]


def test_unreadable_gds_fails(capsys, tmp_path):
    (tmp_path / "broken.gds").write_bytes(b"not a stream file")
    (tmp_path / "broken.intent").write_text(helpers.PAIR_INTENT)
    code, lines = run(capsys, tmp_path, "broken")
    assert code == 1
    assert lines[1].startswith("FAIL broken input: layout ") and "can't be read" in lines[1]


def test_crash_fails(cases, capsys, monkeypatch):
    def broken(cell, kind):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(layout_check, "find_devices", broken)
    code, lines = run(capsys, cases, "row_good")
    assert code == 1
    assert lines[1] == "FAIL row_good crash: ZeroDivisionError: planted"


# INTENT SYNTAX
GROUP = helpers.PAIR_INTENT
BAD_INTENT = [
    ("", "names no group"),
    ("# only a comment\n", "names no group"),
    ("device mos gate\n" + GROUP, "comes before any group line"),
    (GROUP + "colour blue\n", "'colour blue' is not understood"),
    (GROUP.replace("device mos gate", "device mos source"), "device mos source is none of"),
    (GROUP.replace("device mos gate", "device bjt gate"), "device bjt gate is none of"),
    (GROUP.replace("member a ga 2", "member a ga 2 3"), "expected member NAME NET UNITS"),
    (GROUP.replace("member a ga 2", "member a ga 0"), "not 0"),
    (GROUP.replace("member a ga 2", "member a ga/gb 2"), "needs one net, not ga/gb"),
    (GROUP.replace("member b gb 2", "member a gc 2"), "member a on gc repeats member a on ga"),
    (GROUP.replace("member b gb 2", "member b ga 2"), "member b on ga repeats member a on ga"),
    (GROUP.replace("ring ptap b", "ring deepn b"), "ring deepn is none of"),
    (GROUP.replace("ring ptap b\n", ""), "has no ring line"),
    (GROUP.replace("dummy b\n", ""), "has no dummy line"),
    (GROUP.replace("pattern rows common-centroid\n", ""), "has no pattern line"),
    (GROUP.replace("device mos gate\n", ""), "comes before the group's device line"),
    ("group pair\ndevice mos gate\ndummy b\npattern rows\nring ptap b\n", "has no member line"),
    (GROUP.replace("pattern rows common-centroid", "pattern rows centroid"), "is not pattern rows or array"),
    (GROUP.replace("pattern rows common-centroid", "pattern spiral"), "is not pattern rows or array"),
    (GROUP + "dummy b\n", "has a second dummy line"),
    (GROUP + "pattern rows\n", "has a second pattern line"),
    (GROUP.replace("dummy b", "dummy ga"), "dummy net ga on a member"),
    (GROUP + GROUP, "group pair is named twice"),
    (GROUP.replace("group pair", "group"), "expected group NAME"),
    (GROUP.replace("member a ga 2", "member a g,a 2"), "'g,a' is not a net or group name"),
    ("group string\ndevice rppd ends\nmember u0 t0 1\n", "needs two nets joined by /, not t0"),
    ("group caps\ndevice mim plates\nmember c1 c1p/c1n/c1x 1\n", "needs two nets joined by /"),
]


@pytest.mark.parametrize("text, words", BAD_INTENT)
def test_bad_intent_is_refused(tmp_path, text, words):
    path = tmp_path / "cell.intent"
    path.write_text(text)
    with pytest.raises(layout_check.CheckError) as raised:
        layout_check.read_intent(path)
    assert words in str(raised.value)
    assert str(path) in str(raised.value)


def test_binary_intent_is_refused(tmp_path):
    path = tmp_path / "cell.intent"
    path.write_bytes(b"\xff\xfe\x00group")
    with pytest.raises(layout_check.CheckError, match="is not text"):
        layout_check.read_intent(path)


def test_intent_reads_every_keyword(tmp_path):
    path = tmp_path / "cell.intent"
    path.write_text("# caps\n\ngroup caps   # the array\ndevice mim plates\nmember c1 c1p/c1n 4\nmember c2 c2p/c2n 4\n"
                    "dummy b\npattern array common-centroid\nring ntap vdd\n")
    [group] = layout_check.read_intent(path)
    assert (group.name, group.device, group.role, group.dummy) == ("caps", "mim", "plates", "b")
    assert (group.shape, group.centroid, group.ring, group.ring_net) == ("array", True, "ntap", "vdd")
    assert [(member.name, member.nets, member.units) for member in group.members] == [
        ("c1", ("c1p", "c1n"), 4), ("c2", ("c2p", "c2n"), 4)]


@pytest.mark.parametrize("cell", REAL)
def test_real_intent_files_read(cell):
    assert layout_check.read_intent(ROOT / "cells" / f"{cell}.intent")
