from tests import helpers

CORNERS = ("tt_27", "ss_125", "ff_m40", "sf_27", "fs_27")
SCALES = ("0.4", "1", "2.5")


def runs_folder(folder, corners=CORNERS, drop=None):
    for corner in corners:
        sweep = folder / "gm_cell" / corner
        sweep.mkdir(parents=True)
        (sweep / "post.log").write_text("".join(f"gm_cell_least_mv_at_{label} = {value}\n"
                                                for label, value in (("0p4", -5), ("1", 52), ("2p5", 40))))
        for scale in SCALES:
            for bench, text in (("gm_phase", "gm_cell_lag_deg = 3.8\ngm_cell_lag_bare_deg = 5.4\n"),
                                ("gm_cell", "cmfb_offset_mv = 2\n")):
                run = folder / bench / f"{corner}_tail_{scale}"
                run.mkdir(parents=True)
                (run / "post.log").write_text(text)
    if drop:
        (folder / drop / "post.log").unlink()


def plot(folder, out):
    return helpers.plot("plot_gm_cell.py", folder, out)


def test_plot_of_every_corner(tmp_path):
    runs_folder(tmp_path)
    done = plot(tmp_path, tmp_path / "gm_cell.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "gm_cell.png").stat().st_size < 150_000


def test_plot_without_runs_fails(tmp_path):
    done = plot(tmp_path, tmp_path / "empty.png")
    assert done.returncode == 1 and "is missing" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_plot_with_a_run_missing_fails(tmp_path):
    runs_folder(tmp_path, drop="gm_phase/ss_125_tail_2.5")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "0 runs of gm_phase at ss_125, tail 2.5" in done.stderr
    assert "plot_gm_cell failed" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_plot_with_a_figure_missing_fails(tmp_path):
    runs_folder(tmp_path)
    (tmp_path / "gm_cell" / "fs_27_tail_1" / "post.log").write_text("cmfb_offset = 2\n")
    done = plot(tmp_path, tmp_path / "bad.png")
    assert done.returncode == 1 and "prints no cmfb_offset_mv" in done.stderr
