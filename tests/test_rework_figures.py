import csv
import importlib.util
import io
import math
import tomllib

import pytest

from tests.conftest import ROOT

TABLE = ROOT / "tests" / "cases" / "rework_figures.csv"
CONFIG = tomllib.loads((ROOT / "signoff" / "puddle.toml").read_text())
CORNERS = [corner["name"] for corner in tomllib.loads((ROOT / "signoff" / "puddle.limits.toml").read_text())["corner"]]
SPECS = {spec["name"]: spec for spec in CONFIG["spec"]}
BENCHES = {bench["name"] for bench in CONFIG["bench"]}

# A reworked figure may move by this part of its row's limit band, or of the larger of its one limit and its
# baseline figure, which no verdict away from the limit can notice
SHARE = 0.01

spec = importlib.util.spec_from_file_location("rework_figures", ROOT / "benches" / "rework_figures.py")
rework_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rework_figures)


class TableError(ValueError):
    pass


def read(text):
    """The table's rows as dicts, its first line the generator's note."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# written by benches/rework_figures.py"):
        raise TableError("the table does not name its generator in its first line")
    rows = list(csv.DictReader(io.StringIO("\n".join(lines[1:]))))
    if not rows:
        raise TableError("the table holds no figures")
    for row in rows:
        try:
            row["baseline"], row["reworked"] = float(row["baseline"]), float(row["reworked"])
            if not (math.isfinite(row["baseline"]) and math.isfinite(row["reworked"])):
                raise ValueError
        except (TypeError, ValueError):
            raise TableError(f"{row.get('row')} at {row.get('run')}: {row.get('baseline')!r} or {row.get('reworked')!r} "
                             f"is not a number") from None
    return rows


def resolution(row, baseline):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return SHARE * (high - low)
    return SHARE * max(abs(low if low is not None else high), abs(baseline))


def expected_runs(row):
    if row.get("samples"):
        return row["samples"]
    count = len(row.get("corners", CORNERS))
    for values in row.get("at", {}).values():
        count *= len(values)
    return count


def misses(rows, specs):
    """Every row of a bench whose runs are not all in the table, and every figure that moved past its resolution."""
    found = []
    for name, row in specs.items():
        bench = row["figure"].split(".", 1)[0]
        if bench not in BENCHES:
            continue
        mine = [each for each in rows if each["row"] == name]
        if len({each["run"] for each in mine}) != expected_runs(row):
            found.append(f"{name}: {len(mine)} runs in the table, {expected_runs(row)} judge the row")
        for each in mine:
            if abs(each["reworked"] - each["baseline"]) > resolution(row, each["baseline"]):
                found.append(f"{name} at {each['run']}: {each['baseline']:g} became {each['reworked']:g}")
    return found


# COMMITTED FIGURES
def test_every_run_of_every_row_is_reworked_within_its_resolution():
    assert misses(read(TABLE.read_text()), SPECS) == []


def test_the_table_names_the_baseline_and_the_reworked_runs():
    first = TABLE.read_text().splitlines()[0]
    assert "073173b" in first


# THE JUDGING
def table(*rows):
    lines = ["# written by benches/rework_figures.py: test", "bench,run,row,figure,baseline,reworked,difference,printed"]
    lines += [f"gmc_filter,{run},gmc_filter_q,gmc_filter_q,{before},{after},0,moved" for run, before, after in rows]
    return "\n".join(lines) + "\n"


ONE_ROW = {"gmc_filter_q": SPECS["gmc_filter_q"]}


@pytest.mark.parametrize("moved, missed", [(0.00399, False), (0.00401, True), (-0.00401, True)])
def test_a_move_just_past_the_resolution_is_a_miss(moved, missed):
    rows = read(table(*[(corner, 2.0, 2.0) for corner in CORNERS[1:]], (CORNERS[0], 2.0, 2.0 + moved)))
    assert bool(misses(rows, ONE_ROW)) is missed


def test_a_one_sided_row_takes_the_larger_of_its_limit_and_its_figure():
    assert resolution({"min": 0}, -37.0) == pytest.approx(0.37)
    assert resolution({"max": 1000}, 269.0) == pytest.approx(10.0)


def test_a_missing_run_is_a_miss():
    rows = read(table(*[(corner, 2.0, 2.0) for corner in CORNERS[1:]]))
    assert misses(rows, ONE_ROW) == [f"gmc_filter_q: 4 runs in the table, 5 judge the row"]


@pytest.mark.parametrize("text", ["", "bench,run\n", table(("tt_27", 2.0, "nan2")), table(("tt_27", "nan", 2.0)),
                                  table(("tt_27", 2.0, 2.0)).replace("# written by benches/rework_figures.py", "# made")])
def test_a_garbled_table_fails(text):
    with pytest.raises(TableError):
        read(text)


def test_runs_of_a_row_follow_its_parameters_and_samples():
    runs = ["tt_27", "tt_27_sweep_0_tail_0.4", "tt_27_sweep_0_tail_1", "ss_125", "tt_27_sample_1", "tt_27_sample_2"]
    assert rework_figures.runs_of(runs, ["tt_27", "ss_125"], {}, 0) == ["tt_27", "ss_125"]
    assert rework_figures.runs_of(runs, ["tt_27"], {"tail": [0.4, 1], "sweep": [0]}, 0) == runs[1:3]
    assert rework_figures.runs_of(runs, ["tt_27"], {}, 40) == runs[4:]
    with pytest.raises(rework_figures.CompareError):
        rework_figures.runs_of(runs, ["ff_m40"], {}, 0)


# A FRESH SIGN-OFF AGAINST 073173B
# Both runs extracted the cells afresh, so these figures carry the extraction's spread from run to run too.
BEFORE = ROOT / "tests" / "cases" / "signoff_values_073173b.csv"
AFTER = ROOT / "tests" / "cases" / "signoff_values_a60e2a3.csv"


def values(text):
    """{(row, where): value} of a copy of signoff's spec/values.csv, its first line the note of where it came from."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# spec/values.csv of signoff run"):
        raise TableError("the copy does not say where it came from in its first line")
    found = {}
    for row in csv.DictReader(io.StringIO("\n".join(lines[1:]))):
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{row.get('row')} at {row.get('where')}: {row.get('value')!r} is not a number") from None
        if not math.isfinite(value) or (row["row"], row["where"]) in found:
            raise TableError(f"{row['row']} at {row['where']}: {row['value']!r} is not finite or comes twice")
        found[row["row"], row["where"]] = value
    if not found:
        raise TableError("the copy holds no figures")
    return found


