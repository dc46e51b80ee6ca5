# ----------------------------------------------------------------------------
# test_openloop.py  Open-loop gain and UGF measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import grid, openloop
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def bump(level, centre=0.9, width=0.2):
    return np.exp(-(((level - centre) / width) ** 2))


def test_one_pole_known_ugf_and_gain(tmp_path):
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0)
    found = openloop.measure(tmp_path)
    assert found["ugf_min_mhz"] == pytest.approx(3.0, rel=1e-4)
    assert found["ugf_max_mhz"] == pytest.approx(3.0, rel=1e-4)
    assert found["ugf_spread"] == pytest.approx(0.0, abs=1e-4)
    assert found["gain_min_db"] == pytest.approx(90.0, abs=0.01)


def test_ugf_spread_with_maximum_in_the_middle(tmp_path):
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 2e6 * (1 + 0.3 * bump(cm)), lambda cm: 90.0)
    found = openloop.measure(tmp_path)
    assert found["ugf_max_mhz"] == pytest.approx(2.6, rel=1e-3)
    assert found["cm_ugf_max_v"] == pytest.approx(0.9)
    assert found["ugf_spread"] == pytest.approx(2.6 / found["ugf_min_mhz"] - 1, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_ugf_spread_with_maximum_first_or_last(tmp_path, rising):
    # UGF runs linearly from 2 MHz to 3 MHz across CM, one way or the other
    def ugf(level):
        share = level / VDD
        return 1e6 * (2 + (share if rising else 1 - share))

    generate.openloop(tmp_path / openloop.DATA, VDD, ugf, lambda cm: 90.0)
    found = openloop.measure(tmp_path)
    assert found["ugf_min_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert found["ugf_max_mhz"] == pytest.approx(3.0, rel=1e-4)
    assert found["ugf_spread"] == pytest.approx(0.5, rel=1e-3)
    assert found["cm_ugf_min_v"] == pytest.approx(0.0 if rising else VDD)
    assert found["cm_ugf_max_v"] == pytest.approx(VDD if rising else 0.0)


@pytest.mark.parametrize("low_end", [True, False])
def test_gain_ends_and_least_gain_in_range(tmp_path, low_end):
    # gain falls towards one CM end; the rail points themselves are lower still and must not count
    def gain(level):
        if level < 0.05 or level > VDD - 0.05:
            return 50.0
        distance = level if low_end else VDD - level
        return 90.0 - 10.0 * (1 - distance / VDD)

    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, gain)
    found = openloop.measure(tmp_path)
    near, far = 90.0 - 10.0 * (1 - 0.1 / VDD), 90.0 - 10.0 * (0.1 / VDD)
    assert found["gain_min_db"] == pytest.approx(near, abs=0.01)
    assert found["gain_low_db"] == pytest.approx(near if low_end else far, abs=0.01)
    assert found["gain_high_db"] == pytest.approx(far if low_end else near, abs=0.01)


def test_plot_table_is_written(tmp_path):
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0)
    openloop.measure(tmp_path)
    table = np.genfromtxt(tmp_path / openloop.PLOT, delimiter=",", names=True)
    assert list(table.dtype.names) == ["cm_v", "ugf_mhz", "gain_db"]
    assert np.allclose(table["cm_v"], grid.openloop_grid(VDD), atol=1e-6)
    assert np.allclose(table["ugf_mhz"], 3.0, rtol=1e-4)


def test_grid_without_vdd_is_refused(tmp_path):
    levels = grid.openloop_grid(VDD)[:-1]
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0, levels=levels)
    with pytest.raises(MeasureError, match="lacks"):
        openloop.measure(tmp_path)


def test_coarse_grid_is_refused(tmp_path):
    levels = np.array([0, 0.1, 0.2, 0.5, 0.9, 1.3, 1.6, 1.7, 1.8])
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0, levels=levels)
    with pytest.raises(MeasureError, match="steps by"):
        openloop.measure(tmp_path)


def test_servo_off_mid_supply_is_refused(tmp_path):
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0, out_of=lambda cm: 1.75 if cm > 1 else 0.9)
    with pytest.raises(MeasureError, match="servo"):
        openloop.measure(tmp_path)


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_is_refused(tmp_path, iref):
    # a dead or runaway reference gives a false operating point
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0, iref=iref)
    with pytest.raises(MeasureError, match="reference current"):
        openloop.measure(tmp_path)


def test_gain_that_never_falls_through_one_is_refused(tmp_path):
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e9, lambda cm: 90.0)
    with pytest.raises(MeasureError, match="never falls"):
        openloop.measure(tmp_path)


def test_inverted_gain_is_refused(tmp_path):
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0, sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        openloop.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(openloop, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["openloop_garbled.txt", "openloop_no_imaginary.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / openloop.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(openloop, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.openloop(tmp_path / openloop.DATA, VDD, lambda cm: 3e6, lambda cm: 90.0)
    code, found, out, _ = run_post(openloop, tmp_path)
    assert code == 0
    assert set(found) == {"ugf_min_mhz", "ugf_max_mhz", "ugf_spread", "gain_min_db", "gain_low_db",
                                 "gain_high_db", "cm_ugf_min_v", "cm_ugf_max_v"}
