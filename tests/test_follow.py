# ----------------------------------------------------------------------------
# test_follow.py  Follower triangle error measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cases import generate
from meas import follow
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
SLOPE = (VDD - 0.2) / 0.5e-3


@pytest.mark.parametrize("shift", [0.5e-3, -0.5e-3])
def test_lag_and_shift(tmp_path, shift):
    # lagging by 1 us costs SLOPE x 1 us on the edge where it adds to the shift
    generate.follow(tmp_path / follow.DATA, VDD, 1e-6, shift)
    found = follow.measure(tmp_path)
    assert found["error_max_mv"] == pytest.approx(1e3 * (SLOPE * 1e-6 + abs(shift)), rel=1e-3)


def test_error_outside_the_period_is_ignored(tmp_path):
    generate.follow(tmp_path / follow.DATA, VDD, 0.0, 1e-3, glitches=[(20e-6, 0.05), (1035e-6, -0.05)])
    assert follow.measure(tmp_path)["error_max_mv"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("moment", [31e-6, 530e-6, 1029e-6])
@pytest.mark.parametrize("size", [7e-3, -7e-3])
def test_error_anywhere_in_the_period_counts(tmp_path, moment, size):
    generate.follow(tmp_path / follow.DATA, VDD, 0.0, 1e-3, glitches=[(moment, size)])
    assert follow.measure(tmp_path)["error_max_mv"] == pytest.approx(1e3 * abs(size + 1e-3), rel=1e-3)


def test_wrong_period_is_refused(tmp_path):
    generate.follow(tmp_path / follow.DATA, VDD, 0.0, 0.0, period=0.5e-3)
    with pytest.raises(MeasureError, match="period"):
        follow.measure(tmp_path)


def test_wrong_peak_is_refused(tmp_path):
    generate.follow(tmp_path / follow.DATA, 1.62, 0.0, 0.0)
    path = tmp_path / follow.DATA
    path.write_text(path.read_text().replace("1.6200000000e+00", "1.8000000000e+00"))
    with pytest.raises(MeasureError, match="peaks"):
        follow.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(follow, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["step_no_supply.txt", "step_truncated.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / follow.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(follow, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_the_figure(tmp_path, run_post):
    generate.follow(tmp_path / follow.DATA, VDD, 1e-6, 0.0)
    code, found, out, _ = run_post(follow, tmp_path)
    assert code == 0 and set(found) == {"error_max_mv"}
