import re
import sys

import pytest

from puddle import klvs
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
MATCHED = CASES / "klvs_mirror_tail_match.txt"
MISMATCHED = CASES / "klvs_mirror_tail_mismatch.txt"

HDL21 = """* tiny, written by puddle.netlist with Hdl21
.SUBCKT tiny
+ d g s b p n

xm0
+ d g s b
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1'

xm1
+ b g d b
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1'

xr0
+ p n b
+ rppd
+ w='1u' l='4u' m='1'

xc0
+ p n
+ cap_cmim
+ w='6.99u' l='6.99u' m='1'

.ENDS
"""

# LVSDB EXCERPT
CROSS_REFERENCE = """Z(
 X(mirror_tail MIRROR_TAIL 1
  L(
   M(W B('Matching nets $3 vs. D1 from an ambiguous group of nets'))
   M(E B('Port mismatch \\'$1\\' vs. \\'B\\''))
   M(E B('Port mismatch \\'$6\\' vs. \\'G\\''))
  )
 )
)
"""


def cell_inputs(tmp_path, cell="tiny", netlist=HDL21):
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "netlist").mkdir()
    (build / "gds" / f"{cell}.gds").write_bytes(b"layout")
    (build / "netlist" / f"{cell}.spice").write_text(netlist)
    return build


def fake(code):
    return [sys.executable, "-c", code]


# NETLIST TO CDL

def test_kit_devices_become_elements():
    lines = [line for line in klvs.to_cdl(HDL21).splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".SUBCKT tiny d g s b p n",
        "Mm0 d g s b sg13_lv_nmos w=0.6u l=1u ng=1 m=1",
        "Mm1 b g d b sg13_lv_pmos w=4u l=2u ng=1 m=1",
        "Rr0 p n b rppd w=1u l=4u m=1",
        "Cc0 p n cap_cmim w=6.99u l=6.99u m=1",
        ".ENDS",
    ]


def test_instances_of_defined_subcircuits_stay():
    text = HDL21 + ".SUBCKT outer a b\nxinner a a a b a b tiny\n.ENDS\n"
    assert "xinner a a a b a b tiny" in klvs.to_cdl(text).splitlines()


@pytest.mark.parametrize("text, message", [
    (".SUBCKT top a\nxq0 a a a npn13G2 Nx=1\n.ENDS\n", "neither a kit device"),
    (".SUBCKT top a b\nxm0 a a b sg13_lv_nmos w=1u l=1u\n.ENDS\n", "3 nodes, not 4"),
    (".SUBCKT top a b\nxr0 a b b b rppd w=1u l=4u\n.ENDS\n", "4 nodes, not 3"),
    (".SUBCKT top a b\nxm0 a a b b sg13_lv_nmos w='1u l=1u\n.ENDS\n", "can't be read"),
    ("xm0 a a b b sg13_lv_nmos w=1u l=1u\n", "no .SUBCKT"),
    ("+ a b\n.SUBCKT top a b\n.ENDS\n", "follows no statement"),
])
def test_garbled_netlists_are_refused(text, message):
    with pytest.raises(klvs.KlvsError, match=re.escape(message)):
        klvs.to_cdl(text)


def test_every_built_netlist_converts():
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    assert netlists
    for path in netlists:
        text = path.read_text()
        cdl = klvs.to_cdl(text)
        assert len(re.findall(r"(?m)^[MRC]\S+ ", cdl)) == len(re.findall(r"(?m)^x", text)), path.name
        assert not re.search(r"(?m)^x", cdl), path.name


# VERDICT

def test_matched_report():
    assert klvs.read_verdict(MATCHED).matched


def test_mismatched_report_gives_the_deck_errors(tmp_path):
    lvsdb = tmp_path / "mirror_tail.lvsdb"
    lvsdb.write_text(CROSS_REFERENCE)
    verdict = klvs.read_verdict(MISMATCHED, lvsdb)
    assert not verdict.matched
    assert verdict.reasons == ["Port mismatch '$1' vs. 'B'", "Port mismatch '$6' vs. 'G'"]


