# ----------------------------------------------------------------------------
# test_transition.py  Steering transition edges
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cases import generate
from meas import transition
from meas.wrdata import MeasureError

VDD = 1.62
NAMES = {"transition_low_v", "transition_high_v", "midband_clearance_v", "share_mid_low", "share_at_vdd",
         "fold_margin", "ibt_ua", "tail_low_ua", "tail_high_ua", "top1_ua", "top2_ua", "sink_low_ua"}


def logistic(center, width):
    return lambda level: 1 / (1 + math.exp(-(level - center) / width))


GOOD = logistic(0.48, 0.04)


def ramp(points):
    """A share that is piecewise linear through (level, share) points, flat beyond them."""
    levels, shares = zip(*points)
    return lambda level: float(np.interp(level, levels, shares))


# ----------------------------------------------------------------------------
# Known edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, center", [(1.62, 0.48), (1.98, 0.44)])
def test_logistic_edges(tmp_path, vdd, center):
    width = 0.04
    low, high = center - width * math.log(9), center + width * math.log(9)
    generate.transition(tmp_path / transition.DATA, vdd, logistic(center, width))
    found = transition.measure(tmp_path)
    assert found["transition_low_v"] == pytest.approx(low, abs=1e-3)
    assert found["transition_high_v"] == pytest.approx(high, abs=1e-3)
    assert found["midband_clearance_v"] == pytest.approx(vdd / 2 - 0.15 - high, abs=1e-3)
    assert found["share_mid_low"] == pytest.approx(logistic(center, width)(vdd / 2 - 0.2), abs=1e-3)
    assert found["share_at_vdd"] == pytest.approx(1.0, abs=1e-6)


def test_edge_above_the_midband_gives_negative_clearance(tmp_path):
    generate.transition(tmp_path / transition.DATA, VDD, ramp([(0.5, 0.0), (0.8, 1.0)]))
    found = transition.measure(tmp_path)
    assert found["transition_low_v"] == pytest.approx(0.53, abs=1e-9)
    assert found["transition_high_v"] == pytest.approx(0.77, abs=1e-9)
    assert found["midband_clearance_v"] == pytest.approx(0.66 - 0.77, abs=1e-9)
    assert found["share_mid_low"] == pytest.approx(0.11 / 0.3, abs=1e-9)


def test_last_rise_through_high_share_is_taken(tmp_path):
    generate.transition(tmp_path / transition.DATA, VDD, ramp([(0.3, 0.0), (0.5, 0.95), (0.6, 0.85), (0.7, 1.0)]))
    found = transition.measure(tmp_path)
    assert found["transition_low_v"] == pytest.approx(0.3 + 0.2 * 0.1 / 0.95, abs=1e-9)
    assert found["transition_high_v"] == pytest.approx(0.6 + 0.1 * 0.05 / 0.15, abs=1e-9)


def test_first_rise_through_low_share_is_taken(tmp_path):
    generate.transition(tmp_path / transition.DATA, VDD, ramp([(0.2, 0.0), (0.3, 0.2), (0.4, 0.05), (0.6, 1.0)]))
    found = transition.measure(tmp_path)
    assert found["transition_low_v"] == pytest.approx(0.25, abs=1e-9)
    assert found["transition_high_v"] == pytest.approx(0.4 + 0.2 * 0.85 / 0.95, abs=1e-9)


def test_share_is_taken_against_the_tail(tmp_path):
    generate.transition(tmp_path / transition.DATA, VDD, ramp([(0.4, 0.0), (0.6, 1.06)]),
                        tail_of=lambda level: 10e-6 + 5e-6 * level)
    found = transition.measure(tmp_path)
    assert found["transition_low_v"] == pytest.approx(0.4 + 0.2 * 0.1 / 1.06, abs=1e-9)
    assert found["share_at_vdd"] == pytest.approx(1.06, abs=1e-9)


# ----------------------------------------------------------------------------
# Fold currents
# ----------------------------------------------------------------------------
def test_fold_margin_with_sinks_taking_the_p_share(tmp_path):
    # 21 uA top sources, sinks at half the p share: 21 - 6 = 15 uA left against the 12 uA tail
    generate.transition(tmp_path / transition.DATA, VDD, GOOD)
    found = transition.measure(tmp_path)
    assert found["fold_margin"] == pytest.approx(0.25, abs=1e-5)
    assert found["tail_low_ua"] == pytest.approx(12.0)
    assert found["top1_ua"] == pytest.approx(21.0)
    assert found["sink_low_ua"] == pytest.approx(12.0, abs=0.1)
    assert found["ibt_ua"] == pytest.approx(3.0)


