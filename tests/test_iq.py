# ----------------------------------------------------------------------------
# test_iq.py  Tests of the quiescent-current measurement
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas.iq import measure
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_folder(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "iq.txt")
    return tmp_path


def test_time_average_over_unequal_steps(tmp_path):
    figures = measure(run_folder(tmp_path, "iq_known.txt"))
    assert figures["idd_ua"] == pytest.approx(104.5, rel=1e-6)
    assert figures["iref_ua"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("iq_low.txt", "outside"),
    ("iq_high.txt", "outside"),
    ("iq_dip_first.txt", "outside"),
    ("iq_dip_last.txt", "outside"),
    ("iq_negative.txt", "not positive"),
    ("iq_short.txt", "under 10 us"),
    ("iq_early.txt", "before the buffer settles"),
    ("iq_garbled.txt", "under"),
    (None, "no such file"),
])
def test_refused(tmp_path, case, reason):
    with pytest.raises(MeasureError, match=reason):
        measure(run_folder(tmp_path, case))


def test_post_prints_nothing_when_reference_is_low(tmp_path):
    run_folder(tmp_path, "iq_low.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "meas.iq"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
