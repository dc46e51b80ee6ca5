# ----------------------------------------------------------------------------
# test_thd_mid.py  Follower THD about mid-supply
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cases import generate
from meas import thd_mid
from meas.wrdata import MeasureError

VDD = 1.8
AMPLITUDE = 0.2


def record(path, harmonics, amplitude=AMPLITUDE, level=VDD / 2, stop=10.1e-3, step_s=0.5e-6):
    """thd_mid.txt: a 1 kHz sine about level with {order: volts} harmonics, after a supply ramp."""
    time = np.arange(0, stop + step_s / 2, step_s)
    out = level + amplitude * np.sin(2 * np.pi * 1e3 * time)
    for order, size in harmonics.items():
        out = out + size * np.sin(2 * np.pi * order * 1e3 * time + 0.4 * order)
    supply = np.minimum(time / 10e-6, 1) * VDD
    generate.write(path, [{"time": time, "out": out, "vdd": supply}])


def split(dbc):
    """Harmonics 2 and 3 sharing a total of dbc below the fundamental, 3 to 1 in power."""
    total = AMPLITUDE * 10 ** (dbc / 20)
    return {2: total * math.sqrt(0.75), 3: total * math.sqrt(0.25)}


@pytest.mark.parametrize("dbc", [-70.0, -60.0])
def test_known_harmonics(tmp_path, dbc):
    record(tmp_path / thd_mid.DATA, split(dbc))
    found = thd_mid.measure(tmp_path)
    assert found["thd_dbc"] == pytest.approx(dbc, abs=0.05)
    assert found["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-6)


def test_fifth_counts_and_sixth_does_not(tmp_path):
    fifth = AMPLITUDE * 10 ** (-70 / 20)
    record(tmp_path / thd_mid.DATA, {5: fifth, 6: 100 * fifth, 9: 100 * fifth})
    assert thd_mid.measure(tmp_path)["thd_dbc"] == pytest.approx(-70.0, abs=0.05)


def test_doubled_harmonic_moves_thd_by_6_db(tmp_path):
    found = []
    for factor in (1, 2):
        folder = tmp_path / str(factor)
        folder.mkdir()
        record(folder / thd_mid.DATA, {order: factor * size for order, size in split(-70.0).items()})
        found.append(thd_mid.measure(folder)["thd_dbc"])
    assert found[1] - found[0] == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("shift", [-8e-3, 8e-3])
def test_offset_within_the_tolerance_is_kept(tmp_path, shift):
    record(tmp_path / thd_mid.DATA, split(-70.0), level=VDD / 2 + shift)
    assert thd_mid.measure(tmp_path)["thd_dbc"] == pytest.approx(-70.0, abs=0.05)


@pytest.mark.parametrize("level", [VDD / 2 - 0.03, VDD / 2 + 0.03, 0.5, VDD - 0.3])
def test_sine_about_another_level_is_refused(tmp_path, level):
    record(tmp_path / thd_mid.DATA, split(-70.0), level=level)
    with pytest.raises(MeasureError, match="mid-supply"):
        thd_mid.measure(tmp_path)


@pytest.mark.parametrize("amplitude", [0.1, 0.7])
def test_wrong_amplitude_is_refused(tmp_path, amplitude):
    record(tmp_path / thd_mid.DATA, {2: amplitude * 1e-3}, amplitude=amplitude)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_mid.measure(tmp_path)


def test_short_record_is_refused(tmp_path):
    record(tmp_path / thd_mid.DATA, split(-70.0), stop=5e-3)
    with pytest.raises(MeasureError, match="shorter"):
        thd_mid.measure(tmp_path)


def test_record_without_the_supply_is_refused(tmp_path):
    time = np.arange(0, 10.1e-3, 0.5e-6)
    generate.write(tmp_path / thd_mid.DATA, [{"time": time, "out": VDD / 2 + AMPLITUDE * np.sin(2e3 * np.pi * time)}])
    with pytest.raises(MeasureError, match="no column vdd"):
        thd_mid.measure(tmp_path)


def test_post_prints_the_figure(tmp_path, run_post):
    record(tmp_path / thd_mid.DATA, split(-60.0))
    code, found, _, _ = run_post(thd_mid, tmp_path)
    assert code == 0
    assert found["thd_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_missing_record_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, _, err = run_post(thd_mid, tmp_path)
    assert code == 1 and not found and "no such file" in err


def test_garbled_record_fails_and_prints_no_figure(tmp_path, run_post):
    record(tmp_path / thd_mid.DATA, split(-70.0))
    lines = (tmp_path / thd_mid.DATA).read_text().splitlines()
    lines[5000] = lines[5000][:30]
    (tmp_path / thd_mid.DATA).write_text("\n".join(lines) + "\n")
    code, found, _, err = run_post(thd_mid, tmp_path)
    assert code == 1 and not found and "values under" in err
