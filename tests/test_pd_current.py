# ----------------------------------------------------------------------------
# test_pd_current.py  Power-down supply current measurement
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from meas import pd_current
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "pd_current.txt")
    return tmp_path


@pytest.mark.parametrize("case, magnitude, signed", [
    ("pd_current_flat.txt", 5.0, 5.0),
    ("pd_current_ramp.txt", 5.0, 5.0),
    ("pd_current_negative.txt", 4.0, -4.0),
])
def test_time_average_of_the_window(tmp_path, case, magnitude, signed):
    found = pd_current.measure(run_folder(tmp_path, case))
    assert found["idd_na"] == pytest.approx(magnitude, rel=1e-6)
    assert found["idd_signed_na"] == pytest.approx(signed, rel=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("pd_current_en_high.txt", "not powered down"),
    ("pd_current_early.txt", "before 50 us"),
    ("pd_current_short.txt", "under 20 us"),
    ("pd_current_garbled.txt", "under 4 names"),
    (None, "no such file"),
])
def test_refused(tmp_path, case, reason):
    with pytest.raises(MeasureError, match=reason):
        pd_current.measure(run_folder(tmp_path, case))


@pytest.mark.parametrize("case", ["pd_current_en_high.txt", "pd_current_garbled.txt", None])
def test_post_prints_nothing_on_failure(tmp_path, run_post, case):
    code, found, out, _ = run_post(pd_current, run_folder(tmp_path, case))
    assert code == 1 and out == ""


def test_post_prints_both_figures(tmp_path, run_post):
    code, found, out, _ = run_post(pd_current, run_folder(tmp_path, "pd_current_negative.txt"))
    assert code == 0
    assert set(found) == {"idd_na", "idd_signed_na", "iref_na"}
    assert found["idd_na"] == pytest.approx(4.0, rel=1e-6)
    assert found["idd_signed_na"] == pytest.approx(-4.0, rel=1e-6)


def test_reference_left_on_is_printed_not_refused(tmp_path):
    found = pd_current.measure(run_folder(tmp_path, "pd_current_reference_on.txt"))
    assert found["iref_na"] == pytest.approx(2000.0, rel=1e-6)
    assert found["idd_na"] == pytest.approx(5.0, rel=1e-6)
