# ----------------------------------------------------------------------------
# test_noise.py  Input noise spectrum and source listing
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import noise

CASES = Path(__file__).parent / "cases"


def flicker(density):
    """A 1/f part of the given density at 10 kHz."""
    return lambda frequency: density * np.sqrt(1e4 / frequency)


SOURCES = {
    "m.xdut.xsum.xm7.msky130_fd_pr__nfet_01v8": {"id": 30e-9, "1overf": flicker(20e-9)},
    "r.xdut.xab.rzp": {"thermal": 4e-9, "1overf": 0.0},
    "m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt": {"id": 15e-9, "1overf": flicker(1e-9)},
    "rinp": {"thermal": 4.07e-9, "1overf": 0.0},
}


def corner_noise(frequency):
    # 40 nV/rtHz white with its flicker corner at 20 kHz
    return 40e-9 * np.sqrt(1 + 2e4 / frequency)


def test_known_densities_at_1k_and_10k(tmp_path, run_post):
    generate.noise(tmp_path / noise.DATA, corner_noise, SOURCES, gain=0.999)
    code, found, out, _ = run_post(noise, tmp_path)
    assert code == 0
    assert found == {"en_10k_nv": pytest.approx(40 * np.sqrt(3), rel=1e-6),
                     "en_1k_nv": pytest.approx(40 * np.sqrt(21), rel=1e-6)}


def test_spectrum_table_is_written(tmp_path):
    generate.noise(tmp_path / noise.DATA, corner_noise, SOURCES)
    noise.measure(tmp_path)
    table = np.genfromtxt(tmp_path / noise.PLOT, delimiter=",", names=True)
    assert list(table.dtype.names) == ["frequency_hz", "en_nv"]
    assert np.allclose(table["frequency_hz"], np.logspace(1, 7, 61), rtol=1e-5)
    assert np.allclose(table["en_nv"], 1e9 * corner_noise(table["frequency_hz"]), rtol=1e-5)


def test_sources_listed_largest_first_at_10k_without_figures(tmp_path, run_post):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, gain=2.0)
    code, found, out, _ = run_post(noise, tmp_path)
    listed = [line.split()[0] for line in out.splitlines() if line.startswith("  ")]
    assert listed == ["m.xdut.xsum.xm7.msky130_fd_pr__nfet_01v8", "m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt",
                      "rinp", "r.xdut.xab.rzp"]
    # referred to the input through a gain of 2, sqrt(30^2 + 20^2) / 2 at 10 kHz alone
    first = out.splitlines()[1].split()
    assert float(first[1]) == pytest.approx(18.028, abs=1e-3)
    assert sum("=" in line for line in out.splitlines()) == 2


def test_parts_are_not_listed_as_sources(tmp_path):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES)
    table = noise.read_table(tmp_path / noise.DATA)
    assert set(noise.sources(table)) == set(SOURCES)


@pytest.mark.parametrize("frequency, missing", [(np.logspace(1.05, 7.05, 61), "10000"),
                                                (np.logspace(3.5, 7, 36), "1000"),
                                                ([1e4], "1000")])
def test_sweep_without_a_figure_frequency_fails(tmp_path, run_post, frequency, missing):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, frequency=frequency)
    code, found, _, err = run_post(noise, tmp_path)
    assert code == 1 and not found and f"no single point at {missing} Hz" in err


def test_density_that_is_not_positive_fails(tmp_path, run_post):
    generate.noise(tmp_path / noise.DATA, lambda frequency: np.where(frequency > 1e6, 0.0, 40e-9), SOURCES)
    code, found, _, err = run_post(noise, tmp_path)
    assert code == 1 and not found and "not positive" in err


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_fails(tmp_path, run_post, iref):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, iref=iref)
    code, found, _, err = run_post(noise, tmp_path)
    assert code == 1 and not found and "reference current" in err


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(noise, tmp_path)
    assert code == 1 and not found and "no such file" in err


def test_table_without_input_noise_fails(tmp_path, run_post):
    (tmp_path / noise.DATA).write_text((CASES / "noise_no_input.txt").read_text())
    code, found, _, err = run_post(noise, tmp_path)
    assert code == 1 and not found and "no column inoise_spectrum" in err


@pytest.mark.parametrize("case", ["noise_garbled.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / noise.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(noise, tmp_path)
    assert code == 1 and not found
