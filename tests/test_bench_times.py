import importlib.util
import os

import pytest

from tests.conftest import ROOT

spec = importlib.util.spec_from_file_location("bench_times", ROOT / "benches" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n")
    (folder / log).write_text("done\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / log, (end, end))
    return folder


def config(tmp_path, minutes=3):
    path = tmp_path / "puddle.toml"
    path.write_text(f'[[bench]]\nname = "gmc_filter"\ndeck = "benches/gmc_filter.sp"\nminutes = {minutes}\n')
    return path


def test_a_run_lasts_from_its_deck_to_its_last_log(tmp_path):
    folder = run(tmp_path / "tt_27", 1000, 1040)
    (folder / "post.log").write_text("figures\n")
    os.utime(folder / "post.log", (1042, 1042))
    assert bench_times.seconds(folder) == pytest.approx(42)


@pytest.mark.parametrize("times, slowest", [({"a": 3.0, "b": 5.0}, ("b", 5.0)), ({"b": 5.0, "a": 3.0}, ("b", 5.0)),
                                            ({"a": 5.0, "b": 5.0}, ("a", 5.0))])
def test_the_slowest_run_is_picked_in_both_orders(times, slowest):
    assert bench_times.slowest(times) == slowest


def test_the_table_of_a_bench(tmp_path):
    run(tmp_path / "spec" / "gmc_filter" / "tt_27", 1000, 1048)
    run(tmp_path / "spec" / "gmc_filter" / "ff_m40", 1000, 1050)
    lines = bench_times.table(tmp_path / "spec", config(tmp_path)).splitlines()
    assert lines[-1] == "| gmc_filter | 2 | 98 | 50.0 (ff_m40) | 3 |"


def test_a_missing_bench_a_run_without_a_log_or_no_run_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.table(tmp_path / "spec", config(tmp_path))
    folder = tmp_path / "spec" / "gmc_filter" / "tt_27"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.table(tmp_path / "spec", config(tmp_path))
    with pytest.raises(bench_times.TimesError):
        bench_times.slowest({})
