import os
import shutil
import subprocess

import pytest

from puddle import circuit, netlist_jinja, params, schematic
from tests import helpers
from tests.conftest import ROOT
from tests.test_klvs import HDL21

CELLS = sorted((ROOT / "cells").glob("*.toml"))
HDL21_CASES = ROOT / "tests" / "cases" / "hdl21"
HDL21_DONE = ROOT / ".venv-hdl21" / "done"
WRITERS = {"hdl21": "written by puddle.netlist with Hdl21", "jinja2": "written by puddle.netlist_jinja with Jinja2"}

# The netlist of the KLayout LVS tests, under a bare title
TINY = "* tiny\n" + HDL21.split("\n", 1)[1]

# Instances reordered and renamed, one line each, sizes in other units and unquoted, the kit's defaults left out
TINY_REWRITTEN = """.subckt TINY d g s b p n
xc9 p n cap_cmim w=6990n l=6.99e-6
xr9 p n b rppd w=1u l=4000n m=1
xm8 b g d b sg13_lv_pmos w=4u l=2u
xm9 D G S B sg13_lv_nmos w=600n l=1u ng=1 m=1
.ends
"""

UNEQUAL = {
    "width": ("w='0.6u'", "w='0.605u'"),
    "length": ("w='4u' l='2u'", "w='4u' l='2.005u'"),
    "fingers": ("w='0.6u' l='1u' ng='1'", "w='0.6u' l='1u' ng='2'"),
    "multiplier": ("l='4u' m='1'", "l='4u' m='2'"),
    "model": ("+ sg13_lv_pmos", "+ sg13_lv_nmos"),
    "drain-and-source": ("+ d g s b\n", "+ s g d b\n"),
    "net": ("+ p n b\n", "+ p b b\n"),
    "device-missing": ("xc0\n+ p n\n+ cap_cmim\n+ w='6.99u' l='6.99u' m='1'\n", ""),
    "device-extra": ("xr0\n", "xr1\n+ p n b\n+ rppd\n+ w='1u' l='4u' m='1'\n\nxr0\n"),
    "port-order": ("+ d g s b p n\n", "+ g d s b p n\n"),
    "port-missing": ("+ d g s b p n\n", "+ d g s b p\n"),
    "name": (".SUBCKT tiny", ".SUBCKT tinier"),
}

GARBLED = {
    "empty": "",
    "title-only": "* tiny\n",
    "no-ends": TINY.replace(".ENDS\n", ""),
    "cut-in-half": TINY[:len(TINY) // 2],
    "instance-cut": TINY.replace("+ cap_cmim\n+ w='6.99u' l='6.99u' m='1'\n", ""),
    "model-not-compared": TINY.replace("+ rppd", "+ sg13_hv_nmos"),
    "nets-short": TINY.replace("+ p n b\n", "+ p n\n"),
    "size-unread": TINY.replace("w='1u'", "w='1x'"),
    "size-empty": TINY.replace("w='1u'", "w=''"),
    "width-missing": TINY.replace("+ w='6.99u' l='6.99u'", "+ l='6.99u'"),
    "parameter-unknown": TINY.replace("ng='1' m='1'\n\nxm1", "ng='1' m='1' nf='2'\n\nxm1"),
    "parameter-twice": TINY.replace("l='4u' m='1'", "l='4u' l='4u' m='1'"),
    "no-instance": TINY.replace("xr0\n", "rr0\n"),
    "name-twice": TINY.replace("xr0\n", "xm0\n"),
    "port-twice": TINY.replace("+ d g s b p n\n", "+ d g s b p p\n"),
    "leading-continuation": "+ d g s b\n" + TINY,
    "include": TINY.replace("xm0\n", ".include models.lib\nxm0\n"),
}


def replaced(old, new):
    assert TINY.count(old) == 1
    return TINY.replace(old, new)


# COMPARER
def test_same_circuit_written_otherwise_is_equal():
    assert circuit.differences(circuit.read(TINY), circuit.read(TINY_REWRITTEN)) == []
    assert circuit.differences(circuit.read(TINY_REWRITTEN), circuit.read(TINY)) == []


@pytest.mark.parametrize("change", UNEQUAL)
def test_unequal_circuits_differ_in_both_orders(change):
    original, changed = circuit.read(TINY), circuit.read(replaced(*UNEQUAL[change]))
    assert circuit.differences(original, changed)
    assert circuit.differences(changed, original)


def test_a_missing_device_is_named():
    original, short = circuit.read(TINY), circuit.read(replaced(*UNEQUAL["device-missing"]))
    assert circuit.differences(original, short) == ["missing 1 x cap_cmim p n w=6.99u l=6.99u m=1"]
    assert circuit.differences(short, original) == ["extra 1 x cap_cmim p n w=6.99u l=6.99u m=1"]


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED)
def test_garbled_netlist_is_refused(text):
    with pytest.raises(circuit.CircuitError):
        circuit.read(text)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(circuit.CircuitError, match="no netlist"):
        circuit.read_file(tmp_path / "tiny.spice")


