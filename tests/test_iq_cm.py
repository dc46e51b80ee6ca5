# ----------------------------------------------------------------------------
# test_iq_cm.py  Supply current over the input common mode
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import iq_cm
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).parent.parent / "benches" / "iq_cm.sp"
VDD = 1.62
NAMES = {"iq_cm_ratio", "idd_cm0_ua", "idd_mid_ua", "idd_vdd_ua", "idd_max_ua", "idd_min_ua"}


def line(low, high):
    """A supply current rising in a straight line from low at 0 V to high at VDD, in uA."""
    return lambda level: 1e-6 * (low + (high - low) * level / VDD)


def bump(base, points):
    """base uA at every level but those in {level: uA}."""
    return lambda level: 1e-6 * next((value for at, value in points.items() if abs(level - at) < 1e-9), base)


def assert_fails(run_post, folder, *messages):
    code, found, _, err = run_post(iq_cm, folder)
    assert code == 1 and not found, err
    for message in messages:
        assert message in err


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, count", [(1.62, 20), (1.8, 19), (1.98, 23)])
def test_grid_holds_the_named_levels_once(vdd, count):
    levels = np.sort(iq_cm.levels(vdd))
    assert levels.size == count
    assert np.min(np.diff(levels)) > 1e-3 and np.max(np.diff(levels)) <= 0.1 + 1e-9
    for target in (0.0, 0.1, vdd / 2, vdd - 0.1, vdd):
        assert np.count_nonzero(np.abs(levels - target) < 1e-9) == 1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_deck_grid_loop_in_ngspice(tmp_path, vdd):
    block = re.search(r"(?ms)^\* levels 0 V.*?\n(.*?)^\* end of grid", DECK.read_text())
    assert block, "the deck has no grid block"
    (tmp_path / "grid.sp").write_text(f"grid loop of iq_cm.sp\n.param vdd={vdd}\n.csparam supply = {{vdd}}\n"
                                      f"v1 a 0 1\nr1 a 0 1k\n.control\n{block[1]}let used = grid[0,total-1]\n"
                                      f"echo $&used > grid.txt\nquit\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    points = np.array([float(word) for word in (tmp_path / "grid.txt").read_text().split()])
    expected = iq_cm.levels(vdd)
    assert points.shape == expected.shape
    assert np.max(np.abs(points - expected)) < 1e-6


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_known_line(tmp_path, run_post, vdd):
    generate.iq_cm(tmp_path / iq_cm.DATA, vdd, lambda level: 1e-6 * (99 + 17 * level / vdd))
    code, found, out, _ = run_post(iq_cm, tmp_path)
    assert code == 0 and set(found) == NAMES
    assert found["iq_cm_ratio"] == pytest.approx(116 / 99, rel=1e-5)
    assert found["idd_cm0_ua"] == pytest.approx(99, rel=1e-5)
    assert found["idd_mid_ua"] == pytest.approx(107.5, rel=1e-5)
    assert found["idd_vdd_ua"] == pytest.approx(116, rel=1e-5)
    assert found["idd_max_ua"] == pytest.approx(116, rel=1e-5)
    assert found["idd_min_ua"] == pytest.approx(99, rel=1e-5)
    assert f"116 uA at CM {vdd:g} V, least 99 uA at CM 0 V" in out


@pytest.mark.parametrize("greatest, least", [(0.6, VDD - 0.1), (VDD - 0.1, 0.6), (0.0, VDD), (VDD, 0.0)])
def test_greatest_and_least_in_either_order(tmp_path, capsys, greatest, least):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, bump(105, {greatest: 120, least: 96}))
    found = iq_cm.measure(tmp_path)
    assert found["iq_cm_ratio"] == pytest.approx(1.25, rel=1e-9)
    assert found["idd_max_ua"] == pytest.approx(120, rel=1e-9)
    assert found["idd_min_ua"] == pytest.approx(96, rel=1e-9)
    assert f"120 uA at CM {greatest:.4g} V, least 96 uA at CM {least:.4g} V" in capsys.readouterr().out


def test_mid_supply_off_the_step_grid_is_read(tmp_path):
    # 0.81 V and 1.52 V are levels of their own at 1.62 V, between two steps
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, bump(100, {VDD / 2: 112, 0.8: 104, 0.9: 104}))
    found = iq_cm.measure(tmp_path)
    assert found["idd_mid_ua"] == pytest.approx(112, rel=1e-9)
    assert found["iq_cm_ratio"] == pytest.approx(1.12, rel=1e-9)


