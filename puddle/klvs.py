import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

DEVICES = {"sg13_lv_nmos": ("M", 4), "sg13_lv_pmos": ("M", 4), "rppd": ("R", 3), "cap_cmim": ("C", 2)}
PARAMETER = re.compile(r"^(\w+)=(?:'([^'\s]+)'|([^'\s]+))$")
MATCH = re.compile(r"INFO : Congratulations! Netlists match\.")
MISMATCH = re.compile(r"ERROR : Netlists don't match")
ERROR_MESSAGE = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")
TIMEOUT_SECONDS = 900


class KlvsError(RuntimeError):
    pass


@dataclass
class Verdict:
    matched: bool
    reasons: list = field(default_factory=list)


@dataclass
class Result:
    cell: str
    verdict: str
    seconds: float
    reasons: list = field(default_factory=list)


# NETLIST TO CDL

def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1].startswith("*") or not joined[-1]:
                raise KlvsError(f"continuation line {stripped!r} follows no statement")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def to_cdl(text):
    """Kit devices, which Hdl21 writes as X instances, become the M, R and C elements that the kit's LVS reader takes."""
    lines = statements(text)
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if not defined:
        raise KlvsError("the netlist has no .SUBCKT")

    converted = []
    for line in lines:
        if not line.lower().startswith("x"):
            converted.append(line)
            continue
        fields = line.split()
        nodes = [word for word in fields[1:] if "=" not in word]
        settings = [word for word in fields[1:] if "=" in word]
        if not nodes:
            raise KlvsError(f"instance {fields[0]} names no subcircuit")
        model = nodes.pop()
        if model.lower() in defined:
            converted.append(line)
            continue
        if model.lower() not in DEVICES:
            raise KlvsError(f"instance {fields[0]} is of {model}, which is neither a kit device we convert nor defined here")
        prefix, terminals = DEVICES[model.lower()]
        if len(nodes) != terminals:
            raise KlvsError(f"instance {fields[0]} of {model} has {len(nodes)} nodes, not {terminals}")
        values = []
        for setting in settings:
            found = PARAMETER.match(setting)
            if not found:
                raise KlvsError(f"instance {fields[0]}: parameter {setting!r} can't be read")
            values.append(f"{found.group(1)}={found.group(2) or found.group(3)}")
        converted.append(" ".join([prefix + fields[0][1:], *nodes, model, *values]))
    return "\n".join(converted) + "\n"


# VERDICT

def read_verdict(log, lvsdb=None):
    log = Path(log)
    if not log.is_file():
        raise KlvsError(f"no deck log {log}")
    text = log.read_text(errors="replace")
    matches = len(MATCH.findall(text))
    mismatches = len(MISMATCH.findall(text))
    if matches + mismatches == 0:
        raise KlvsError(f"{log} holds no verdict")
    if matches + mismatches > 1:
        raise KlvsError(f"{log} holds {matches} match and {mismatches} mismatch verdicts")
    if matches:
        return Verdict(True)

    reasons = []
    if lvsdb is not None and Path(lvsdb).is_file():
        found = ERROR_MESSAGE.findall(Path(lvsdb).read_text(errors="replace"))
        reasons = [message.replace("\\'", "'") for message in found]
    return Verdict(False, reasons or [f"see {log}"])


# RUN

def deck():
    script = kit.klayout_folder() / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise KlvsError(f"the kit's LVS script {script} is missing")
    if shutil.which("klayout") is None:
        raise KlvsError("klayout is not on PATH, and run_lvs.py runs the deck with klayout -b")
    return script


def lvs_command(script, cell, layout, cdl, folder):
    return [sys.executable, str(script), f"--layout={layout}", f"--netlist={cdl}", f"--run_dir={folder}",
            f"--topcell={cell}", "--run_mode=deep"]


def run(command, folder, timeout):
    # The deck runs in a klayout child of run_lvs.py, so a time-out ends the whole process group.
    with open(folder / "run_lvs.out", "w") as output:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise KlvsError(f"run_lvs.py can't start: {error}") from None
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise KlvsError(f"timed out after {timeout} s") from None
    if code != 0:
        raise KlvsError(f"run_lvs.py exited with {code}, see {folder / 'run_lvs.out'}")


def check_cell(cell, build, timeout=TIMEOUT_SECONDS, command=None):
    layout = (build / "gds" / f"{cell}.gds").resolve()
    netlist = (build / "netlist" / f"{cell}.spice").resolve()
    folder = (build / "klvs" / cell).resolve()
    start = time.monotonic()
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        if not layout.is_file():
            raise KlvsError(f"no layout {layout}")
        if not netlist.is_file():
            raise KlvsError(f"no netlist {netlist}")
        cdl = folder / f"{cell}.cdl"
        cdl.write_text(to_cdl(netlist.read_text()))

        if command is None:
            command = lvs_command(deck(), cell, layout, cdl, folder)
        run(command, folder, timeout)
        verdict = read_verdict(folder / f"{cell}.log", folder / f"{cell}.lvsdb")
    except (KlvsError, kit.KitError) as error:
        return Result(cell, "error", time.monotonic() - start, [str(error)])
    return Result(cell, "match" if verdict.matched else "mismatch", time.monotonic() - start, verdict.reasons)


def passed(results):
    return bool(results) and all(result.verdict == "match" for result in results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m puddle.klvs")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds a cell may take")
    arguments = parser.parse_args(argv)
    if not arguments.cells:
        print("klvs: FAIL, no cells given", file=sys.stderr)
        return 1

    results = []
    for cell in arguments.cells:
        result = check_cell(cell, arguments.build, arguments.timeout)
        results.append(result)
        print(f"{cell:<24} {result.verdict:<9} {result.seconds:7.1f} s", flush=True)
        for reason in result.reasons[:8]:
            print(f"    {reason}")
        if len(result.reasons) > 8:
            print(f"    and {len(result.reasons) - 8} more in {arguments.build / 'klvs' / cell / (cell + '.lvsdb')}")

    failed = [result.cell for result in results if result.verdict != "match"]
    if passed(results):
        print(f"klvs: PASS, {len(results)} cells match")
        return 0
    print(f"klvs: FAIL, {len(failed)} of {len(results)} cells do not match: {', '.join(failed)}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