def value_misses(before, after, specs):
    """Every figure of the earlier run that the later one lacks or moved past its row's resolution."""
    found = [f"{row} at {where}: missing" for row, where in before if (row, where) not in after]
    for (row, where), value in before.items():
        if (row, where) in after and row in specs and abs(after[row, where] - value) > resolution(specs[row], value):
            found.append(f"{row} at {where}: {value:g} became {after[row, where]:g}")
    return found


def test_every_figure_of_073173b_is_in_the_fresh_sign_off_within_its_resolution():
    before, after = values(BEFORE.read_text()), values(AFTER.read_text())
    assert set(before) == set(after)
    assert value_misses(before, after, SPECS) == []


def copy(*rows):
    lines = ["# spec/values.csv of signoff run: test", "row,where,value,unit,netlist"]
    return "\n".join(lines + [f"gmc_filter_q,{where},{value},,layout" for where, value in rows]) + "\n"


@pytest.mark.parametrize("later, missed", [(2.00399, False), (2.00401, True), (1.99599, True)])
def test_a_fresh_figure_just_past_the_resolution_is_a_miss(later, missed):
    before, after = values(copy(("tt_27", 2.0))), values(copy(("tt_27", later)))
    assert bool(value_misses(before, after, ONE_ROW)) is missed


def test_a_figure_missing_from_the_fresh_run_is_a_miss():
    before, after = values(copy(("tt_27", 2.0), ("ss_125", 2.0))), values(copy(("tt_27", 2.0)))
    assert value_misses(before, after, ONE_ROW) == ["gmc_filter_q at ss_125: missing"]


@pytest.mark.parametrize("text", ["", copy(("tt_27", "x")), copy(("tt_27", "inf")), copy(("tt_27", 2.0), ("tt_27", 2.0)),
                                  copy(("tt_27", 2.0)).replace("# spec/values.csv of signoff run", "# made")])
def test_a_garbled_copy_fails(text):
    with pytest.raises(TableError):
        values(text)
