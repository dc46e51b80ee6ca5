# ----------------------------------------------------------------------------
# test_modes.py  Mode change measurement
# ----------------------------------------------------------------------------
import math

import pytest

from cases import generate
from meas import modes
from meas.wrdata import MeasureError

VDD = 1.8
DATA = "modes.txt"
FINALS = {"toggle_low": 0.1, "toggle_high": 1.7, "late": 0.9, "ramp": 0.9}

# Toggled followers wake from mid-supply, where the load holds them, and the
# others are kicked at wake.
SETTLES = {"toggle_low": (0.9, 0.2e-6), "toggle_high": (0.9, 0.3e-6), "late": (0.6, 0.25e-6), "ramp": (0.45, 0.4e-6)}
TOGGLED = [(0, 0), (10e-9, VDD), (30e-6, VDD), (30.01e-6, 0)]


def settle_us(initial, final, constant):
    return 1e6 * constant * math.log(abs(initial - final) / 1e-3)


def test_settling_from_each_last_rising_edge(tmp_path):
    generate.modes(tmp_path / DATA, VDD, SETTLES)
    found = modes.measure(tmp_path)
    for name, (initial, constant) in SETTLES.items():
        assert found[f"{name}_settle_us"] == pytest.approx(settle_us(initial, FINALS[name], constant), rel=2e-3), name
        assert found[f"{name}_error_mv"] == pytest.approx(0.0, abs=1e-6), name
        assert found[f"{name}_iref_ua"] == pytest.approx(2.0, rel=1e-6), name


def test_signed_errors_and_references_of_each_case(tmp_path):
    offsets = {"toggle_low": 0.004, "toggle_high": -0.006, "late": 0.002, "ramp": -0.009}
    iref = {"toggle_low": 1.5e-6, "toggle_high": 2.5e-6, "late": 3.0e-6, "ramp": 1.2e-6}
    generate.modes(tmp_path / DATA, VDD, SETTLES, offsets=offsets, iref=iref)
    found = modes.measure(tmp_path)
    for name, (initial, constant) in SETTLES.items():
        final = FINALS[name] + offsets[name]
        assert found[f"{name}_settle_us"] == pytest.approx(settle_us(initial, final, constant), rel=2e-3), name
        assert found[f"{name}_error_mv"] == pytest.approx(1e3 * offsets[name], abs=1e-6), name
        assert found[f"{name}_iref_ua"] == pytest.approx(1e6 * iref[name], rel=1e-6), name


@pytest.mark.parametrize("name, corners", [
    ("toggle_low", TOGGLED),
    ("toggle_high", TOGGLED[:-1] + [(30.01e-6, 1e-3)]),
    ("late", [(0, 0)]),
    ("ramp", [(0, 0), (5e-6, 0), (5.01e-6, VDD / 2), (10e-6, VDD), (60e-6, VDD), (60.01e-6, 0)]),
])
def test_en_that_ends_low_is_refused(tmp_path, name, corners):
    generate.modes(tmp_path / DATA, VDD, SETTLES, enables={name: corners})
    with pytest.raises(MeasureError, match=f"en of {name} ends low"):
        modes.measure(tmp_path)


def test_en_high_from_the_start_is_refused(tmp_path):
    generate.modes(tmp_path / DATA, VDD, SETTLES, enables={"late": [(0, VDD)]})
    with pytest.raises(MeasureError, match="en of late never rises"):
        modes.measure(tmp_path)


@pytest.mark.parametrize("name", list(SETTLES))
@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_case_ending_off_its_input_is_refused(tmp_path, name, offset):
    generate.modes(tmp_path / DATA, VDD, SETTLES, offsets={name: offset})
    with pytest.raises(MeasureError, match=f"{name} ends at"):
        modes.measure(tmp_path)


@pytest.mark.parametrize("name, current", [("toggle_high", 0.8e-6), ("ramp", 4.5e-6)])
def test_reference_out_of_band_is_refused(tmp_path, name, current):
    generate.modes(tmp_path / DATA, VDD, SETTLES, iref={name: current})
    with pytest.raises(MeasureError, match=rf"outside .*\({name}\)|\({name}\).*outside"):
        modes.measure(tmp_path)


def test_missing_column_is_refused(tmp_path):
    path = tmp_path / DATA
    generate.modes(path, VDD, SETTLES)
    path.write_text(path.read_text().replace("iref_ramp", "iref_rampx", 1))
    with pytest.raises(MeasureError, match="no column iref_ramp"):
        modes.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(modes, tmp_path)
    assert code == 1 and out == "" and "no such file" in err


def test_en_that_ends_low_prints_no_figure(tmp_path, run_post):
    generate.modes(tmp_path / DATA, VDD, SETTLES, enables={"toggle_low": TOGGLED})
    code, found, out, _ = run_post(modes, tmp_path)
    assert code == 1 and out == ""


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.modes(tmp_path / DATA, VDD, SETTLES)
    code, found, out, _ = run_post(modes, tmp_path)
    assert code == 0
    assert set(found) == {f"{name}_{figure}" for name in SETTLES for figure in ("settle_us", "error_mv", "iref_ua")}
