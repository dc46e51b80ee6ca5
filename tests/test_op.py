# ----------------------------------------------------------------------------
# test_op.py  Plain operating point measurement
# ----------------------------------------------------------------------------
import pytest

from cases import generate
from meas import grid, op
from meas.wrdata import MeasureError

VDD = 1.8
FIGURES = {"levels", "iref_outside", "false_levels", "follow_error_max_mv", "servo_error_max_mv"}


def at(where, value, otherwise):
    """A column that is value at the levels in where and otherwise(level) elsewhere."""
    return lambda level: value(level) if any(abs(level - point) < 1e-9 for point in where) else otherwise(level)


def follower_off(where, by):
    return at(where, lambda level: level + by, lambda level: level)


def test_good_levels_count_nothing(tmp_path):
    generate.op(tmp_path / op.DATA, VDD)
    found = op.measure(tmp_path)
    assert found == {"levels": 88, "iref_outside": 0, "false_levels": 0,
                     "follow_error_max_mv": pytest.approx(0, abs=1e-6), "servo_error_max_mv": pytest.approx(0, abs=1e-6)}


@pytest.mark.parametrize("vdd, count", [(1.62, 79), (1.98, 97)])
def test_grid_follows_the_supply(tmp_path, vdd, count):
    generate.op(tmp_path / op.DATA, vdd)
    found = op.measure(tmp_path)
    assert found["levels"] == count and found["false_levels"] == 0


@pytest.mark.parametrize("column", ["iref_follower", "iref_open"])
@pytest.mark.parametrize("current", [0.5e-6, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_counts_in_both(tmp_path, column, current):
    generate.op(tmp_path / op.DATA, VDD, **{column: at([0.9], lambda level: current, lambda level: 2e-6)})
    found = op.measure(tmp_path)
    assert found["iref_outside"] == 1 and found["false_levels"] == 1


@pytest.mark.parametrize("current", [1.1e-6, 3.9e-6])
def test_reference_inside_band_counts_nothing(tmp_path, current):
    generate.op(tmp_path / op.DATA, VDD, iref_follower=lambda level: current, iref_open=lambda level: current)
    found = op.measure(tmp_path)
    assert found["iref_outside"] == 0 and found["false_levels"] == 0


@pytest.mark.parametrize("level", [0.1, 0.405, 0.9, 1.7])
@pytest.mark.parametrize("by", [0.02, -0.02])
def test_follower_off_at_inner_level_is_false(tmp_path, level, by):
    generate.op(tmp_path / op.DATA, VDD, out_follower=follower_off([level], by))
    found = op.measure(tmp_path)
    assert found["false_levels"] == 1 and found["iref_outside"] == 0
    assert found["follow_error_max_mv"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("level", [0.0, 0.02, 1.8])
def test_follower_off_near_the_rails_does_not_count(tmp_path, level):
    generate.op(tmp_path / op.DATA, VDD, out_follower=follower_off([level], 0.02 if level < 1 else -0.02))
    found = op.measure(tmp_path)
    assert found["false_levels"] == 0
    assert found["follow_error_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_follower_within_10_mv_is_not_false(tmp_path):
    generate.op(tmp_path / op.DATA, VDD, out_follower=follower_off([0.9], 0.009))
    found = op.measure(tmp_path)
    assert found["false_levels"] == 0
    assert found["follow_error_max_mv"] == pytest.approx(9.0, abs=1e-3)


@pytest.mark.parametrize("level", [0.0, 0.9, 1.8])
def test_servo_off_mid_supply_is_false(tmp_path, level):
    generate.op(tmp_path / op.DATA, VDD, out_open=at([level], lambda cm: VDD / 2 - 0.02, lambda cm: VDD / 2))
    found = op.measure(tmp_path)
    assert found["false_levels"] == 1 and found["iref_outside"] == 0
    assert found["servo_error_max_mv"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.015, 0.025), (0.025, 0.015)])
def test_two_false_levels_and_the_larger_error(tmp_path, first, second):
    follower = at([0.3], lambda level: level + first, at([1.2], lambda level: level - second, lambda level: level))
    generate.op(tmp_path / op.DATA, VDD, out_follower=follower)
    found = op.measure(tmp_path)
    assert found["false_levels"] == 2
    assert found["follow_error_max_mv"] == pytest.approx(25.0, abs=1e-3)


def test_level_false_in_every_way_counts_once(tmp_path):
    generate.op(tmp_path / op.DATA, VDD, out_follower=follower_off([0.9], 0.05),
                out_open=at([0.9], lambda cm: 0.5, lambda cm: VDD / 2),
                iref_follower=at([0.9], lambda level: 0.0, lambda level: 2e-6))
    found = op.measure(tmp_path)
    assert found["false_levels"] == 1 and found["iref_outside"] == 1


@pytest.mark.parametrize("levels, reason", [
    ([level for level in grid.openloop_grid(VDD) if abs(level - 0.5) > 1e-9] + [0.405], "not the open-loop grid"),
    (list(grid.openloop_grid(VDD)), "not the open-loop grid"),
    ([0.405] + list(grid.openloop_grid(VDD)), "not the open-loop grid"),
    (list(grid.openloop_grid(1.62)) + [0.405], "not the open-loop grid"),
])
def test_wrong_levels_are_refused(tmp_path, levels, reason):
    generate.op(tmp_path / op.DATA, VDD, levels=levels)
    with pytest.raises(MeasureError, match=reason):
        op.measure(tmp_path)


def test_supply_that_changes_between_levels_is_refused(tmp_path):
    generate.op(tmp_path / op.DATA, VDD, vdd_v=at([1.2], lambda level: 1.62, lambda level: VDD))
    with pytest.raises(MeasureError, match="disagree on VDD"):
        op.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(op, tmp_path)
    assert code == 1 and out == "" and "no such file" in err


def test_truncated_row_fails_and_prints_no_figure(tmp_path, run_post):
    path = tmp_path / op.DATA
    generate.op(path, VDD)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    code, found, out, _ = run_post(op, tmp_path)
    assert code == 1 and out == ""


def test_missing_column_is_refused(tmp_path):
    path = tmp_path / op.DATA
    generate.op(path, VDD)
    path.write_text(path.read_text().replace("iref_open", "iref_openx", 1))
    with pytest.raises(MeasureError, match="no column iref_open"):
        op.measure(tmp_path)


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.op(tmp_path / op.DATA, VDD)
    code, found, out, _ = run_post(op, tmp_path)
    assert code == 0 and set(found) == FIGURES and found["levels"] == 88
