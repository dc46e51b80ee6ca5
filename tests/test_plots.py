# ----------------------------------------------------------------------------
# test_plots.py  Readers of the datasheet curves
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas.datasheet import Listed, run_folder
from meas.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---- UGF against common mode ------------------------------------------------------
def test_ugf_table_is_read(tmp_path):
    path = write(tmp_path / "ugf_vs_cm.csv", "cm_v,ugf_mhz,gain_db\n0,3.16,79.4\n0.02,3.17,79.5\n1.8,3.38,88.5\n")
    table = plots.read_ugf_vs_cm(path)
    assert np.allclose(table["cm_v"], [0, 0.02, 1.8])
    assert np.allclose(table["ugf_mhz"], [3.16, 3.17, 3.38])
    assert np.allclose(table["gain_db"], [79.4, 79.5, 88.5])


@pytest.mark.parametrize("text, words", [
    ("cm_v,gain_db,ugf_mhz\n0,79.4,3.16\n", "header"),
    ("cm_v,ugf_mhz,gain_db\n0,3.16\n", "2 values under 3"),
    ("cm_v,ugf_mhz,gain_db\n0,3.16,x\n", "not a number"),
    ("cm_v,ugf_mhz,gain_db\n0.2,3.16,79\n0.1,3.2,79\n", "not strictly rising"),
    ("cm_v,ugf_mhz,gain_db\n0,0,79\n0.1,3.2,79\n", "not positive"),
])
def test_garbled_ugf_table_fails(tmp_path, text, words):
    with pytest.raises(MeasureError, match=words):
        plots.read_ugf_vs_cm(write(tmp_path / "ugf_vs_cm.csv", text))


def test_model_comparison_is_read_and_checked(tmp_path):
    path = write(tmp_path / "ugf_compare.csv", "cm_v,ugf_model_mhz,ugf_transistors_mhz\n0,3.0,3.1\n0.9,3.3,3.2\n")
    table = plots.read_ugf_compare(path)
    assert np.allclose(table["ugf_model_mhz"], [3.0, 3.3]) and np.allclose(table["ugf_transistors_mhz"], [3.1, 3.2])
    write(path, "cm_v,ugf_model_mhz,ugf_transistors_mhz\n0,3.0,-3.1\n")
    with pytest.raises(MeasureError, match="not positive"):
        plots.read_ugf_compare(path)
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_ugf_compare(tmp_path / "none.csv")


# ---- open-loop response ----------------------------------------------------------
def test_mid_supply_block_is_taken(tmp_path):
    # the DC gain follows CM, so only the 0.9 V block gives 69 dB
    path = tmp_path / "openloop.txt"
    generate.openloop(path, VDD, lambda cm: 3e6, lambda cm: 60 + 10 * cm)
    frequency, gain, phase, level = plots.read_open_loop(path)
    assert level == pytest.approx(0.9)
    assert gain[0] == pytest.approx(69.0, abs=0.01)
    assert phase[0] == pytest.approx(0.0, abs=1)
    pole = 3e6 / np.sqrt(10 ** (69 / 10) - 1)
    assert np.interp(np.log10(pole), np.log10(frequency), phase) == pytest.approx(-45, abs=1)
    assert phase[-1] == pytest.approx(-90, abs=1)


def test_level_missing_from_the_grid_fails(tmp_path):
    path = tmp_path / "openloop.txt"
    generate.openloop(path, VDD, lambda cm: 3e6, lambda cm: 80.0, levels=np.array([0, 0.1, 1.7, 1.8]))
    with pytest.raises(MeasureError, match="0 blocks at CM 0.9"):
        plots.read_open_loop(path)


def test_garbled_open_loop_fails():
    with pytest.raises(MeasureError):
        plots.read_open_loop(ROOT / "tests" / "cases" / "openloop_garbled.txt")


# ---- step -------------------------------------------------------------------------------
def test_step_is_read(tmp_path):
    def settle(time, start, initial, final):
        return generate.exponential(time, start, initial, final, 1e-7)

    path = tmp_path / "step.txt"
    generate.step(path, VDD, settle, settle)
    time, source, output = plots.read_step(path)
    assert source.min() == pytest.approx(0.5) and source.max() == pytest.approx(1.3)
    assert np.interp(44e-6, time, output) == pytest.approx(1.3, abs=1e-4)
    assert np.interp(59e-6, time, output) == pytest.approx(0.5, abs=1e-4)


def test_step_without_output_fails(tmp_path):
    generate.write(tmp_path / "step.txt", [{"time": np.array([0.0, 1.0]), "src": np.array([0.5, 1.3])}])
    with pytest.raises(MeasureError, match="no column out"):
        plots.read_step(tmp_path / "step.txt")
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_step(tmp_path / "none.txt")


