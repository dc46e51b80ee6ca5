# ----------------------------------------------------------------------------
# test_swing.py  Follower rail gap measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cases import generate
from meas import swing
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.62


@pytest.mark.parametrize("low, high", [(35e-3, 50e-3), (50e-3, 35e-3)])
def test_worse_rail_either_way(tmp_path, low, high):
    generate.swing(tmp_path / swing.DATA, VDD, low, high)
    found = swing.measure(tmp_path)
    assert found["gap_low_mv"] == pytest.approx(1e3 * low, abs=1e-3)
    assert found["gap_high_mv"] == pytest.approx(1e3 * high, abs=1e-3)
    assert found["rail_gap_mv"] == pytest.approx(50.0, abs=1e-3)


def test_gap_is_measured_from_the_supply_in_the_table(tmp_path):
    generate.swing(tmp_path / swing.DATA, 1.98, 20e-3, 30e-3)
    assert swing.measure(tmp_path)["gap_high_mv"] == pytest.approx(30.0, abs=1e-3)


def test_output_still_moving_fails(tmp_path):
    generate.swing(tmp_path / swing.DATA, VDD, 35e-3, 35e-3, constant=3e-6)
    with pytest.raises(MeasureError, match="moves"):
        swing.measure(tmp_path)


def test_input_short_of_the_rail_is_refused(tmp_path):
    generate.held(tmp_path / swing.DATA, VDD, [0.0, VDD - 0.1], [0.03, -0.03], (30e-6,), 45e-6)
    with pytest.raises(MeasureError, match="does not hold"):
        swing.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(swing, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["step_no_supply.txt", "step_truncated.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / swing.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(swing, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.swing(tmp_path / swing.DATA, VDD, 35e-3, 40e-3)
    code, found, out, _ = run_post(swing, tmp_path)
    assert code == 0 and set(found) == {"rail_gap_mv", "gap_low_mv", "gap_high_mv"}
