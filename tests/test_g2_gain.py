# ----------------------------------------------------------------------------
# test_g2_gain.py  Gain-of-two gain, output offset and input offset change
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import generate
from meas import g2_gain
from meas.wrdata import MeasureError

VDD = 1.62


def write_ref(folder, gain=2.0, offset=0.0, vdd=VDD, bend=0.0, iref=2e-6, levels=None):
    """gain_ref.txt: out = 2 inp - ref scaled to the gain, with ref through 10 ohm."""
    middle = vdd / 2
    reference = np.array(levels if levels is not None else [middle - 0.1, middle, middle + 0.1])
    output = middle + offset - (gain - 1) * (reference - middle)
    output[2] -= bend
    pin = reference + (output - reference) / 40e3 * 10
    generate.write(folder / "gain_ref.txt", [{
        "v-sweep": reference, "refs_v": reference, "out_v": output, "ref_v": pin,
        "inp_v": np.full(3, middle), "iref": np.full(3, iref), "vdd_v": np.full(3, vdd)}])


def write_in(folder, offset_of, vdd=VDD, low=None, high=None, steps=16):
    """gain_in.txt: inp swept over the levels that take out from 0.1 V to VDD - 0.1 V."""
    low = (0.1 + vdd / 2) / 2 if low is None else low
    high = (vdd - 0.1 + vdd / 2) / 2 if high is None else high
    source = np.linspace(low, high, steps + 1)
    generate.write(folder / "gain_in.txt", [{
        "v-sweep": source, "src_v": source, "out_v": 2 * source - vdd / 2,
        "offset": np.array([offset_of(value) for value in source]),
        "iref": np.full(source.size, 2e-6), "vdd_v": np.full(source.size, vdd)}])


def flat(value):
    return value


def step_at(level, below, above):
    return lambda value: below if value < level else above


def test_known_gain_and_offset(tmp_path):
    write_ref(tmp_path, gain=1.996, offset=5e-3)
    write_in(tmp_path, lambda value: 0.0)
    found = g2_gain.measure(tmp_path)
    assert found["gain"] == pytest.approx(1.996, abs=1e-6)
    assert found["gain_error_pct"] == pytest.approx(0.2, abs=1e-3)
    assert found["offset_out_mv"] == pytest.approx(5.0 - 5e-3 * 10 / 40e3 * 1e3, abs=1e-3)
    assert found["held"] == 1


@pytest.mark.parametrize("gain", [2.012, 1.988])
def test_gain_error_either_side(tmp_path, gain):
    write_ref(tmp_path, gain=gain)
    write_in(tmp_path, lambda value: 0.0)
    found = g2_gain.measure(tmp_path)
    assert found["gain_error_pct"] == pytest.approx(0.6, abs=1e-3)
    assert found["held"] == 0


@pytest.mark.parametrize("offset, held", [(-15e-3, 1), (-17e-3, 0), (17e-3, 0)])
def test_offset_sign_and_limit(tmp_path, offset, held):
    write_ref(tmp_path, offset=offset)
    write_in(tmp_path, lambda value: 0.0)
    found = g2_gain.measure(tmp_path)
    assert found["offset_out_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert found["offset_out_abs_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.01)
    assert found["held"] == held


@pytest.mark.parametrize("below, above", [(1e-3, -2e-3), (-2e-3, 1e-3)])
def test_offset_change_over_the_swing_either_order(tmp_path, below, above):
    write_ref(tmp_path)
    write_in(tmp_path, step_at(0.75, below, above))
    found = g2_gain.measure(tmp_path)
    assert found["offset_change_mv"] == pytest.approx(3.0, abs=1e-6)
    least_low = below < above
    assert (found["out_at_least_offset_v"] < found["out_at_greatest_offset_v"]) == least_low


@pytest.mark.parametrize("change, reason", [
    ({"gain": 0.5}, "rises with ref"),
    ({"bend": 2e-3}, "differ"),
    ({"levels": [0.6, 0.81, 1.01]}, "not mid-supply"),
    ({"iref": 0.5e-6}, "outside"),
])
def test_ref_steps_refused(tmp_path, change, reason):
    write_ref(tmp_path, **change)
    write_in(tmp_path, lambda value: 0.0)
    with pytest.raises(MeasureError, match=reason):
        g2_gain.measure(tmp_path)


@pytest.mark.parametrize("change, reason", [
    ({"low": 0.5}, "not"),
    ({"high": 1.0}, "not"),
    ({"steps": 8}, "16 steps"),
    ({"vdd": 1.8}, "VDD"),
])
def test_input_sweep_refused(tmp_path, change, reason):
    write_ref(tmp_path)
    write_in(tmp_path, lambda value: 0.0, **change)
    with pytest.raises(MeasureError, match=reason):
        g2_gain.measure(tmp_path)


def test_missing_and_garbled(tmp_path, run_post):
    write_ref(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        g2_gain.measure(tmp_path)
    (tmp_path / "gain_in.txt").write_text(" src_v out_v offset iref vdd_v\n 0.4 0.1 0\n")
    code, found, out, _ = run_post(g2_gain, tmp_path)
    assert code == 1 and out == ""