# ---- offset samples ------------------------------------------------------------------
def samples(out, offsets, corner="ss_cold"):
    for number, (low, mid, top) in enumerate(offsets, 1):
        write(run_folder(out, "offset", corner, number) / "post.log",
              f"offset_max_mv = {max(abs(low), abs(mid), abs(top)):.6g}\nheld = 1\n"
              f"offset_01_mv = {low:.6g}\noffset_mid_mv = {mid:.6g}\noffset_top_mv = {top:.6g}\n")


def test_sample_offsets_are_read_in_order(tmp_path):
    offsets = [(-3.1, 2.0, 0.5), (4.2, -1.5, -0.25), (0.75, 0.5, 7.5)]
    samples(tmp_path, offsets)
    found = plots.read_offset_samples(tmp_path, count=3)
    assert np.allclose(found["offset_01_mv"], [-3.1, 4.2, 0.75])
    assert np.allclose(found["offset_mid_mv"], [2.0, -1.5, 0.5])
    assert np.allclose(found["offset_top_mv"], [0.5, -0.25, 7.5])


def test_missing_sample_fails(tmp_path):
    samples(tmp_path, [(1, 1, 1)] * 3)
    with pytest.raises(MeasureError, match="3 sample folders, not 4"):
        plots.read_offset_samples(tmp_path, count=4)


def test_mid_band_steps_are_read_by_name(tmp_path):
    samples(tmp_path, [(1, 1, 1)] * 3)
    for number, step in enumerate((0.031, -0.42, 0.18), 1):
        log = run_folder(tmp_path, "offset", "ss_cold", number) / "post.log"
        log.write_text(log.read_text() + f"offset_midlow_mv = 0.5\nmidband_step_mv = {step}\nmidband_held = 1\n")
    found = plots.read_offset_samples(tmp_path, count=3, names=("midband_step_mv",))
    assert list(found) == ["midband_step_mv"] and np.allclose(found["midband_step_mv"], [0.031, -0.42, 0.18])
    log = run_folder(tmp_path, "offset", "ss_cold", 2) / "post.log"
    log.write_text(log.read_text().replace("midband_step_mv", "midband_jump_mv"))
    with pytest.raises(MeasureError, match="no midband_step_mv"):
        plots.read_offset_samples(tmp_path, count=3, names=("midband_step_mv",))


@pytest.mark.parametrize("text, words", [
    ("offset_01_mv = 1\noffset_mid_mv = 2\n", "no offset_top_mv"),
    ("offset_01_mv = 1\noffset_mid_mv = abc\noffset_top_mv = 2\n", "not a number"),
    ("offset_01_mv = 1\noffset_01_mv = 2\noffset_mid_mv = 2\noffset_top_mv = 2\n", "twice"),
])
def test_garbled_sample_fails(tmp_path, text, words):
    samples(tmp_path, [(1, 1, 1)] * 2)
    write(run_folder(tmp_path, "offset", "ss_cold", 2) / "post.log", text)
    with pytest.raises(MeasureError, match=words):
        plots.read_offset_samples(tmp_path, count=2)


# ---- spectra --------------------------------------------------------------------------
def test_noise_spectrum_is_read(tmp_path):
    path = write(tmp_path / "noise_spectrum.csv", "frequency_hz,en_nv\n10,900\n1000,150\n10000,82.4\n")
    table = plots.read_noise_spectrum(path)
    assert np.allclose(table["frequency_hz"], [10, 1000, 10000]) and np.allclose(table["en_nv"], [900, 150, 82.4])
    write(path, "frequency_hz,en_nv\n10,900\n1000,-150\n")
    with pytest.raises(MeasureError, match="not positive"):
        plots.read_noise_spectrum(path)


