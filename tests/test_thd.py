# ----------------------------------------------------------------------------
# test_thd.py  Follower THD by FFT
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cases import generate
from meas import thd
from meas.wrdata import MeasureError


def expected(amplitude, harmonics):
    return 10 * math.log10(sum(level**2 for level in harmonics.values()) / amplitude**2)


def test_known_harmonics(tmp_path):
    harmonics = {2: 0.7e-3, 3: 0.35e-3, 5: 0.07e-3}
    generate.follower_sine(tmp_path / thd.DATA, 0.7, harmonics)
    found = thd.measure_record(tmp_path / thd.DATA, tmp_path)
    assert found["thd_dbc"] == pytest.approx(expected(0.7, harmonics), abs=0.01)
    assert found["fundamental_v"] == pytest.approx(0.7, rel=1e-6)


def test_a_doubled_harmonic_moves_thd_by_6_db(tmp_path):
    generate.follower_sine(tmp_path / "one.txt", 0.7, {2: 0.7e-3})
    generate.follower_sine(tmp_path / "two.txt", 0.7, {2: 1.4e-3})
    one = thd.measure_record(tmp_path / "one.txt", tmp_path)["thd_dbc"]
    two = thd.measure_record(tmp_path / "two.txt", tmp_path)["thd_dbc"]
    assert one == pytest.approx(-60.0, abs=0.01)
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.01)


def test_harmonics_above_the_tenth_are_left_out(tmp_path):
    generate.follower_sine(tmp_path / thd.DATA, 0.7, {2: 0.7e-3, 11: 7e-3})
    assert thd.measure_record(tmp_path / thd.DATA, tmp_path)["thd_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_spectrum_file_holds_the_harmonics_in_dbc(tmp_path):
    generate.follower_sine(tmp_path / thd.DATA, 0.7, {3: 0.07e-3})
    thd.measure_record(tmp_path / thd.DATA, tmp_path)
    rows = np.loadtxt(tmp_path / thd.SPECTRUM, delimiter=",", skiprows=1)
    level = dict(zip(rows[:, 0], rows[:, 1]))
    assert level[1000.0] == pytest.approx(0.0, abs=1e-6)
    assert level[3000.0] == pytest.approx(-80.0, abs=0.01)
    assert rows[:, 0].max() <= thd.SPECTRUM_TOP_HZ


def test_pure_sine_gives_no_figure(tmp_path):
    # a record with no harmonic power at all did not come from a simulation
    value = 0.7 * np.sin(2 * np.pi * 1e3 * np.arange(16000) * 0.5e-6)
    frequency, amplitude = thd.spectrum(value, 0.5e-6)
    amplitude[16::8] = 0.0
    with pytest.raises(MeasureError, match="no harmonic"):
        thd.thd_dbc(frequency, amplitude)


def test_wrong_fundamental_level_is_refused(tmp_path):
    generate.follower_sine(tmp_path / thd.DATA, 0.35, {2: 0.35e-3})
    with pytest.raises(MeasureError, match="fundamental"):
        thd.measure_record(tmp_path / thd.DATA, tmp_path)


def test_short_record_is_refused(tmp_path):
    generate.follower_sine(tmp_path / thd.DATA, 0.7, {2: 0.7e-3}, stop=5e-3)
    with pytest.raises(MeasureError, match="shorter"):
        thd.measure_record(tmp_path / thd.DATA, tmp_path)


def test_uneven_sampling_is_refused():
    time = np.cumsum(np.r_[0, np.full(20000, 0.5e-6)])
    time[100] += 0.1e-6
    with pytest.raises(MeasureError, match="uniformly"):
        thd.record(time, np.sin(time))


def test_missing_or_garbled_record_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        thd.measure_record(tmp_path / thd.DATA, tmp_path)
    (tmp_path / thd.DATA).write_text(" time out\n 0 0.9\n 0.5e-6 x\n")
    with pytest.raises(MeasureError):
        thd.measure_record(tmp_path / thd.DATA, tmp_path)


def test_transistor_post_reads_the_run_folder(tmp_path, run_post):
    from meas import thd_transistors

    generate.follower_sine(tmp_path / thd.DATA, 0.7, {2: 0.7e-3}, stop=10.1e-3)
    code, figures, _, _ = run_post(thd_transistors, tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert (tmp_path / thd.SPECTRUM).is_file()


def test_transistor_post_without_a_record_fails(tmp_path, run_post):
    from meas import thd_transistors

    code, figures, _, err = run_post(thd_transistors, tmp_path)
    assert code == 1 and not figures and "no such file" in err
