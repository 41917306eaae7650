from tests import helpers
from tests.test_gmc import filter_log, response_text

CORNERS = ("tt_27", "ss_125", "ff_m40", "sf_27", "fs_27")
SCALES = ("0.4", "1", "2.5")


def runs_folder(folder, drop=None):
    for corner in CORNERS:
        run = folder / "gmc_filter" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(filter_log())
        (run / "gmc_filter_response.txt").write_text(response_text(bump_db=0.3))
        (run / "post.log").write_text("gmc_filter_f0_mhz = 10\ngmc_filter_deviation_db = 0.3\n")
        for scale in SCALES:
            integrator = folder / "gmc_integrator" / f"{corner}_tail_{scale}"
            integrator.mkdir(parents=True)
            (integrator / "post.log").write_text("gmc_integrator_lag_deg = -1.8\n")
    if drop:
        (folder / drop).unlink()


def plot(folder, out):
    return helpers.plot("plot_gmc_filter.py", folder, out)


def test_plot_of_every_corner(tmp_path):
    runs_folder(tmp_path)
    done = plot(tmp_path, tmp_path / "gmc_filter.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "gmc_filter.png").stat().st_size < 150_000


def test_plot_without_a_response_fails(tmp_path):
    runs_folder(tmp_path, drop="gmc_filter/ss_125/gmc_filter_response.txt")
    done = plot(tmp_path, tmp_path / "missing.png")
    assert done.returncode == 1 and "is missing" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_plot_without_an_integrator_run_fails(tmp_path):
    runs_folder(tmp_path, drop="gmc_integrator/fs_27_tail_2.5/post.log")
    done = plot(tmp_path, tmp_path / "missing.png")
    assert done.returncode == 1 and "0 runs of gmc_integrator at fs_27, tail 2.5" in done.stderr
