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
NAMES = ("offset_01_mv", "offset_mid_mv", "offset_top_mv")


def test_known_signed_offsets(tmp_path):
    generate.offset(tmp_path / offset.DATA, VDD, [2e-3, -3e-3, 1e-3])
    found = offset.measure(tmp_path)
    assert [found[name] for name in NAMES] == pytest.approx([2.0, -3.0, 1.0], abs=1e-3)
    assert found["offset_max_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["held"] == 1


@pytest.mark.parametrize("worst", range(3))
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_at_each_level_and_sign(tmp_path, worst, sign):
    offsets = [0.5e-3, -1e-3, 1.5e-3]
    offsets[worst] = sign * 9e-3
    generate.offset(tmp_path / offset.DATA, VDD, offsets)
    found = offset.measure(tmp_path)
    assert found[NAMES[worst]] == pytest.approx(sign * 9.0, abs=1e-3)
    assert found["offset_max_mv"] == pytest.approx(9.0, abs=1e-3)
    assert found["held"] == 0


@pytest.mark.parametrize("size, held", [(7.9e-3, 1), (8.1e-3, 0)])
def test_held_limit(tmp_path, size, held):
    generate.offset(tmp_path / offset.DATA, VDD, [1e-3, size, -1e-3])
    assert offset.measure(tmp_path)["held"] == held


def test_output_still_moving_fails(tmp_path):
    generate.offset(tmp_path / offset.DATA, VDD, [1e-3, 1e-3, 1e-3], constant=3e-6)
    with pytest.raises(MeasureError, match="moves"):
        offset.measure(tmp_path)


def test_levels_of_another_supply_are_refused(tmp_path):
    generate.held(tmp_path / offset.DATA, VDD, [0.1, 0.9, 1.7], [0, 0, 0], (30e-6, 40e-6), 50e-6)
    with pytest.raises(MeasureError, match="holds"):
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
    generate.offset(tmp_path / offset.DATA, VDD, [1e-3, 1e-3, 1e-3])
    code, found, out, _ = run_post(offset, tmp_path)
    assert code == 0 and set(found) == {"offset_max_mv", "held", *NAMES}
