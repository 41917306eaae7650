import json
import os
import re
import shutil
import sys
import tempfile
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def root(kit=KIT):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the process kit can't be found")
    path = Path(base) / kit
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported here; puddle draws for {KIT} only")
    if not (path / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit {kit!r} is not installed under {base} (no {path}/libs.tech/klayout)")
    return path


def klayout_folder(kit=KIT):
    return root(kit) / "libs.tech" / "klayout"


def ngspice_models(kit=KIT):
    return root(kit) / "libs.tech" / "ngspice" / "models"


@cache
def rules(kit=KIT):
    path = klayout_folder(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"the kit's technology file {path} is missing")
    return json.loads(path.read_text())["techParams"]


def rule(name, kit=KIT):
    table = rules(kit)
    if name not in table:
        raise KitError(f"the kit has no rule {name}")
    value = table[name]
    if isinstance(value, str) and value.endswith("u"):
        value = value[:-1]
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"the kit's rule {name} = {table[name]!r} is not a length") from None


@cache
def layers(kit=KIT):
    path = klayout_folder(kit) / "tech" / f"{TECHNOLOGY}.lyp"
    if not path.is_file():
        raise KitError(f"the kit's layer file {path} is missing")
    found = {}
    text = path.read_text()
    for name, source in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        found[name] = (int(layer), int(datatype))
    if not found:
        raise KitError(f"no layers could be read from {path}")
    return found


def layer(name, kit=KIT):
    table = layers(kit)
    if name not in table:
        raise KitError(f"the kit has no layer {name}")
    return table[name]


def load_pcells(kit=KIT):
    folder = klayout_folder(kit) / "python"
    for path in (folder, folder / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import klayout.db as db
    if db.Library.library_by_name(LIBRARY) is None:
        # The kit's loader writes each preprocessed PCell module to the temp folder under a fixed name, runs it
        # and deletes it, so two processes that load the library at once race for the file. Each process loads
        # it through a temp folder of its own.
        shared = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="puddle-pcells-")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the library
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not load")
    return library
