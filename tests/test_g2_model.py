# ----------------------------------------------------------------------------
# test_g2_model.py  Gain-of-two bandwidth of the model against transistors
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import model_cases
from meas import g2_model
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


@pytest.mark.parametrize("corner", [0.9e6, 1.8e6])
def test_first_order_corner_of_the_model(tmp_path, corner):
    model_cases.bandwidth(tmp_path / "bandwidth.txt", VDD, corner, iref=None)
    found, gain = g2_model.bandwidth(tmp_path / "bandwidth.txt", reference=False)
    assert found == pytest.approx(corner, rel=2e-3)
    assert gain == pytest.approx(2, rel=1e-6)


def test_transistor_table_needs_its_reference_current(tmp_path):
    model_cases.bandwidth(tmp_path / "bandwidth.txt", VDD, 1.5e6, iref=None)
    with pytest.raises(MeasureError, match="no column iref"):
        g2_model.bandwidth(tmp_path / "bandwidth.txt")
    model_cases.bandwidth(tmp_path / "bandwidth.txt", VDD, 1.5e6, iref=0.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        g2_model.bandwidth(tmp_path / "bandwidth.txt")


def test_response_that_never_falls_3_db_is_refused(tmp_path):
    model_cases.bandwidth(tmp_path / "bandwidth.txt", VDD, None, iref=None)
    with pytest.raises(MeasureError, match="never falls"):
        g2_model.bandwidth(tmp_path / "bandwidth.txt", reference=False)


def test_missing_or_garbled_response_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        g2_model.bandwidth(tmp_path / "bandwidth.txt", reference=False)
    with pytest.raises(MeasureError, match="values under"):
        g2_model.bandwidth(CASES / "g2_model_garbled.txt", reference=False)


@pytest.mark.parametrize("model_hz, transistors_hz, error", [
    (1.1e6, 1.0e6, 10.0),
    (0.9e6, 1.0e6, 10.0),
    (2.0e6, 1.0e6, 100.0),
    (1.0e6, 2.0e6, 50.0),
])
def test_bandwidth_error_is_relative_to_the_transistors(model_hz, transistors_hz, error):
    assert g2_model.bandwidth_error(model_hz, transistors_hz) == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("model_hz, transistors_hz", [(0.0, 1e6), (1e6, -1e6), (np.nan, 1e6)])
def test_bandwidth_error_refuses_a_missing_bandwidth(model_hz, transistors_hz):
    with pytest.raises(MeasureError, match="cannot be compared"):
        g2_model.bandwidth_error(model_hz, transistors_hz)
