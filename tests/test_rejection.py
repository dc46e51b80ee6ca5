# ----------------------------------------------------------------------------
# test_rejection.py  PSRR and CMRR measurement
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import rejection
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NAMES = {f"{ratio}_{tag}_db_{level}" for ratio in ("psrr_vdd", "psrr_vss", "cmrr") for tag in ("1k", "100k")
         for level in ("low", "mid", "high", "min")}


def decibels(value):
    return 20 * math.log10(abs(value))


def differential(frequency):
    return decibels(generate.one_pole(np.array([frequency]), 90.0, 3e6)[0])


def flat(size):
    return lambda frequency: size * np.ones_like(frequency)


# vdd leaks flat at 0.5, vss through a zero at 10 kHz, cm through a pole at 1 kHz
def vss_leak(frequency):
    return 0.25 * (1 + 1j * frequency / 1e4)


def cm_leak(frequency):
    return 1e-3 / (1 + 1j * frequency / 1e3)


def steady(level):
    return flat(0.5), vss_leak, cm_leak


def test_known_ratios_at_both_frequencies(tmp_path):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady)
    found = rejection.measure(tmp_path)
    assert set(found) == NAMES
    for tag, frequency in (("1k", 1e3), ("100k", 1e5)):
        gain = differential(frequency)
        expected = {"psrr_vdd": gain - decibels(0.5),
                    "psrr_vss": gain - decibels(vss_leak(frequency)),
                    "cmrr": gain - decibels(cm_leak(frequency))}
        for ratio, value in expected.items():
            for level in ("low", "mid", "high", "min"):
                assert found[f"{ratio}_{tag}_db_{level}"] == pytest.approx(value, abs=0.01)

    # 69.50 dB of gain at 1 kHz over a 0.5 leak, 29.54 dB at 100 kHz over a leak of 2.51
    assert found["psrr_vdd_1k_db_low"] == pytest.approx(75.52, abs=0.01)
    assert found["psrr_vss_100k_db_mid"] == pytest.approx(21.54, abs=0.01)


@pytest.mark.parametrize("worst_low", [True, False])
def test_worst_level_in_either_order(tmp_path, worst_low):
    # vdd leak doubles towards one end; cm leak is worst at mid-supply, so the kinds must not mix
    def leaks(level):
        share = (level - 0.1) / (VDD - 0.2)
        vdd_leak = 0.5 * 2 ** (1 - share if worst_low else share)
        return flat(vdd_leak), vss_leak, flat(4e-3 if abs(level - VDD / 2) < 1e-6 else 1e-3)

    generate.rejection(tmp_path / rejection.DATA, VDD, leaks)
    found = rejection.measure(tmp_path)
    worst, best = ("low", "high") if worst_low else ("high", "low")
    assert found[f"psrr_vdd_1k_db_{best}"] - found[f"psrr_vdd_1k_db_{worst}"] == pytest.approx(decibels(2), abs=0.01)
    assert found["psrr_vdd_1k_db_min"] == pytest.approx(found[f"psrr_vdd_1k_db_{worst}"], abs=1e-9)
    assert found["psrr_vdd_100k_db_min"] == pytest.approx(found[f"psrr_vdd_100k_db_{worst}"], abs=1e-9)
    assert found["cmrr_1k_db_min"] == pytest.approx(differential(1e3) - decibels(4e-3), abs=0.01)
    assert found["cmrr_100k_db_min"] == pytest.approx(found["cmrr_100k_db_mid"], abs=1e-9)
    assert found["cmrr_100k_db_low"] - found["cmrr_100k_db_mid"] == pytest.approx(decibels(4), abs=0.01)


def test_leak_above_the_gain_prints_a_negative_ratio(tmp_path, run_post):
    generate.rejection(tmp_path / rejection.DATA, VDD, lambda level: (flat(1e4), vss_leak, cm_leak))
    code, found, _, _ = run_post(rejection, tmp_path)
    assert code == 0
    assert found["psrr_vdd_1k_db_min"] == pytest.approx(differential(1e3) - 80.0, abs=0.01)
    assert found["psrr_vdd_1k_db_min"] < 0


@pytest.mark.parametrize("level", ["low", "mid", "high"])
@pytest.mark.parametrize("name", ["dm_gain", "vdd_gain", "vss_gain", "cm_gain"])
def test_missing_block_is_refused(tmp_path, level, name):
    value = rejection.levels_of(VDD)[level]
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, left_out=((value, name),))
    with pytest.raises(MeasureError, match=f"no {name} block at the {level}"):
        rejection.measure(tmp_path)


def test_second_block_of_one_kind_is_refused(tmp_path):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, levels=(0.1, 0.9, 0.9, 1.7))
    with pytest.raises(MeasureError, match="second"):
        rejection.measure(tmp_path)


def test_level_off_the_three_is_refused(tmp_path):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, levels=(0.2, 0.9, 1.7))
    with pytest.raises(MeasureError, match="none of"):
        rejection.measure(tmp_path)


@pytest.mark.parametrize("stop, missing", [(4.5, "100000"), (2.5, "1000")])
def test_sweep_without_a_frequency_is_refused(tmp_path, stop, missing):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, frequency=np.logspace(0, stop, 46))
    with pytest.raises(MeasureError, match=f"no single point at {missing} Hz"):
        rejection.measure(tmp_path)


def test_sweep_off_the_decade_points_is_refused(tmp_path):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, frequency=np.logspace(0.05, 7.05, 71))
    with pytest.raises(MeasureError, match="no single point"):
        rejection.measure(tmp_path)


def test_servo_off_mid_supply_is_refused(tmp_path):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, out_of=lambda level: 1.75 if level > 1 else 0.9)
    with pytest.raises(MeasureError, match="servo"):
        rejection.measure(tmp_path)


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_is_refused(tmp_path, iref):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, iref=iref)
    with pytest.raises(MeasureError, match="reference current"):
        rejection.measure(tmp_path)


def test_inverted_gain_is_refused(tmp_path):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady, sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        rejection.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, _, err = run_post(rejection, tmp_path)
    assert code == 1 and not found and "no such file" in err


def test_truncated_table_fails(tmp_path, run_post):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady)
    lines = (tmp_path / rejection.DATA).read_text().splitlines()
    (tmp_path / rejection.DATA).write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    code, found, _, _ = run_post(rejection, tmp_path)
    assert code == 1 and not found


@pytest.mark.parametrize("case", ["openloop_garbled.txt", "openloop_no_imaginary.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / rejection.DATA).write_text((CASES / case).read_text())
    code, found, _, _ = run_post(rejection, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.rejection(tmp_path / rejection.DATA, VDD, steady)
    code, found, _, _ = run_post(rejection, tmp_path)
    assert code == 0 and set(found) == NAMES
