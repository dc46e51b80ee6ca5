# ----------------------------------------------------------------------------
# test_startup.py  Tests of the start-up measurement
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.startup import measure, settle_time
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_folder(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "startup.txt")
    return tmp_path


def test_ramp_enters_band_between_samples(tmp_path):
    figures = measure(run_folder(tmp_path, "startup_ramp.txt"))
    assert figures["start_us"] == pytest.approx(14.849, abs=1e-3)
    assert figures["iref_final_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["startup_final_na"] == pytest.approx(0.5, rel=1e-6)


def test_early_crossing_is_not_the_start(tmp_path):
    figures = measure(run_folder(tmp_path, "startup_early_crossing.txt"))
    assert figures["start_us"] == pytest.approx(16.8, abs=1e-3)


def test_overshoot_enters_band_from_above(tmp_path):
    figures = measure(run_folder(tmp_path, "startup_overshoot.txt"))
    assert figures["start_us"] == pytest.approx(17.6, abs=1e-3)


def test_settle_time_of_a_flat_signal_is_its_first_sample():
    time = np.array([0.0, 1e-6, 2e-6])
    assert settle_time(time, np.full(3, 2e-6)) == 0.0


def test_leak_just_under_one_percent_passes(tmp_path):
    figures = measure(run_folder(tmp_path, "startup_leak_under.txt"))
    assert figures["startup_final_na"] == pytest.approx(19.0, rel=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("startup_dead.txt", "outside"),
    ("startup_high.txt", "outside"),
    ("startup_negative.txt", "outside"),
    ("startup_stuck.txt", "still carries"),
    ("startup_leak_over.txt", "still carries"),
    ("startup_short.txt", "run ends"),
    ("startup_garbled.txt", "under"),
    (None, "no such file"),
])
def test_refused(tmp_path, case, reason):
    with pytest.raises(MeasureError, match=reason):
        measure(run_folder(tmp_path, case))


def test_missing_column_is_refused(tmp_path):
    text = (CASES / "startup_ramp.txt").read_text().replace("istart", "ibias")
    (tmp_path / "startup.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column istart"):
        measure(tmp_path)


def post(tmp_path, case):
    run_folder(tmp_path, case)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "meas.startup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    result = post(tmp_path, "startup_ramp.txt")
    assert result.returncode == 0
    assert "start_us = 14.849" in result.stdout
    assert "iref_final_ua = 2" in result.stdout


def test_post_prints_nothing_when_stuck(tmp_path):
    result = post(tmp_path, "startup_stuck.txt")
    assert result.returncode != 0
    assert result.stdout == ""