def test_mismatched_report_without_database_points_at_the_log():
    verdict = klvs.read_verdict(MISMATCHED)
    assert not verdict.matched
    assert verdict.reasons == [f"see {MISMATCHED}"]


def test_empty_report_fails(tmp_path):
    log = tmp_path / "tiny.log"
    log.write_text("")
    with pytest.raises(klvs.KlvsError, match="no verdict"):
        klvs.read_verdict(log)


def test_cut_report_fails(tmp_path):
    log = tmp_path / "tiny.log"
    log.write_text("".join(MATCHED.read_text().splitlines(keepends=True)[:-4]))
    with pytest.raises(klvs.KlvsError, match="no verdict"):
        klvs.read_verdict(log)


def test_report_with_both_verdicts_fails(tmp_path):
    log = tmp_path / "tiny.log"
    log.write_text(MATCHED.read_text() + MISMATCHED.read_text())
    with pytest.raises(klvs.KlvsError, match="1 match and 1 mismatch"):
        klvs.read_verdict(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(klvs.KlvsError, match="no deck log"):
        klvs.read_verdict(tmp_path / "tiny.log")


# RUN

def test_run_reads_the_verdict_of_its_own_folder(tmp_path):
    build = cell_inputs(tmp_path)
    writes_match = fake(f"import shutil; shutil.copy({str(MATCHED)!r}, 'tiny.log')")
    result = klvs.check_cell("tiny", build, command=writes_match)
    assert result.verdict == "match"
    assert (build / "klvs" / "tiny" / "tiny.cdl").is_file()


def test_stale_report_is_not_read_again(tmp_path):
    build = cell_inputs(tmp_path)
    stale = build / "klvs" / "tiny"
    stale.mkdir(parents=True)
    (stale / "tiny.log").write_text(MATCHED.read_text())
    result = klvs.check_cell("tiny", build, command=fake("pass"))
    assert result.verdict == "error"
    assert "no deck log" in result.reasons[0]


def test_crash_fails(tmp_path):
    build = cell_inputs(tmp_path)
    writes_match_then_crashes = fake(f"import shutil, sys; shutil.copy({str(MATCHED)!r}, 'tiny.log'); sys.exit(3)")
    result = klvs.check_cell("tiny", build, command=writes_match_then_crashes)
    assert result.verdict == "error"
    assert "exited with 3" in result.reasons[0]


def test_run_just_past_the_limit_fails(tmp_path):
    build = cell_inputs(tmp_path)
    result = klvs.check_cell("tiny", build, timeout=0.5, command=fake("import time; time.sleep(0.8)"))
    assert result.verdict == "error"
    assert "timed out after 0.5 s" in result.reasons[0]


def test_run_that_cannot_start_fails(tmp_path):
    build = cell_inputs(tmp_path)
    result = klvs.check_cell("tiny", build, command=[str(tmp_path / "no_such_program")])
    assert result.verdict == "error"
    assert "can't start" in result.reasons[0]


def test_missing_layout_fails(tmp_path):
    build = cell_inputs(tmp_path)
    (build / "gds" / "tiny.gds").unlink()
    result = klvs.check_cell("tiny", build, command=fake("pass"))
    assert result.verdict == "error"
    assert "no layout" in result.reasons[0]


def test_garbled_netlist_fails_the_cell(tmp_path):
    build = cell_inputs(tmp_path, netlist=".SUBCKT tiny a\nxq0 a a a npn13G2\n.ENDS\n")
    result = klvs.check_cell("tiny", build, command=fake("pass"))
    assert result.verdict == "error"


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(klvs.KlvsError, match="klayout is not on PATH"):
        klvs.deck()


@pytest.mark.parametrize("verdicts, expected", [
    ([], False),
    (["match", "match"], True),
    (["match", "mismatch"], False),
    (["mismatch", "match"], False),
    (["error", "match"], False),
    (["match", "error"], False),
])
def test_every_cell_must_match(verdicts, expected):
    results = [klvs.Result(f"cell{index}", verdict, 1.0) for index, verdict in enumerate(verdicts)]
    assert klvs.passed(results) is expected


def test_no_cells_fails():
    assert klvs.main([]) == 1
