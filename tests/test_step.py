# ----------------------------------------------------------------------------
# test_step.py  Follower step measurement
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import step
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def exponential(constant):
    return lambda time, start, initial, final: generate.exponential(time, start, initial, final, constant)


def slewing(rate, tail=0.05):
    """A ramp at rate until tail volts short of final, then an exponential with the same slope."""
    constant = tail / rate

    def shape(time, start, initial, final):
        direction = np.sign(final - initial)
        ramp_end = start + (abs(final - initial) - tail) / rate
        ramp = initial + direction * rate * np.clip(time - start, 0, None)
        late = final - direction * tail * np.exp(-np.clip(time - ramp_end, 0, None) / constant)
        return np.where(time < ramp_end, ramp, late)

    return shape


def test_exponential_settling_slew_and_no_overshoot(tmp_path):
    generate.step(tmp_path / step.DATA, VDD, exponential(100e-9), exponential(150e-9))
    found = step.measure(tmp_path)
    assert found["settle_rise_us"] == pytest.approx(0.1 * math.log(1000), rel=2e-3)
    assert found["settle_fall_us"] == pytest.approx(0.15 * math.log(1000), rel=2e-3)
    assert found["slew_rise_vus"] == pytest.approx(0.64 / (0.1 * math.log(9)), rel=2e-3)
    assert found["slew_fall_vus"] == pytest.approx(0.64 / (0.15 * math.log(9)), rel=2e-3)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_worse_edge_either_way(tmp_path, rise, fall):
    generate.step(tmp_path / step.DATA, VDD, exponential(rise), exponential(fall))
    found = step.measure(tmp_path)
    assert found["settle_us"] == pytest.approx(1e6 * max(rise, fall) * math.log(1000), rel=2e-3)
    assert found["settle_rise_us"] == pytest.approx(1e6 * rise * math.log(1000), rel=2e-3)
    assert found["settle_fall_us"] == pytest.approx(1e6 * fall * math.log(1000), rel=2e-3)


def test_slew_limited_edges(tmp_path):
    generate.step(tmp_path / step.DATA, VDD, slewing(1.5e6), slewing(1.0e6))
    found = step.measure(tmp_path)
    assert found["slew_rise_vus"] == pytest.approx(1.5, rel=2e-3)
    assert found["slew_fall_vus"] == pytest.approx(1.0, rel=2e-3)
    ramp = 0.75 / 1.5 + (0.05 / 1.5) * math.log(0.05 / 0.0008)
    assert found["settle_rise_us"] == pytest.approx(ramp, rel=2e-3)


@pytest.mark.parametrize("rising_rings", [True, False])
def test_overshoot_of_either_edge(tmp_path, rising_rings):
    damping = 0.5

    def ringing(time, start, initial, final):
        return generate.underdamped(time, start, initial, final, damping, 2e6)

    quiet = exponential(100e-9)
    generate.step(tmp_path / step.DATA, VDD, ringing if rising_rings else quiet, quiet if rising_rings else ringing)
    found = step.measure(tmp_path)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    assert found["overshoot_pct"] == pytest.approx(expected, rel=1e-2)
    envelope = math.log(1000 / math.sqrt(1 - damping**2)) / (damping * 2 * math.pi * 2e6)
    ringing_settle = found["settle_rise_us" if rising_rings else "settle_fall_us"]
    assert 0.5 * envelope * 1e6 < ringing_settle <= envelope * 1e6
    assert found["settle_us"] == pytest.approx(ringing_settle)


def test_output_not_settled_before_next_edge_fails(tmp_path):
    generate.step(tmp_path / step.DATA, VDD, exponential(3e-6), exponential(100e-9))
    with pytest.raises(MeasureError, match="settled|still"):
        step.measure(tmp_path)


def test_input_levels_of_another_supply_are_refused(tmp_path):
    generate.step(tmp_path / step.DATA, 1.62, exponential(100e-9), exponential(100e-9))
    path = tmp_path / step.DATA
    table = np.loadtxt(path, skiprows=1)
    table[:, 3] = np.minimum(table[:, 0] / 10e-6, 1) * 1.8
    path.write_text(" time src out vdd\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in table) + "\n")
    with pytest.raises(MeasureError, match="input holds"):
        step.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(step, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["step_no_supply.txt", "step_truncated.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / step.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(step, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.step(tmp_path / step.DATA, VDD, exponential(100e-9), exponential(100e-9))
    code, found, out, _ = run_post(step, tmp_path)
    assert code == 0
    assert set(found) == {"settle_us", "settle_rise_us", "settle_fall_us", "slew_rise_vus", "slew_fall_vus", "overshoot_pct"}
