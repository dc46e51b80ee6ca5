# ----------------------------------------------------------------------------
# test_offset.py  Follower offset measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cases import generate
from meas import offset
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.62
NAMES = ("offset_01_mv", "offset_midlow_mv", "offset_mid_mv", "offset_midhigh_mv", "offset_top_mv")
HELD_NAMES = ("offset_01_mv", "offset_mid_mv", "offset_top_mv")


def test_known_signed_offsets(tmp_path):
    generate.offset(tmp_path / offset.DATA, VDD, [2e-3, 0.4e-3, -3e-3, -0.2e-3, 1e-3])
    found = offset.measure(tmp_path)
    assert [found[name] for name in NAMES] == pytest.approx([2.0, 0.4, -3.0, -0.2, 1.0], abs=1e-3)
    assert found["offset_max_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["held"] == 1
    assert found["midband_step_mv"] == pytest.approx(-0.6, abs=1e-3)
    assert found["midband_held"] == 0


@pytest.mark.parametrize("worst", range(3))
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_at_each_level_and_sign(tmp_path, worst, sign):
    offsets = [0.5e-3, 0.1e-3, -1e-3, 0.2e-3, 1.5e-3]
    offsets[2 * worst] = sign * 9e-3
    generate.offset(tmp_path / offset.DATA, VDD, offsets)
    found = offset.measure(tmp_path)
    assert found[HELD_NAMES[worst]] == pytest.approx(sign * 9.0, abs=1e-3)
    assert found["offset_max_mv"] == pytest.approx(9.0, abs=1e-3)
    assert found["held"] == 0


@pytest.mark.parametrize("size, held", [(7.9e-3, 1), (8.1e-3, 0)])
def test_held_limit(tmp_path, size, held):
    generate.offset(tmp_path / offset.DATA, VDD, [1e-3, 0, size, 0, -1e-3])
    assert offset.measure(tmp_path)["held"] == held


@pytest.mark.parametrize("level", [1, 3])
def test_held_leaves_the_midband_levels_out(tmp_path, level):
    offsets = [1e-3, 2e-3, 1e-3, 2e-3, 1e-3]
    offsets[level] = 9e-3
    generate.offset(tmp_path / offset.DATA, VDD, offsets)
    found = offset.measure(tmp_path)
    assert found[NAMES[level]] == pytest.approx(9.0, abs=1e-3)
    assert found["offset_max_mv"] == pytest.approx(1.0, abs=1e-3)
    assert found["held"] == 1


# ----------------------------------------------------------------------------
# Mid-band step
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(1.0e-3, 1.3e-3), (1.3e-3, 1.0e-3), (-2e-3, 2e-3), (2e-3, -2e-3)])
def test_step_sign_follows_the_levels(tmp_path, low, high):
    generate.offset(tmp_path / offset.DATA, VDD, [0, low, 5e-3, high, 0])
    found = offset.measure(tmp_path)
    assert found["midband_step_mv"] == pytest.approx(1e3 * (high - low), abs=1e-3)
    assert found["midband_held"] == float(abs(high - low) <= 0.5e-3)


@pytest.mark.parametrize("step, held", [(0.49e-3, 1), (0.51e-3, 0), (-0.49e-3, 1), (-0.51e-3, 0)])
def test_step_limit_both_ways(tmp_path, step, held):
    generate.offset(tmp_path / offset.DATA, VDD, [3e-3, -1e-3, 2e-3, -1e-3 + step, 3e-3])
    found = offset.measure(tmp_path)
    assert found["midband_step_mv"] == pytest.approx(1e3 * step, abs=1e-3)
    assert found["midband_held"] == held


def test_step_does_not_follow_mid_supply(tmp_path):
    generate.offset(tmp_path / offset.DATA, VDD, [0, 1e-3, -4e-3, 1e-3, 0])
    found = offset.measure(tmp_path)
    assert found["midband_step_mv"] == pytest.approx(0.0, abs=1e-3)
    assert found["midband_held"] == 1


def test_midband_levels_follow_the_supply(tmp_path):
    generate.offset(tmp_path / offset.DATA, 1.98, [0, 1e-3, 0, 2e-3, 0])
    found = offset.measure(tmp_path)
    assert found["offset_midlow_mv"] == pytest.approx(1.0, abs=1e-3)
    assert found["offset_midhigh_mv"] == pytest.approx(2.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_output_still_moving_fails(tmp_path):
    generate.offset(tmp_path / offset.DATA, VDD, [1e-3] * 5, constant=3e-6)
    with pytest.raises(MeasureError, match="moves"):
        offset.measure(tmp_path)


def test_levels_of_another_supply_are_refused(tmp_path):
    generate.offset(tmp_path / offset.DATA, VDD, [0] * 5, levels=generate.offset_levels(1.8))
    with pytest.raises(MeasureError, match="holds"):
        offset.measure(tmp_path)


@pytest.mark.parametrize("dropped", [1, 3])
def test_missing_midband_level_is_refused(tmp_path, dropped):
    levels = generate.offset_levels(VDD)
    del levels[dropped]
    generate.offset(tmp_path / offset.DATA, VDD, [0] * 4, levels=levels)
    with pytest.raises(MeasureError, match="0 times"):
        offset.measure(tmp_path)


def test_level_held_twice_is_refused(tmp_path):
    levels = generate.offset_levels(VDD)
    generate.offset(tmp_path / offset.DATA, VDD, [0] * 6, levels=levels[:4] + [levels[1], levels[4]])
    with pytest.raises(MeasureError, match="2 times"):
        offset.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(offset, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["step_no_supply.txt", "step_truncated.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / offset.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(offset, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.offset(tmp_path / offset.DATA, VDD, [1e-3] * 5)
    code, found, out, _ = run_post(offset, tmp_path)
    assert code == 0 and set(found) == {"offset_max_mv", "held", "midband_step_mv", "midband_held", *NAMES}
