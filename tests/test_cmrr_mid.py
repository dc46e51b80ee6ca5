# ----------------------------------------------------------------------------
# test_cmrr_mid.py  CMRR at mid-supply
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import cmrr_mid
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
FREQUENCY = np.logspace(0, 3, 31)


def differential(frequency):
    return generate.one_pole(frequency, 90.0, 3e6)


def table(path, leak=lambda frequency: 1e-3 * np.ones_like(frequency), frequency=FREQUENCY, level=VDD / 2,
          output=VDD / 2, iref=2e-6, reach=1.0, sign=1, blocks=("dm_gain", "cm_gain")):
    """cmrr_mid.txt: a one-pole differential gain and a common-mode gain leak(frequency), one block each."""
    size = np.ones_like(frequency)
    responses = {"dm_gain": sign * differential(frequency), "cm_gain": np.asarray(leak(frequency), dtype=complex) * size,
                 "vdd_gain": 0.5 * size + 0j}
    written = []
    for name in blocks:
        block = {"frequency": frequency, name: responses[name]}
        if name == "cm_gain":
            block["cm_reach"] = reach * size + 0j
        block.update({"cm": level * size, "out_dc": output * size, "iref": iref * size, "vdd_v": VDD * size})
        written.append(block)
    generate.write(path, written)


def decibels(value):
    return 20 * math.log10(abs(value))


def test_known_ratio(tmp_path):
    # 90 dB over a pole near 95 Hz, so 89.95 dB at 10 Hz, against a flat 1e-3
    table(tmp_path / cmrr_mid.DATA)
    found = cmrr_mid.measure(tmp_path)
    assert set(found) == {"cmrr_db"}
    assert found["cmrr_db"] == pytest.approx(decibels(differential(np.array([10.0]))[0]) + 60, abs=0.01)
    assert found["cmrr_db"] == pytest.approx(149.95, abs=0.01)


def test_ratio_is_read_at_10_hz(tmp_path):
    # the leak is 1e-2 at 10 Hz and ten times less or more a decade either side
    table(tmp_path / cmrr_mid.DATA, leak=lambda frequency: 1e-3 * frequency)
    gain = differential(np.array([10.0]))[0]
    assert cmrr_mid.measure(tmp_path)["cmrr_db"] == pytest.approx(decibels(gain) - decibels(1e-2), abs=0.01)


@pytest.mark.parametrize("ratio_db", [65.0, 85.0])
def test_leak_tracking_the_gain(tmp_path, ratio_db):
    # a mismatch leak follows the same pole, so the ratio is flat
    table(tmp_path / cmrr_mid.DATA, leak=lambda frequency: differential(frequency) * 10 ** (-ratio_db / 20))
    assert cmrr_mid.measure(tmp_path)["cmrr_db"] == pytest.approx(ratio_db, abs=0.01)


def test_leak_above_the_gain_prints_a_negative_ratio(tmp_path, run_post):
    table(tmp_path / cmrr_mid.DATA, leak=lambda frequency: differential(frequency) * 10)
    code, found, _, _ = run_post(cmrr_mid, tmp_path)
    assert code == 0 and found["cmrr_db"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("output", [VDD / 2 - 0.011, VDD / 2 + 0.011, 1.75])
def test_servo_off_mid_supply_is_refused(tmp_path, output):
    table(tmp_path / cmrr_mid.DATA, output=output)
    with pytest.raises(MeasureError, match="servo"):
        cmrr_mid.measure(tmp_path)


@pytest.mark.parametrize("output", [VDD / 2 - 0.009, VDD / 2 + 0.009])
def test_servo_within_10_mv_is_kept(tmp_path, output):
    table(tmp_path / cmrr_mid.DATA, output=output)
    assert cmrr_mid.measure(tmp_path)["cmrr_db"] == pytest.approx(149.95, abs=0.01)


@pytest.mark.parametrize("level", [0.1, VDD / 2 + 0.01, VDD - 0.1])
def test_common_mode_off_mid_supply_is_refused(tmp_path, level):
    table(tmp_path / cmrr_mid.DATA, level=level, output=VDD / 2)
    with pytest.raises(MeasureError, match="not mid-supply"):
        cmrr_mid.measure(tmp_path)


@pytest.mark.parametrize("reach", [0.0, 0.5, 1.02])
def test_drive_missing_a_gate_is_refused(tmp_path, reach):
    table(tmp_path / cmrr_mid.DATA, reach=reach)
    with pytest.raises(MeasureError, match="pair gates"):
        cmrr_mid.measure(tmp_path)


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_is_refused(tmp_path, iref):
    table(tmp_path / cmrr_mid.DATA, iref=iref)
    with pytest.raises(MeasureError, match="reference current"):
        cmrr_mid.measure(tmp_path)


def test_inverted_gain_is_refused(tmp_path):
    table(tmp_path / cmrr_mid.DATA, sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        cmrr_mid.measure(tmp_path)


@pytest.mark.parametrize("blocks, message", [
    (("dm_gain",), "no cm_gain block"),
    (("cm_gain",), "no dm_gain block"),
    (("dm_gain", "cm_gain", "dm_gain"), "second dm_gain"),
    (("dm_gain", "vdd_gain", "cm_gain"), "only dm_gain and cm_gain"),
])
def test_wrong_blocks_are_refused(tmp_path, blocks, message):
    table(tmp_path / cmrr_mid.DATA, blocks=blocks)
    with pytest.raises(MeasureError, match=message):
        cmrr_mid.measure(tmp_path)


def test_sweep_without_10_hz_is_refused(tmp_path):
    table(tmp_path / cmrr_mid.DATA, frequency=np.logspace(0.05, 3.05, 31))
    with pytest.raises(MeasureError, match="no single point at 10 Hz"):
        cmrr_mid.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, _, err = run_post(cmrr_mid, tmp_path)
    assert code == 1 and not found and "no such file" in err


def test_truncated_table_fails(tmp_path, run_post):
    table(tmp_path / cmrr_mid.DATA)
    lines = (tmp_path / cmrr_mid.DATA).read_text().splitlines()
    (tmp_path / cmrr_mid.DATA).write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    code, found, _, _ = run_post(cmrr_mid, tmp_path)
    assert code == 1 and not found


@pytest.mark.parametrize("case", ["openloop_garbled.txt", "openloop_no_imaginary.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / cmrr_mid.DATA).write_text((CASES / case).read_text())
    code, found, _, _ = run_post(cmrr_mid, tmp_path)
    assert code == 1 and not found
