# ----------------------------------------------------------------------------
# test_g2_step.py  Gain-of-two step measurement
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cases import generate
from meas import g2_step, step
from meas.wrdata import MeasureError

VDD = 1.62
CHANGES = (30e-6, 45e-6)


def write(folder, rise, fall, input_step=0.4, gain=2.0):
    """step.txt with inp stepping by input_step about mid-supply and out gain times as far about it."""
    middle = VDD / 2
    time = generate.sample_times(60e-6, 2e-9, CHANGES)
    low, high = middle - input_step / 2, middle + input_step / 2
    source = generate.pwl(time, generate.held_input([low, high, low], CHANGES))
    out_low, out_high = middle - gain * input_step / 2, middle + gain * input_step / 2
    starts = [change + generate.EDGE_S / 2 for change in CHANGES]
    rising = generate.exponential(time, starts[0], out_low, out_high, rise)
    reached = generate.exponential(np.array([CHANGES[1]]), starts[0], out_low, out_high, rise)[0]
    output = np.where(time < CHANGES[1], rising, generate.exponential(time, starts[1], reached, out_low, fall))
    generate.write(folder / step.DATA, [{"time": time, "src": source, "out": output, "vdd": generate.ramp_supply(time, VDD)}])


@pytest.mark.parametrize("rise, fall", [(200e-9, 400e-9), (400e-9, 200e-9)])
def test_band_is_a_thousandth_of_the_output_step(tmp_path, rise, fall):
    write(tmp_path, rise, fall)
    found = g2_step.measure(tmp_path)
    assert found["settle_us"] == pytest.approx(1e6 * max(rise, fall) * math.log(1000), rel=2e-3)
    assert found["slew_rise_vus"] == pytest.approx(0.64 / (1e6 * rise * math.log(9)), rel=2e-3)


def test_unity_step_refused(tmp_path):
    write(tmp_path, 200e-9, 200e-9, input_step=0.8, gain=1.0)
    with pytest.raises(MeasureError, match="not"):
        g2_step.measure(tmp_path)


def test_missing(tmp_path, run_post):
    code, found, out, _ = run_post(g2_step, tmp_path)
    assert code == 1 and out == ""
