# ----------------------------------------------------------------------------
# test_loopgain.py  Follower phase and gain margin measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import grid, loopgain
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


POLES = (95.0, 6e6, 60e6)


def test_three_pole_known_margins(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES)
    _, phase_margin, turn, gain_margin = generate.margins(90.0, POLES)
    found = loopgain.measure(tmp_path)
    assert 60 < phase_margin < 66 and 24 < gain_margin < 30
    assert found["pm_min_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert found["gain_margin_min_db"] == pytest.approx(gain_margin, abs=0.1)


def test_phase_crossing_is_interpolated_between_points(tmp_path):
    # the -180 degree point falls between two sweep points whose gains differ by 2 dB
    frequency = generate.frequencies()
    _, _, turn, gain_margin = generate.margins(90.0, POLES)
    below = frequency[frequency < turn][-1]
    above = frequency[frequency > turn][0]
    sampled = [-20 * np.log10(abs(generate.many_pole(np.array([point]), 90.0, POLES)[0])) for point in (below, above)]
    assert min(abs(value - gain_margin) for value in sampled) > 0.5
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES)
    assert loopgain.measure(tmp_path)["gain_margin_min_db"] == pytest.approx(gain_margin, abs=0.1)


@pytest.mark.parametrize("worst_low", [True, False])
def test_least_margin_at_either_end(tmp_path, worst_low):
    # the second pole moves from 3 MHz to 12 MHz across the grid, one way or the other
    def poles(level):
        share = (level - 0.1) / (VDD - 0.2)
        return 95.0, 3e6 * 4 ** (share if worst_low else 1 - share), 60e6

    generate.loopgain(tmp_path / loopgain.DATA, VDD, poles)
    margin = generate.margins(90.0, (95.0, 3e6, 60e6))[1]
    found = loopgain.measure(tmp_path)
    assert found["pm_min_deg"] == pytest.approx(margin, abs=0.2)
    assert found["cm_pm_min_v"] == pytest.approx(0.1 if worst_low else VDD - 0.1)


@pytest.mark.parametrize("worst_low", [True, False])
def test_least_gain_margin_at_either_end(tmp_path, worst_low):
    # the third pole moves from 30 MHz to 120 MHz across the grid, one way or the other
    def poles(level):
        share = (level - 0.1) / (VDD - 0.2)
        return 95.0, 6e6, 30e6 * 4 ** (share if worst_low else 1 - share)

    generate.loopgain(tmp_path / loopgain.DATA, VDD, poles)
    worst = generate.margins(90.0, (95.0, 6e6, 30e6))[3]
    best = generate.margins(90.0, (95.0, 6e6, 120e6))[3]
    found = loopgain.measure(tmp_path)
    assert best - worst > 6
    assert found["gain_margin_min_db"] == pytest.approx(worst, abs=0.1)
    assert found["cm_gain_margin_min_v"] == pytest.approx(0.1 if worst_low else VDD - 0.1)


def test_least_margin_inside_the_grid(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 2e6 if abs(level - 0.7) < 1e-6 else 8e6, 60e6))
    found = loopgain.measure(tmp_path)
    assert found["cm_pm_min_v"] == pytest.approx(0.7)
    assert found["pm_min_deg"] == pytest.approx(generate.margins(90.0, (95.0, 2e6, 60e6))[1], abs=0.2)
    assert found["cm_gain_margin_min_v"] == pytest.approx(0.7)
    assert found["gain_margin_min_db"] == pytest.approx(generate.margins(90.0, (95.0, 2e6, 60e6))[3], abs=0.1)


def test_resonance_past_the_first_crossing_sets_the_margin(tmp_path):
    # a Q of 50 at 20 MHz lifts the loop through 1 twice more, with far less margin there
    def resonance(frequency):
        ratio = frequency / 20e6
        return 1 / (1 - ratio**2 + 1j * ratio / 50)

    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, factor=resonance)
    first = generate.margins(90.0, POLES)[1]
    assert loopgain.measure(tmp_path)["pm_min_deg"] < first - 45


def test_loop_that_never_crosses_one_fails(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, gain_db=-3.0)
    with pytest.raises(MeasureError, match="never crosses"):
        loopgain.measure(tmp_path)
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (1e9, 2e9, 4e9), gain_db=20.0)
    with pytest.raises(MeasureError, match="never crosses"):
        loopgain.measure(tmp_path)


def test_phase_that_never_reaches_180_fails(tmp_path, run_post):
    # two poles alone leave the phase short of -180 degrees at 1 GHz
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6))
    with pytest.raises(MeasureError, match="never reaches -180"):
        loopgain.measure(tmp_path)
    code, found, _, _ = run_post(loopgain, tmp_path)
    assert code == 1 and not found


def test_phase_short_of_180_at_one_level_fails(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: (95.0, 6e6) if level > 1.6 else POLES)
    with pytest.raises(MeasureError, match="never reaches -180"):
        loopgain.measure(tmp_path)


def test_positive_feedback_is_refused(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        loopgain.measure(tmp_path)


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_is_refused(tmp_path, iref):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, iref=iref)
    with pytest.raises(MeasureError, match="reference current"):
        loopgain.measure(tmp_path)


def test_grid_missing_top_level_is_refused(tmp_path):
    levels = np.arange(0.1, 1.65, 0.1)
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, levels=levels)
    with pytest.raises(MeasureError, match="lacks"):
        loopgain.measure(tmp_path)


def test_grid_at_other_supply_is_refused(tmp_path):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, levels=grid.follower_grid(1.62))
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


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES)
    code, found, out, _ = run_post(loopgain, tmp_path)
    assert code == 0 and set(found) == {"pm_min_deg", "cm_pm_min_v", "gain_margin_min_db", "cm_gain_margin_min_v"}


# ----------------------------------------------------------------------------
# Gain-of-two version
# ----------------------------------------------------------------------------
def test_gain_of_two_margins_with_out_at_its_levels(tmp_path):
    from meas import g2_loopgain

    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, out_of=lambda level: level + 3e-3)
    assert g2_loopgain.measure(tmp_path)["pm_min_deg"] == pytest.approx(generate.margins(90.0, POLES)[1], abs=0.2)


@pytest.mark.parametrize("out_of, words", [
    (lambda level: level + 0.02, "out sat at"),
    (lambda level: 0.0, "out sat at"),
    (None, "lacks cm or out_dc"),
])
def test_gain_of_two_refuses_out_off_its_level(tmp_path, out_of, words):
    from meas import g2_loopgain

    generate.loopgain(tmp_path / loopgain.DATA, VDD, lambda level: POLES, out_of=out_of)
    with pytest.raises(MeasureError, match=words):
        g2_loopgain.measure(tmp_path)