# JINJA2 AGAINST HDL21
def test_every_cell_has_one_hdl21_case():
    assert sorted(path.stem for path in HDL21_CASES.glob("*.spice")) == [cell.stem for cell in CELLS]


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_hdl21_case_is_written_by_hdl21(cell):
    assert (HDL21_CASES / f"{cell.stem}.spice").read_text().split("\n")[0] == f"* {cell.stem}, {WRITERS['hdl21']}"


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_jinja2_writes_hdl21s_circuit(cell):
    expected = circuit.read_file(HDL21_CASES / f"{cell.stem}.spice")
    found = circuit.read(netlist_jinja.text(params.read(cell)))
    assert found.devices
    assert circuit.differences(expected, found) == []


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_built_netlist_is_hdl21s_circuit(cell):
    built = ROOT / "build" / "netlist" / f"{cell.stem}.spice"
    assert built.read_text().split("\n")[0] == f"* {cell.stem}, {WRITERS[helpers.netlister()]}"
    assert circuit.differences(circuit.read_file(HDL21_CASES / f"{cell.stem}.spice"), circuit.read_file(built)) == []


@pytest.fixture(scope="module")
def fresh_hdl21(tmp_path_factory):
    if not HDL21_DONE.is_file() and helpers.netlister() != "hdl21":
        pytest.skip("the Hdl21 path was not made here, so its committed netlists are not rebuilt")
    folder = tmp_path_factory.mktemp("hdl21")
    for cell in CELLS:
        done = subprocess.run([*helpers.NETLIST_COMMANDS["hdl21"], str(cell), str(folder / f"{cell.stem}.spice")],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    return folder


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_hdl21_case_equals_a_fresh_hdl21_netlist(fresh_hdl21, cell):
    assert (HDL21_CASES / f"{cell.stem}.spice").read_text() == (fresh_hdl21 / f"{cell.stem}.spice").read_text()


# REFUSALS
@pytest.mark.parametrize("table", [
    pytest.param({"name": "tiny", "generator": "nokit"}, id="generator-unknown"),
    pytest.param({"name": "tiny"}, id="generator-missing"),
])
def test_jinja2_refuses_a_bad_cell_and_writes_nothing(tmp_path, capsys, table):
    source = tmp_path / "tiny.toml"
    source.write_text(helpers.toml_text(table))
    spice = tmp_path / "out" / "tiny.spice"
    assert schematic.main("python -m puddle.netlist_jinja", netlist_jinja.text, [str(source), str(spice)]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not spice.exists()


# CHOICE BY MAKE
# A stand-in for PYTHON3: -m venv makes a venv whose python is this script, and -m pip fails as pip does
# for hdl21 on Python 3.13 unless the file PIP_FAILS names holds no. Each pip run is counted in PIP_RUNS.
STAND_IN = """#!/bin/sh
case "$1 $2" in
"-m venv") mkdir -p "$3/bin" && cp "$0" "$3/bin/python" ;;
"-m pip") echo run >> "$PIP_RUNS"; [ "$(cat "$PIP_FAILS")" = no ] || { echo "ERROR: No matching distribution found for hdl21==7.0.0"; exit 1; } ;;
*) echo "Python 3.13.5" ;;
esac
"""


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for name in ("requirements.txt", "requirements-hdl21.txt"):
        (tmp_path / name).write_text("")
        os.utime(tmp_path / name, (946684800, 946684800))
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / "done").write_text("")
    python = tmp_path / "python3"
    python.write_text(STAND_IN)
    python.chmod(0o755)
    return tmp_path


def choose(project, netlister, pip_fails):
    (project / "pip_fails").write_text("yes" if pip_fails else "no")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE") and key != "NETLISTER"}
    environment.update(PIP_FAILS=str(project / "pip_fails"), PIP_RUNS=str(project / "pip_runs"))
    done = subprocess.run(["make", "--no-print-directory", "build/netlister", f"NETLISTER={netlister}", f"PYTHON3={project / 'python3'}"],
                          cwd=project, env=environment, capture_output=True, text=True)
    chosen = project / "build" / "netlister"
    return done.returncode, done.stdout + done.stderr, chosen.read_text().strip() if chosen.is_file() else None


def pip_runs(project):
    path = project / "pip_runs"
    return len(path.read_text().split()) if path.is_file() else 0


def test_auto_takes_hdl21_when_its_venv_is_made(project):
    code, output, chosen = choose(project, "auto", pip_fails=False)
    assert (code, chosen) == (0, "hdl21")
    assert "netlists: Hdl21 in .venv-hdl21" in output
    assert not (project / "build" / "hdl21-venv.log").exists()


def test_auto_takes_jinja2_when_the_hdl21_venv_fails_and_does_not_retry(project):
    code, output, chosen = choose(project, "auto", pip_fails=True)
    assert (code, chosen) == (0, "jinja2")
    assert "No matching distribution found for hdl21" in output and "so Jinja2 in .venv writes them" in output
    assert pip_runs(project) == 1

    code, output, chosen = choose(project, "auto", pip_fails=True)
    assert (code, chosen) == (0, "jinja2")
    assert "failed with" in output and "before" in output
    assert pip_runs(project) == 1


def test_auto_tries_hdl21_again_once_its_log_is_removed(project):
    choose(project, "auto", pip_fails=True)
    (project / "build" / "hdl21-venv.log").unlink()
    code, output, chosen = choose(project, "auto", pip_fails=False)
    assert (code, chosen) == (0, "hdl21")


def test_forced_hdl21_fails_when_its_venv_fails(project):
    code, output, chosen = choose(project, "hdl21", pip_fails=True)
    assert code != 0 and chosen is None
    assert "NETLISTER=hdl21, but the Hdl21 venv can't be made" in output


def test_forced_jinja2_is_taken_when_hdl21_could_be_made(project):
    code, output, chosen = choose(project, "jinja2", pip_fails=False)
    assert (code, chosen) == (0, "jinja2")
    assert "forced by NETLISTER=jinja2" in output
    assert pip_runs(project) == 0


def test_path_follows_the_variable_both_ways(project):
    assert choose(project, "jinja2", pip_fails=False)[2] == "jinja2"
    assert choose(project, "hdl21", pip_fails=False)[2] == "hdl21"
    assert choose(project, "jinja2", pip_fails=False)[2] == "jinja2"


def test_unknown_netlister_is_refused(project):
    code, output, chosen = choose(project, "nokit", pip_fails=False)
    assert code != 0 and chosen is None
    assert "NETLISTER=nokit is none of auto, hdl21 and jinja2" in output
