# ----------------------------------------------------------------------------
# test_g2_bandwidth.py  Gain-of-two closed-loop -3 dB frequency
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import generate
from meas import g2_bandwidth
from meas.wrdata import MeasureError

VDD = 1.8


def second_order(frequency, gain, natural_hz, damping):
    s = 2j * np.pi * frequency / (2 * np.pi * natural_hz)
    return gain / (s * s + 2 * damping * s + 1)


def write(folder, response, frequency=None, out=VDD / 2, iref=2e-6):
    frequency = generate.frequencies(50) if frequency is None else frequency
    size = frequency.size
    generate.write(folder / g2_bandwidth.DATA, [[
        ("frequency", frequency), ("gain", response(frequency)), ("out_dc", np.full(size, out)),
        ("iref", np.full(size, iref)), ("vdd_v", np.full(size, VDD))]])


@pytest.mark.parametrize("corner", [0.8e6, 1.6e6])
def test_first_order_corner(tmp_path, corner):
    write(tmp_path, lambda frequency: 2 / (1 + 1j * frequency / corner))
    found = g2_bandwidth.measure(tmp_path)
    assert found["bw_mhz"] == pytest.approx(corner / 1e6, rel=2e-3)
    assert found["gain_dc"] == pytest.approx(2, rel=1e-6)
    assert found["peaking_db"] == pytest.approx(0, abs=1e-3)


def test_peaking_response(tmp_path):
    # damping 0.3: peak 1 / (2 z sqrt(1 - z^2)), -3 dB at wn sqrt(1 - 2z^2 + sqrt(2 - 4z^2 + 4z^4))
    damping = 0.3
    write(tmp_path, lambda frequency: second_order(frequency, 1.99, 1e6, damping))
    found = g2_bandwidth.measure(tmp_path)
    corner = np.sqrt(1 - 2 * damping**2 + np.sqrt(2 - 4 * damping**2 + 4 * damping**4))
    assert found["bw_mhz"] == pytest.approx(corner, rel=3e-3)
    assert found["peaking_db"] == pytest.approx(20 * np.log10(1 / (2 * damping * np.sqrt(1 - damping**2))), abs=0.02)
    np.testing.assert_allclose(np.loadtxt(tmp_path / g2_bandwidth.PLOT, delimiter=",", skiprows=1)[0, 1],
                               20 * np.log10(1.99), atol=1e-4)


@pytest.mark.parametrize("change, reason", [
    ({"response": lambda frequency: np.full(frequency.size, 2 + 0j)}, "never falls"),
    ({"frequency": np.logspace(2, 9, 351)}, "above 10 Hz"),
    ({"out": 0.5}, "not at mid-supply"),
    ({"iref": 6e-6}, "outside"),
])
def test_refused(tmp_path, change, reason):
    options = {"response": lambda frequency: 2 / (1 + 1j * frequency / 1e6)}
    options.update(change)
    write(tmp_path, **options)
    with pytest.raises(MeasureError, match=reason):
        g2_bandwidth.measure(tmp_path)


def test_missing_and_garbled(tmp_path, run_post):
    with pytest.raises(MeasureError, match="no such file"):
        g2_bandwidth.measure(tmp_path)
    (tmp_path / g2_bandwidth.DATA).write_text(" frequency gain gain out_dc iref vdd_v\n 1 2 0 0.9\n")
    code, found, out, _ = run_post(g2_bandwidth, tmp_path)
    assert code == 1 and out == ""