def test_doubled_current_at_one_level_is_caught(tmp_path):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, bump(100, {VDD / 2: 200}))
    found = iq_cm.measure(tmp_path)
    assert found["iq_cm_ratio"] == pytest.approx(2.0, rel=1e-9)
    assert found["idd_mid_ua"] == pytest.approx(200, rel=1e-9)
    assert found["idd_cm0_ua"] == found["idd_vdd_ua"] == pytest.approx(100, rel=1e-9)


def test_flat_current_gives_unity(tmp_path):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, lambda level: 100e-6)
    assert iq_cm.measure(tmp_path)["iq_cm_ratio"] == pytest.approx(1.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error, refused", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_out_off_mid_supply_is_refused(tmp_path, error, refused):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115),
                   out_of=lambda level: VDD / 2 + (error if abs(level - 1.2) < 1e-9 else 0))
    if refused:
        with pytest.raises(MeasureError, match="at CM 1.2 V out sat at"):
            iq_cm.measure(tmp_path)
    else:
        assert iq_cm.measure(tmp_path)["iq_cm_ratio"] == pytest.approx(1.15, rel=1e-5)


@pytest.mark.parametrize("missing, name", [(0.0, "0 V"), (0.1, "0.1 V"), (VDD / 2, "VDD / 2"),
                                           (VDD - 0.1, "VDD - 0.1 V"), (VDD, "VDD")])
def test_missing_level_is_refused(tmp_path, run_post, missing, name):
    levels = [level for level in iq_cm.levels(VDD) if abs(level - missing) > 1e-9]
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115), levels=levels)
    assert_fails(run_post, tmp_path, f"0 levels at {name} (")


@pytest.mark.parametrize("levels, words", [
    (np.append(iq_cm.levels(VDD), 0.1), "2 levels at 0.1 V"),
    (np.append(iq_cm.levels(VDD), 0.45), "not the 0.1 V grid"),
    ([level for level in iq_cm.levels(VDD) if abs(level - 0.5) > 1e-9], "not the 0.1 V grid"),
    (iq_cm.levels(1.8), "0 levels at VDD / 2"),
], ids=["level twice", "extra level", "step left out", "another supply's grid"])
def test_wrong_grid_is_refused(tmp_path, run_post, levels, words):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115), levels=levels)
    assert_fails(run_post, tmp_path, words)


def test_levels_in_another_order_are_read(tmp_path):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115), levels=iq_cm.levels(VDD)[::-1])
    found = iq_cm.measure(tmp_path)
    assert (found["idd_cm0_ua"], found["idd_vdd_ua"]) == (pytest.approx(100, rel=1e-9), pytest.approx(115, rel=1e-9))


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_at_one_level_is_refused(tmp_path, run_post, iref):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115),
                   iref_of=lambda level: iref if abs(level - 0.3) < 1e-9 else 2e-6)
    assert_fails(run_post, tmp_path, "at CM 0.3 V", "reference current")


@pytest.mark.parametrize("current", [0.0, -100e-6])
def test_supply_current_not_positive_is_refused(tmp_path, run_post, current):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, lambda level: current if abs(level - 1.1) < 1e-9 else 100e-6)
    assert_fails(run_post, tmp_path, "at CM 1.1 V the supply current", "not positive")


def test_levels_disagreeing_on_vdd_are_refused(tmp_path, run_post):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115))
    lines = (tmp_path / iq_cm.DATA).read_text().splitlines()
    lines[3] = lines[3].replace("1.6200000000e+00", "1.8000000000e+00")
    (tmp_path / iq_cm.DATA).write_text("\n".join(lines) + "\n")
    assert_fails(run_post, tmp_path, "disagree on VDD")


@pytest.mark.parametrize("name", ["cm", "idd", "out", "iref", "vdd_v"])
def test_table_without_a_column_is_refused(tmp_path, run_post, name):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115))
    table = iq_cm.read_table(tmp_path / iq_cm.DATA)
    generate.write(tmp_path / iq_cm.DATA, [[(key, values) for key, values in table.items() if key != name]])
    assert_fails(run_post, tmp_path, f"no column {name}")


def test_garbled_table_is_refused(tmp_path, run_post):
    (tmp_path / iq_cm.DATA).write_text((CASES / "iq_cm_garbled.txt").read_text())
    assert_fails(run_post, tmp_path, "3 values under 5 names")


def test_word_in_place_of_a_value_is_refused(tmp_path, run_post):
    generate.iq_cm(tmp_path / iq_cm.DATA, VDD, line(100, 115))
    text = (tmp_path / iq_cm.DATA).read_text().replace("1.0000000000e-04", "overflow", 1)
    (tmp_path / iq_cm.DATA).write_text(text)
    assert_fails(run_post, tmp_path)


def test_missing_file_is_refused(tmp_path, run_post):
    assert_fails(run_post, tmp_path, "no such file")