@pytest.mark.parametrize("tops, side", [((13.8e-6, 14.4e-6), 1), ((14.4e-6, 13.8e-6), 2)])
def test_fold_margin_takes_the_weaker_side(tmp_path, tops, side, capsys):
    generate.transition(tmp_path / transition.DATA, VDD, GOOD, tops=tops, sink_of=lambda level, which: 0.0)
    found = transition.measure(tmp_path)
    assert found["fold_margin"] == pytest.approx(0.15, abs=1e-6)
    assert f"on side {side}" in capsys.readouterr().out


def test_fold_margin_is_least_where_the_sink_overtakes(tmp_path, capsys):
    # a sink that takes 2 uA more than half the p share at CM 0.3 V alone
    def sink(level, side):
        return (1 - GOOD(level)) * 6e-6 + (2e-6 if abs(level - 0.3) < 1e-6 else 0.0)
    generate.transition(tmp_path / transition.DATA, VDD, GOOD, sink_of=sink)
    found = transition.measure(tmp_path)
    assert found["fold_margin"] == pytest.approx((21 - (1 - GOOD(0.3)) * 6 - 2 - 12) / 12, abs=1e-6)
    assert "at CM 0.3 V" in capsys.readouterr().out


def test_negative_sink_is_refused(tmp_path):
    generate.transition(tmp_path / transition.DATA, VDD, GOOD, sink_of=lambda level, side: -1e-6 if side == 2 else 0.0)
    with pytest.raises(MeasureError, match="side 2"):
        transition.measure(tmp_path)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("levels", [
    np.append(0.02 * np.arange(81), VDD),
    0.01 * np.arange(162),
    np.append(0.01 * np.arange(1, 162), VDD),
    np.append(0.01 * np.arange(180), 1.8),
], ids=["20 mV steps", "no VDD step", "no 0 V step", "another supply"])
def test_wrong_grid_is_refused(tmp_path, levels):
    generate.transition(tmp_path / transition.DATA, VDD, GOOD, levels=levels)
    with pytest.raises(MeasureError, match="grid"):
        transition.measure(tmp_path)


@pytest.mark.parametrize("share, words", [
    (ramp([(0.3, 0.0), (0.6, 0.85)]), "ends at"),
    (ramp([(0.3, 0.0), (0.6, 1.0), (1.4, 1.0), (VDD, 0.8)]), "ends at"),
    (ramp([(0.3, 0.12), (0.6, 1.0)]), "starts at"),
    (lambda level: 1 - GOOD(level), "starts at"),
], ids=["never 0.90", "falls at the top", "never below 0.10", "pairs swapped"])
def test_share_without_a_transition_is_refused(tmp_path, share, words):
    generate.transition(tmp_path / transition.DATA, VDD, share)
    with pytest.raises(MeasureError, match=words):
        transition.measure(tmp_path)


@pytest.mark.parametrize("error, refused", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_out_off_mid_supply_is_refused(tmp_path, error, refused):
    generate.transition(tmp_path / transition.DATA, VDD, GOOD,
                        out_of=lambda level: VDD / 2 + (error if abs(level - 1.2) < 1e-6 else 0))
    if refused:
        with pytest.raises(MeasureError, match="out sat at"):
            transition.measure(tmp_path)
    else:
        assert transition.measure(tmp_path)["transition_high_v"] > 0


def test_zero_tail_is_refused(tmp_path):
    generate.transition(tmp_path / transition.DATA, VDD, GOOD,
                        tail_of=lambda level: 0.0 if abs(level - 0.9) < 1e-6 else 12e-6)
    with pytest.raises(MeasureError, match="tail current"):
        transition.measure(tmp_path)


def test_nan_tail_is_refused(tmp_path, run_post):
    generate.transition(tmp_path / transition.DATA, VDD, GOOD,
                        tail_of=lambda level: math.nan if abs(level - 0.9) < 1e-6 else 12e-6)
    code, found, _, err = run_post(transition, tmp_path)
    assert code == 1 and not found and "not finite" in err


def test_supplies_that_disagree_are_refused(tmp_path):
    path = tmp_path / transition.DATA
    generate.transition(path, VDD, GOOD)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace("1.6200000000e+00", "1.6300000000e+00")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="disagree"):
        transition.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, _, err = run_post(transition, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("damage", ["truncated row", "stray text", "no i_tail", "empty"])
def test_garbled_file_fails(tmp_path, run_post, damage):
    path = tmp_path / transition.DATA
    generate.transition(path, VDD, GOOD)
    lines = path.read_text().splitlines()
    if damage == "truncated row":
        lines[40] = " ".join(lines[40].split()[:3])
    elif damage == "stray text":
        lines.insert(60, "Warning: singular matrix")
    elif damage == "no i_tail":
        lines = [" ".join(line.split()[:3] + line.split()[4:]) for line in lines]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    code, found, _, _ = run_post(transition, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.transition(tmp_path / transition.DATA, VDD, GOOD)
    code, found, _, _ = run_post(transition, tmp_path)
    assert code == 0 and set(found) == NAMES
