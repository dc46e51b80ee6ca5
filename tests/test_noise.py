# ----------------------------------------------------------------------------
# test_noise.py  Input noise measurement and source listing
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cases import generate
from meas import noise

CASES = Path(__file__).parent / "cases"
SOURCES = {
    "m.xdut.xsum.xm7.msky130_fd_pr__nfet_01v8": {"id": 30e-9, "1overf": 20e-9},
    "r.xdut.xab.rzp": {"thermal": 4e-9, "1overf": 0.0},
    "m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt": {"id": 15e-9, "1overf": 1e-9},
    "rinp": {"thermal": 4.07e-9, "1overf": 0.0},
}


def test_known_density(tmp_path, run_post):
    generate.noise(tmp_path / noise.DATA, 41.5e-9, SOURCES, gain=0.999)
    code, found, out, _ = run_post(noise, tmp_path)
    assert code == 0
    assert found == {"en_10k_nv": pytest.approx(41.5, rel=1e-6)}


def test_sources_listed_largest_first_without_figures(tmp_path, run_post):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, gain=2.0)
    code, found, out, _ = run_post(noise, tmp_path)
    listed = [line.split()[0] for line in out.splitlines() if line.startswith("  ")]
    assert listed == ["m.xdut.xsum.xm7.msky130_fd_pr__nfet_01v8", "m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt",
                      "rinp", "r.xdut.xab.rzp"]
    # referred to the input through a gain of 2, sqrt(30^2 + 20^2) / 2
    first = out.splitlines()[1].split()
    assert float(first[1]) == pytest.approx(18.028, abs=1e-3)
    assert sum("=" in line for line in out.splitlines()) == 1


def test_parts_are_not_listed_as_sources(tmp_path):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES)
    table = noise.read_table(tmp_path / noise.DATA)
    assert set(noise.sources(table)) == set(SOURCES)


def test_other_frequency_fails(tmp_path, run_post):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, frequency=1e3)
    code, found, out, _ = run_post(noise, tmp_path)
    assert code == 1 and not found


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_fails(tmp_path, run_post, iref):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, iref=iref)
    code, found, _, err = run_post(noise, tmp_path)
    assert code == 1 and not found and "reference current" in err


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(noise, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["noise_no_input.txt", "noise_garbled.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / noise.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(noise, tmp_path)
    assert code == 1 and not found
