import json
import os
import subprocess
import sys

import pytest

from puddle import kit
from tests.conftest import ROOT


def test_wrong_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


def test_missing_kit_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.root()


def test_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.root()


def test_layers_come_from_the_kit():
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    with pytest.raises(kit.KitError):
        kit.layer("Metal9.drawing")


def test_rules_come_from_the_kit():
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.rule("nmos_minL") == pytest.approx(0.13)
    with pytest.raises(kit.KitError):
        kit.rule("no_such_rule")


# PCELL LIBRARY
LOAD = """
import json, os, tempfile
shared = tempfile.gettempdir()
removed = []
remove = os.remove

def recording(path, *arguments, **options):
    removed.append(str(path))
    return remove(path, *arguments, **options)

os.remove = recording
from puddle import kit
from tests.conftest import ROOT
kit.load_pcells()
print(json.dumps({"shared": shared, "removed": removed, "after": tempfile.gettempdir()}))
"""


def test_pcell_modules_are_preprocessed_in_a_private_folder(tmp_path):
    # Two processes that loaded the library through one temp folder once raced for a module's file there
    done = subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, env=dict(os.environ, TMPDIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = json.loads(done.stdout.strip().splitlines()[-1])
    modules = [path for path in found["removed"] if path.endswith("_pre.py")]
    assert modules
    assert all(os.path.dirname(path) != found["shared"] for path in modules)
    assert found["after"] == found["shared"] == str(tmp_path)
    assert list(tmp_path.iterdir()) == []
