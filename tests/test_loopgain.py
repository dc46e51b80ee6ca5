# ----------------------------------------------------------------------------
# test_loopgain.py  Follower phase margin measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import grid, loopgain
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def test_two_pole_known_margin(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6))
    _, margin = generate.two_pole_margin(90.0, 95.0, 6e6)
    found = loopgain.measure(tmp_path)
    assert 60 < margin < 66
    assert found["pm_min_deg"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("worst_low", [True, False])
def test_least_margin_at_either_end(tmp_path, worst_low):
    # the second pole moves from 3 MHz to 12 MHz across the grid, one way or the other
    def poles(level):
        share = (level - 0.1) / (VDD - 0.2)
        return 95.0, 3e6 * 4 ** (share if worst_low else 1 - share)

    generate.loopgain(tmp_path / loopgain.DATA, VDD, poles)
    _, margin = generate.two_pole_margin(90.0, 95.0, 3e6)
    found = loopgain.measure(tmp_path)
    assert found["pm_min_deg"] == pytest.approx(margin, abs=0.2)
    assert found["cm_pm_min_v"] == pytest.approx(0.1 if worst_low else VDD - 0.1)


def test_least_margin_inside_the_grid(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 2e6 if abs(level - 0.7) < 1e-6 else 8e6))
    found = loopgain.measure(tmp_path)
    assert found["cm_pm_min_v"] == pytest.approx(0.7)
    assert found["pm_min_deg"] == pytest.approx(generate.two_pole_margin(90.0, 95.0, 2e6)[1], abs=0.2)


def test_resonance_past_the_first_crossing_sets_the_margin(tmp_path):
    # a Q of 50 at 20 MHz lifts the loop through 1 twice more, with far less margin there
    def resonance(frequency):
        ratio = frequency / 20e6
        return 1 / (1 - ratio**2 + 1j * ratio / 50)

    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6), factor=resonance)
    first = generate.two_pole_margin(90.0, 95.0, 6e6)[1]
    assert loopgain.measure(tmp_path)["pm_min_deg"] < first - 45


def test_loop_that_never_crosses_one_fails(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6), gain_db=-3.0)
    with pytest.raises(MeasureError, match="never crosses"):
        loopgain.measure(tmp_path)
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (1e9, 2e9), gain_db=20.0)
    with pytest.raises(MeasureError, match="never crosses"):
        loopgain.measure(tmp_path)


def test_positive_feedback_is_refused(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6), sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        loopgain.measure(tmp_path)


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_is_refused(tmp_path, iref):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6), iref=iref)
    with pytest.raises(MeasureError, match="reference current"):
        loopgain.measure(tmp_path)


def test_grid_missing_top_level_is_refused(tmp_path):
    levels = np.arange(0.1, 1.65, 0.1)
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6), levels=levels)
    with pytest.raises(MeasureError, match="lacks"):
        loopgain.measure(tmp_path)


def test_grid_at_other_supply_is_refused(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6), levels=grid.follower_grid(1.62))
    with pytest.raises(MeasureError):
        loopgain.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(loopgain, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["loopgain_garbled.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / loopgain.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(loopgain, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_both_figures(tmp_path, run_post):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6))
    code, found, out, _ = run_post(loopgain, tmp_path)
    assert code == 0 and set(found) == {"pm_min_deg", "cm_pm_min_v"}
