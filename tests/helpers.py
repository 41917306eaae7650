import json
import re

from puddle import layout

REMOVE = object()


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def toml_text(table):
    return "".join(f"{key} = {toml_value(value)}\n" for key, value in table.items())


def changed(good, **changes):
    """A copy of the good table, with REMOVE deleting a key."""
    table = dict(good)
    for key, value in changes.items():
        if value is REMOVE:
            del table[key]
        else:
            table[key] = value
    return table


def instances(path, terminals):
    """(nets..., model, w, l, m) of each instance of a written netlist."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            sizes = dict(re.findall(r"(\w+)='?([^' ]+)'?", " ".join(words[terminals + 2:])))
            found.append((*words[1:terminals + 2], sizes["w"], sizes["l"], sizes.get("m", "1")))
    return found


def generate(folder, parameters, capsys, cell):
    """Run the layout command in process on cell.toml; returns the exit code, stderr and the GDS path."""
    source = folder / f"{cell}.toml"
    source.write_text(parameters if isinstance(parameters, str) else toml_text(parameters))
    gds = folder / "out" / f"{cell}.gds"
    code = layout.main([str(source), str(gds)])
    return code, capsys.readouterr().err, gds


def assert_refused(folder, parameters, capsys, cell, words):
    """The layout command exits 1 with a one-line error naming each word, and writes no GDS."""
    code, error, gds = generate(folder, parameters, capsys, cell)
    assert code == 1
    assert error.startswith("error: ")
    assert "Traceback" not in error
    for word in words:
        assert word in error
    assert not gds.exists()
    assert not list(folder.rglob("*.gds"))
