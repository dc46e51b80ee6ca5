# ----------------------------------------------------------------------------
# test_grid.py  Common-mode grids and the decks' grid loops
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import grid
from meas.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = (1.62, 1.8, 1.98)


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_openloop_grid_holds_ends_and_fine_steps(vdd):
    points = grid.openloop_grid(vdd)
    assert points[0] == 0 and points[-1] == pytest.approx(vdd, abs=1e-12)
    for level in (0.0, 0.1, vdd - 0.1, vdd):
        assert np.min(np.abs(points - level)) < 1e-9
    assert np.max(np.diff(points[:-1])) <= 0.02 + 1e-9
    assert np.min(np.diff(points)) > 1e-3
    grid.check_openloop_grid(points, vdd)


def test_openloop_grid_sizes():
    assert [len(grid.openloop_grid(vdd)) for vdd in SUPPLIES] == [78, 87, 96]


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_follower_grid(vdd):
    points = grid.follower_grid(vdd)
    assert points[0] == pytest.approx(0.1) and points[-1] == pytest.approx(vdd - 0.1)
    assert np.max(np.diff(points)) <= 0.1 + 1e-9
    grid.check_follower_grid(points, vdd)


def test_follower_grid_sizes():
    assert [len(grid.follower_grid(vdd)) for vdd in SUPPLIES] == [16, 17, 19]


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_old_tenth_volt_grid_is_refused(vdd):
    points = np.arange(0, vdd + 1e-9, 0.1)
    with pytest.raises(MeasureError):
        grid.check_openloop_grid(points, vdd)


@pytest.mark.parametrize("missing", [0.0, 0.1, "top", "vdd"])
def test_each_end_point_is_required(missing):
    vdd = 1.8
    points = grid.openloop_grid(vdd)
    target = {"top": vdd - 0.1, "vdd": vdd}.get(missing, missing)
    kept = points[np.abs(points - target) > 1e-9]
    with pytest.raises(MeasureError, match="lacks"):
        grid.check_openloop_grid(kept, vdd)


@pytest.mark.parametrize("where", [0.02, 0.3, 0.9, 1.5, 1.66])
def test_a_gap_anywhere_up_to_vdd_less_edge_is_refused(where):
    points = grid.openloop_grid(1.8)
    kept = points[np.abs(points - where) > 1e-9]
    with pytest.raises(MeasureError, match="steps by 40"):
        grid.check_openloop_grid(kept, 1.8)


def test_grid_outside_supply_duplicates_and_order_are_refused():
    points = grid.openloop_grid(1.8)
    for bad in (np.append(points, 1.9), np.insert(points, 3, points[3]), points[::-1], np.append(points, np.nan)):
        with pytest.raises(MeasureError):
            grid.check_openloop_grid(bad, 1.8)


def test_grid_of_another_supply_is_refused():
    with pytest.raises(MeasureError):
        grid.check_openloop_grid(grid.openloop_grid(1.62), 1.8)
    with pytest.raises(MeasureError):
        grid.check_follower_grid(grid.follower_grid(1.98), 1.8)


def test_follower_grid_at_rails_is_refused():
    with pytest.raises(MeasureError):
        grid.check_follower_grid(np.append(0.0, grid.follower_grid(1.8)), 1.8)


# ----------------------------------------------------------------------------
# The decks' own grid loops, run in ngspice
# ----------------------------------------------------------------------------
LOOPS = [("openloop.sp", "common-mode grid", grid.openloop_grid), ("loopgain.sp", "input-level grid", grid.follower_grid),
         ("blocks/input_alone.sp", "common-mode grid", grid.openloop_grid)]


def deck_grid(deck, marker, vdd, folder):
    text = (ROOT / "benches" / deck).read_text()
    block = re.search(rf"(?ms)^\* {marker}\n(.*?)^\* end of grid", text)
    assert block, f"{deck} has no block between '* {marker}' and '* end of grid'"
    test = folder / "grid.sp"
    test.write_text(f"grid loop of {deck}\n.param vdd={vdd}\n.csparam supply = {{vdd}}\nv1 a 0 1\nr1 a 0 1k\n"
                    f".control\n{block[1]}echo $&grid > grid.txt\nquit\n.endc\n.end\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", test.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.array([float(word) for word in (folder / "grid.txt").read_text().split()])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("deck, marker, expected", LOOPS)
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_deck_grid_loop_in_ngspice(deck, marker, expected, vdd, tmp_path):
    points = deck_grid(deck, marker, vdd, tmp_path)
    assert points.shape == expected(vdd).shape
    assert np.max(np.abs(points - expected(vdd))) < 1e-6
