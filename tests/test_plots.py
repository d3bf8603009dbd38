import pytest

from kuras import plots


def loop_runs(tmp_path, margins):
    for corner, margin in zip(plots.CORNERS, margins):
        folder = tmp_path / "spec" / "pm_we" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"# pm_we case_{corner}: {margin} deg\n"
                                         f"# pm_we worst measured case: case_{corner}, {margin} deg\n")
    return tmp_path


@pytest.mark.parametrize("margins, corner", [((60, 49.3, 55), "slow"), ((49.3, 60, 55), "tt")])
def test_worst_loop_in_both_orders(tmp_path, margins, corner):
    margin, found, case, path = plots.worst_loop(loop_runs(tmp_path, margins), "pm_we")
    assert (margin, found, case) == (49.3, corner, f"case_{corner}")
    assert path.endswith(f"{corner}/loop_case_{corner}.txt")


def test_worst_loop_missing_corner_fails(tmp_path):
    runs = loop_runs(tmp_path, (60, 50, 55))
    (runs / "spec" / "pm_we" / "fast" / "post.log").unlink()
    with pytest.raises(plots.PlotError):
        plots.worst_loop(runs, "pm_we")


def test_monte_carlo_points(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text('row,where,value,unit,netlist\n'
                     'sigma_x1000_10,"slow, sigma of 30 samples",1.03,%,schematic\n'
                     'sigma_10n_70c,"tt",1.25,%,schematic\n'
                     'transfer,"fast",0.035,%,schematic\n')
    assert plots.monte_carlo(str(table)) == {("slow", 1000, 10): 1.03}


def test_monte_carlo_without_rows_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\ntransfer,tt,0.1,%,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.monte_carlo(str(table))
    with pytest.raises(plots.PlotError):
        plots.monte_carlo(str(tmp_path / "missing.csv"))