def test_thd_spectrum_needs_its_fundamental_at_0_dbc(tmp_path):
    path = write(tmp_path / "thd_spectrum.csv", "frequency_hz,level_dbc\n1000,0\n2000,-72.5\n3000,-68.1\n")
    table = plots.read_thd_spectrum(path)
    assert np.allclose(table["level_dbc"], [0, -72.5, -68.1])
    write(path, "frequency_hz,level_dbc\n1000,-3\n2000,-72.5\n")
    with pytest.raises(MeasureError, match="not 0 dBc"):
        plots.read_thd_spectrum(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no datasheet run of noise at tt"):
        plots.data_file({}, "noise", "tt", "noise_spectrum.csv")
    listed = {("noise", "tt"): Listed(0, [], [], tmp_path / "noise_tt", "")}
    assert plots.data_file(listed, "noise", "tt", "noise_spectrum.csv") == tmp_path / "noise_tt/spec/noise/tt/noise_spectrum.csv"


# ---- gain-of-two response and load capacitance -------------------------------------
CASES = ROOT / "tests" / "cases"


def test_g2_response_is_read():
    table = plots.read_g2_response(CASES / "datasheet_g2_response_tt.csv")
    assert table["gain_db"][0] == pytest.approx(6.01715) and table["phase_deg"][0] == pytest.approx(-3.2136e-05)

    # the bench printed bw_mhz=1.9784 for the same run
    below = np.nonzero(table["gain_db"] < table["gain_db"][0] - 10 * np.log10(2))[0][0]
    corner = np.interp(table["gain_db"][0] - 10 * np.log10(2), table["gain_db"][[below, below - 1]],
                       np.log10(table["frequency_hz"][[below, below - 1]]))
    assert 10 ** corner / 1e6 == pytest.approx(1.9784, rel=0.01)
    assert np.interp(5, np.log10(table["frequency_hz"]), table["phase_deg"]) == pytest.approx(-3.21104, abs=1e-4)


@pytest.mark.parametrize("text, words", [
    ("frequency_hz,phase_deg,gain_db\n1,0,6.02\n10,-0.01,6.02\n", "header"),
    ("frequency_hz,gain_db,phase_deg\n1,0.0,0\n10,0.0,-0.01\n", "starts at 0 dB, not 6.02 dB"),
    ("frequency_hz,gain_db,phase_deg\n1,12.04,0\n10,12.04,-0.01\n", "starts at 12.04 dB"),
    ("frequency_hz,gain_db,phase_deg\n1,0,6.02\n10,-0.01,6.02\n", "starts at 0 dB"),
    ("frequency_hz,gain_db,phase_deg\n10,6.02,0\n1,6.02,-0.01\n", "not strictly rising"),
    ("frequency_hz,gain_db,phase_deg\n0,6.02,0\n1,6.02,-0.01\n", "not positive"),
    ("frequency_hz,gain_db,phase_deg\n1,6.02,0\n10,6.02\n", "2 values under 3"),
])
def test_garbled_g2_response_fails(tmp_path, text, words):
    with pytest.raises(MeasureError, match=words):
        plots.read_g2_response(write(tmp_path / "g2_response.csv", text))


def test_missing_g2_response_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_g2_response(tmp_path / "g2_response.csv")


def test_load_margins_of_both_versions_are_read():
    follower = plots.read_pm_load(CASES / "datasheet_pm_load_tt.csv")
    gain_of_two = plots.read_pm_load(CASES / "datasheet_g2_pm_load_tt.csv")
    assert np.allclose(follower["cload_pf"], [10, 22, 47, 100, 220, 470, 1000])
    assert follower["pm_deg"][2] == pytest.approx(51.5904) and gain_of_two["pm_deg"][2] == pytest.approx(63.396)
    assert follower["ugf_mhz"][-1] == pytest.approx(0.716561) and gain_of_two["ugf_mhz"][0] == pytest.approx(1.65249)


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:-1], "not 10, 22, 47, 100, 220, 470, 1000 pF"),
    (lambda lines: [lines[0]] + [line.replace("47,", "94,") for line in lines[1:]], "loads of 10, 22, 94"),
    (lambda lines: ["cload_pf,ugf_mhz,pm_deg"] + lines[1:], "header"),
    (lambda lines: lines[:3] + ["47,263.396,1.51219"] + lines[4:], "beyond 180 deg"),
    (lambda lines: lines[:3] + ["47,63.396,0"] + lines[4:], "not positive"),
    (lambda lines: lines[:3] + ["47,63.396"] + lines[4:], "2 values under 3"),
])
def test_garbled_load_margins_fail(tmp_path, change, words):
    lines = (CASES / "datasheet_g2_pm_load_tt.csv").read_text().splitlines()
    with pytest.raises(MeasureError, match=words):
        plots.read_pm_load(write(tmp_path / "pm_load.csv", "\n".join(change(lines)) + "\n"))


def test_gain_of_two_runs_give_their_files(tmp_path):
    listed = {("g2_bandwidth", "ss_cold"): Listed(0, [], [], tmp_path / "g2_bandwidth_ss_cold", ""),
              ("g2_pm_load", "tt"): Listed(0, [], [], tmp_path / "g2_pm_load_tt", "")}
    assert plots.data_file(listed, "g2_bandwidth", "ss_cold", "g2_response.csv") == \
        tmp_path / "g2_bandwidth_ss_cold/spec/g2_bandwidth/ss_cold/g2_response.csv"
    assert plots.data_file(listed, "g2_pm_load", "tt", "pm_load.csv") == tmp_path / "g2_pm_load_tt/spec/g2_pm_load/tt/pm_load.csv"
    with pytest.raises(MeasureError, match="no datasheet run of pm_load at tt"):
        plots.data_file(listed, "pm_load", "tt", "pm_load.csv")
