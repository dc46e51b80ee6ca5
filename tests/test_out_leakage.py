# ----------------------------------------------------------------------------
# test_out_leakage.py  Power-down output leakage measurement
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from meas import out_leakage
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "out_leakage.txt")
    return tmp_path


@pytest.mark.parametrize("case, low, high", [
    ("out_leakage_known.txt", 3.0, -7.0),
    ("out_leakage_swapped.txt", -7.0, 3.0),
])
def test_signed_windows_and_larger_magnitude(tmp_path, case, low, high):
    found = out_leakage.measure(run_folder(tmp_path, case))
    assert found["leak_low_na"] == pytest.approx(low, rel=1e-6)
    assert found["leak_high_na"] == pytest.approx(high, rel=1e-6)
    assert found["leak_na"] == pytest.approx(7.0, rel=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("out_leakage_not_held.txt", "not held at 1.7 V"),
    ("out_leakage_far_off.txt", "not held at 0.1 V"),
    ("out_leakage_far_stuck.txt", "never reaches"),
    ("out_leakage_en_high.txt", "en is not low from 80 to 100 us"),
    ("out_leakage_short.txt", "does not cover 80 to 100 us"),
    ("out_leakage_late.txt", "does not cover 40 to 60 us"),
    ("out_leakage_garbled.txt", "under 5 names"),
    (None, "no such file"),
])
def test_refused(tmp_path, case, reason):
    with pytest.raises(MeasureError, match=reason):
        out_leakage.measure(run_folder(tmp_path, case))


@pytest.mark.parametrize("case", ["out_leakage_en_high.txt", "out_leakage_garbled.txt", None])
def test_post_prints_nothing_on_failure(tmp_path, run_post, case):
    code, found, out, _ = run_post(out_leakage, run_folder(tmp_path, case))
    assert code == 1 and out == ""


def test_post_prints_every_figure(tmp_path, run_post):
    code, found, out, _ = run_post(out_leakage, run_folder(tmp_path, "out_leakage_known.txt"))
    assert code == 0 and set(found) == {"leak_low_na", "leak_high_na", "leak_na"}
