# ----------------------------------------------------------------------------
# test_bias_block.py  Tests of the bias_ref block measurement
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from meas.bias_block import measure
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "bias_block.txt")
    return tmp_path


def test_final_currents_by_name(tmp_path):
    figures = measure(run_folder(tmp_path, "bias_block_known.txt"))
    expected = {"iref_ua": 2.0, "ibt_ua": 2.1, "ibs_ua": 2.2, "iab_ua": 2.3,
                "startup_na": 5.0, "idd_ua": 10.4}
    assert figures == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("bias_block_no_idd.txt", "no column idd"),
    ("bias_block_short.txt", "run ends"),
])
def test_refused(tmp_path, case, reason):
    with pytest.raises(MeasureError, match=reason):
        measure(run_folder(tmp_path, case))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure(tmp_path)
