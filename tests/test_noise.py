# ----------------------------------------------------------------------------
# test_noise.py  Input noise at three levels and its largest sources
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import noise
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.62
LOW, MID, HIGH = 0.1, VDD / 2, VDD - 0.1
BENCH_ORDER = (MID, LOW, HIGH)
OTHER_ORDER = (HIGH, LOW, MID)


def flicker(density):
    """A 1/f part of the given density at 10 kHz."""
    return lambda frequency: density * np.sqrt(1e4 / frequency)


def corner(white):
    """A white density with its flicker corner at 20 kHz."""
    return lambda frequency: white * np.sqrt(1 + 2e4 / frequency)


def power_law(density, slope):
    """A density of the given value at 1 Hz whose power goes as f to the slope."""
    return lambda frequency: density * frequency ** (slope / 2)


SOURCES = {
    "m.xdut.xsum.xm7.msky130_fd_pr__nfet_01v8": {"id": 30e-9, "1overf": flicker(20e-9)},
    "r.xdut.xab.rzp": {"thermal": 4e-9, "1overf": 0.0},
    "m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt": {"id": 15e-9, "1overf": flicker(1e-9)},
    "rinp": {"thermal": 4.07e-9, "1overf": 0.0},
}

# the same devices ranked otherwise, for the level that is worst
WORST_SOURCES = {
    "m.xdut.xsum.xm7.msky130_fd_pr__nfet_01v8": {"id": 5e-9, "1overf": 0.0},
    "r.xdut.xab.rzp": {"thermal": 4e-9, "1overf": 0.0},
    "m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt": {"id": 30e-9, "1overf": flicker(10e-9)},
    "rinp": {"thermal": 50e-9, "1overf": 0.0},
}


def write_levels(folder, referred, sources=None, order=BENCH_ORDER, **options):
    """noise.txt from {level: input density} and {level: sources}, SOURCES where none is given."""
    sources = sources or {}
    blocks = [generate.noise_block(level, referred[level], sources.get(level, SOURCES), VDD, **options) for level in order]
    generate.write(folder / noise.DATA, blocks)


def assert_fails(run_post, folder, *messages):
    code, found, _, err = run_post(noise, folder)
    assert code == 1 and not found, err
    for message in messages:
        assert message in err


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [BENCH_ORDER, OTHER_ORDER])
def test_known_densities_at_each_level(tmp_path, order):
    write_levels(tmp_path, {LOW: corner(60e-9), MID: corner(40e-9), HIGH: corner(50e-9)}, order=order, gain=0.999)
    expected = {}
    for stem, factor in (("en_10k", np.sqrt(3)), ("en_1k", np.sqrt(21))):
        expected.update({f"{stem}_nv": 60 * factor, f"{stem}_low_nv": 60 * factor, f"{stem}_mid_nv": 40 * factor,
                         f"{stem}_high_nv": 50 * factor, f"cm_{stem}_worst_v": LOW})
    found = noise.measure(tmp_path)
    assert {name: found[name] for name in expected} == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("worst", [LOW, MID, HIGH])
@pytest.mark.parametrize("others", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_worst_level_is_picked_and_named(tmp_path, worst, others):
    rest = [level for level in (LOW, MID, HIGH) if level != worst]
    write_levels(tmp_path, {worst: 70e-9, **dict(zip(rest, others))})
    found = noise.measure(tmp_path)
    for stem in ("en_10k", "en_1k"):
        assert found[f"{stem}_nv"] == pytest.approx(70, rel=1e-6)
        assert found[f"cm_{stem}_worst_v"] == pytest.approx(worst, abs=1e-9)


def test_each_frequency_takes_its_own_worst_level(tmp_path, capsys):
    # flicker noise makes 0.1 V the worst at 1 kHz alone
    write_levels(tmp_path, {LOW: corner(40e-9), MID: 30e-9, HIGH: 80e-9})
    found = noise.measure(tmp_path)
    assert "at 10 kHz and 1.52 V" in capsys.readouterr().out
    assert found["en_10k_nv"] == pytest.approx(80, rel=1e-6)
    assert found["cm_en_10k_worst_v"] == pytest.approx(HIGH, abs=1e-9)
    assert found["en_1k_nv"] == pytest.approx(40 * np.sqrt(21), rel=1e-6)
    assert found["cm_en_1k_worst_v"] == pytest.approx(LOW, abs=1e-9)


@pytest.mark.parametrize("order", [BENCH_ORDER, OTHER_ORDER])
def test_spectrum_table_is_mid_supply_when_another_level_is_worse(tmp_path, order):
    write_levels(tmp_path, {LOW: corner(60e-9), MID: corner(40e-9), HIGH: corner(50e-9)}, order=order)
    noise.measure(tmp_path)
    table = np.genfromtxt(tmp_path / noise.PLOT, delimiter=",", names=True)
    assert list(table.dtype.names) == ["frequency_hz", "en_nv"]
    assert np.allclose(table["frequency_hz"], np.logspace(-1, 7, 81), rtol=1e-5)
    assert np.allclose(table["en_nv"], 1e9 * corner(40e-9)(table["frequency_hz"]), rtol=1e-5)


# ----------------------------------------------------------------------------
# ECG band
# ----------------------------------------------------------------------------
BAND_NAMES = {LOW: "en_band_low_uv", MID: "en_band_mid_uv", HIGH: "en_band_high_uv"}


@pytest.mark.parametrize("order", [BENCH_ORDER, OTHER_ORDER])
def test_flat_density_integrates_over_the_band_width(tmp_path, order):
    write_levels(tmp_path, {LOW: 40e-9, MID: 30e-9, HIGH: 50e-9}, order=order)
    found = noise.measure(tmp_path)
    for level, density in ((LOW, 40e-3), (MID, 30e-3), (HIGH, 50e-3)):
        assert found[BAND_NAMES[level]] == pytest.approx(density * np.sqrt(149.5), rel=1e-9)
    assert found["en_band_uv"] == pytest.approx(50e-3 * np.sqrt(149.5), rel=1e-9)


def test_flicker_power_integrates_to_the_log_of_the_band(tmp_path):
    # 1 uV/rtHz at 1 Hz falling as 1/f in power; 0.5 Hz and 150 Hz lie between points
    write_levels(tmp_path, {LOW: power_law(1e-6, -1), MID: power_law(0.5e-6, -1), HIGH: power_law(0.7e-6, -1)})
    found = noise.measure(tmp_path)
    assert found["en_band_low_uv"] == pytest.approx(np.sqrt(np.log(300)), rel=1e-9)
    assert found["en_band_mid_uv"] == pytest.approx(0.5 * np.sqrt(np.log(300)), rel=1e-9)
    assert found["en_band_uv"] == pytest.approx(np.sqrt(np.log(300)), rel=1e-9)


@pytest.mark.parametrize("slope", [-2.0, -1.0 + 1e-9, -0.5, 1.0])
def test_power_laws_between_points_integrate_exactly(slope):
    frequency = np.logspace(-1, 7, 81)
    found = noise.band_power(frequency, power_law(1e-6, slope)(frequency), 0.5, 150.0)
    exponent = slope + 1
    assert found == pytest.approx(1e-12 * (150.0 ** exponent - 0.5 ** exponent) / exponent, rel=1e-6)


def test_density_doubled_in_the_band_doubles_its_level_alone(tmp_path):
    def raised(frequency):
        return np.where((frequency > 0.3) & (frequency < 200), 2.0, 1.0) * 40e-9

    write_levels(tmp_path, {LOW: 40e-9, MID: raised, HIGH: 45e-9})
    found = noise.measure(tmp_path)
    assert found["en_band_mid_uv"] == pytest.approx(2 * 40e-3 * np.sqrt(149.5), rel=1e-9)
    assert found["en_band_low_uv"] == pytest.approx(40e-3 * np.sqrt(149.5), rel=1e-9)
    assert found["en_band_high_uv"] == pytest.approx(45e-3 * np.sqrt(149.5), rel=1e-9)
    assert found["en_band_uv"] == pytest.approx(found["en_band_mid_uv"], rel=1e-12)


def test_noise_outside_the_band_is_left_out(tmp_path):
    def outside(frequency):
        return np.where((frequency < 0.35) | (frequency > 170), 1e-6, 40e-9)

    write_levels(tmp_path, {LOW: 45e-9, MID: outside, HIGH: 50e-9})
    assert noise.measure(tmp_path)["en_band_mid_uv"] == pytest.approx(40e-3 * np.sqrt(149.5), rel=1e-9)


@pytest.mark.parametrize("worst", [LOW, MID, HIGH])
@pytest.mark.parametrize("others", [(30e-9, 45e-9), (45e-9, 30e-9)])
@pytest.mark.parametrize("order", [BENCH_ORDER, OTHER_ORDER])
def test_worst_band_level_is_picked(tmp_path, worst, others, order):
    rest = [level for level in (LOW, MID, HIGH) if level != worst]
    write_levels(tmp_path, {worst: power_law(70e-9, -1), **{level: power_law(density, -1)
                                                            for level, density in zip(rest, others)}}, order=order)
    found = noise.measure(tmp_path)
    assert found["en_band_uv"] == pytest.approx(70e-3 * np.sqrt(np.log(300)), rel=1e-9)
    assert found[BAND_NAMES[worst]] == found["en_band_uv"]
    for level, density in zip(rest, others):
        assert found[BAND_NAMES[level]] == pytest.approx(density * 1e6 * np.sqrt(np.log(300)), rel=1e-9)


@pytest.mark.parametrize("frequency", [np.logspace(1, 7, 61), np.logspace(-0.2, 7, 73)],
                         ids=["from 10 Hz", "from 0.63 Hz"])
def test_sweep_above_the_band_start_fails(tmp_path, run_post, frequency):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, VDD, frequency=frequency)
    assert_fails(run_post, tmp_path, "does not cover 0.5 Hz to 150 Hz", "at 0.1 V")


@pytest.mark.parametrize("frequency", [np.logspace(-1, 2, 31), np.logspace(0, 7, 71)])
def test_band_beyond_the_sweep_is_refused(frequency):
    with pytest.raises(MeasureError, match="does not cover"):
        noise.band_power(frequency, np.full(frequency.size, 40e-9), 0.5, 150.0)


# ----------------------------------------------------------------------------
# Source listing
# ----------------------------------------------------------------------------
def test_sources_listed_largest_first_at_the_worst_level(tmp_path, run_post):
    write_levels(tmp_path, {LOW: 40e-9, MID: 50e-9, HIGH: 60e-9}, {HIGH: WORST_SOURCES}, gain=2.0)
    code, found, out, _ = run_post(noise, tmp_path)
    lines = out.splitlines()
    assert code == 0 and len(found) == 14
    assert "at 10 kHz and 1.52 V" in lines[0]
    listed = [line.split() for line in lines if line.startswith("  ")]
    assert [line[0] for line in listed] == ["rinp", "m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt",
                                            "m.xdut.xsum.xm7.msky130_fd_pr__nfet_01v8", "r.xdut.xab.rzp"]
    # rinp at 50 / 2 and the lvt device at sqrt(30^2 + 10^2) / 2, through the gain of 2
    assert float(listed[0][1]) == pytest.approx(25.0, abs=1e-3)
    assert float(listed[1][1]) == pytest.approx(15.811, abs=1e-3)


def test_parts_are_not_listed_as_sources(tmp_path):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, VDD)
    for block in noise.read_blocks(tmp_path / noise.DATA):
        assert set(noise.sources(block)) == set(SOURCES)


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("levels, message", [((MID, LOW), "0 noise runs at 1.52 V"),
                                             ((MID,), "0 noise runs at 0.1 V"),
                                             ((MID, LOW, LOW, HIGH), "2 noise runs at 0.1 V"),
                                             ((MID, 0.15, HIGH), "0 noise runs at 0.1 V"),
                                             ((MID + 0.1, LOW, HIGH), "0 noise runs at 0.81 V"),
                                             ((MID, LOW, HIGH, 0.5), "4 noise runs, where three")])
def test_levels_other_than_the_three_fail(tmp_path, run_post, levels, message):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, VDD, levels)
    assert_fails(run_post, tmp_path, message)


def test_levels_disagreeing_on_vdd_fail(tmp_path, run_post):
    blocks = [generate.noise_block(level, 40e-9, SOURCES, VDD) for level in (MID, LOW)]
    blocks.append(generate.noise_block(HIGH, 40e-9, SOURCES, VDD + 0.1))
    generate.write(tmp_path / noise.DATA, blocks)
    assert_fails(run_post, tmp_path, "disagree on VDD")


@pytest.mark.parametrize("iref", [0.0, 0.9e-6, 4.2e-6])
def test_reference_out_of_band_at_one_level_fails(tmp_path, run_post, iref):
    blocks = [generate.noise_block(level, 40e-9, SOURCES, VDD) for level in (MID, LOW)]
    blocks.append(generate.noise_block(HIGH, 40e-9, SOURCES, VDD, iref=iref))
    generate.write(tmp_path / noise.DATA, blocks)
    assert_fails(run_post, tmp_path, "reference current", "at 1.52 V")


def test_density_that_is_not_positive_fails(tmp_path, run_post):
    write_levels(tmp_path, {LOW: 40e-9, MID: 40e-9, HIGH: lambda frequency: np.where(frequency > 1e6, 0.0, 40e-9)})
    assert_fails(run_post, tmp_path, "not positive", "at 1.52 V")


@pytest.mark.parametrize("frequency, missing", [(np.logspace(-0.95, 7.05, 81), "10000"),
                                                (np.logspace(3.5, 7, 36), "1000"),
                                                ([1e4], "1000"),
                                                (np.sort(np.append(np.logspace(-1, 7, 81), 1e4 * (1 + 5e-7))), "10000")])
def test_sweep_without_a_figure_frequency_fails(tmp_path, run_post, frequency, missing):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, VDD, frequency=frequency)
    assert_fails(run_post, tmp_path, f"no single point at {missing} Hz")


@pytest.mark.parametrize("name", ["cm", "vdd_v", "iref", "inoise_spectrum"])
def test_block_without_a_column_fails(tmp_path, run_post, name):
    blocks = [generate.noise_block(level, 40e-9, SOURCES, VDD) for level in BENCH_ORDER]
    blocks[-1] = [(key, values) for key, values in blocks[-1] if key != name]
    generate.write(tmp_path / noise.DATA, blocks)
    assert_fails(run_post, tmp_path, f"no column {name}")


def test_truncated_last_block_fails(tmp_path, run_post):
    generate.noise(tmp_path / noise.DATA, 40e-9, SOURCES, VDD)
    text = (tmp_path / noise.DATA).read_text()
    (tmp_path / noise.DATA).write_text(text.rsplit(maxsplit=1)[0] + "\n")
    assert_fails(run_post, tmp_path, "values under")


def test_missing_file_fails(tmp_path, run_post):
    assert_fails(run_post, tmp_path, "no such file")


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_no_input.txt", "openloop_empty.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / noise.DATA).write_text((CASES / case).read_text())
    assert_fails(run_post, tmp_path)


def test_two_levels_with_one_spectrum_fail(tmp_path, run_post):
    blocks = [generate.noise_block(level, 40e-9, SOURCES, VDD) for level in (VDD / 2, 0.1, VDD - 0.1)]
    generate.write(tmp_path / noise.DATA, blocks)
    assert_fails(run_post, tmp_path, "hold the same spectrum")


def write_output_levels(folder, referred, out_of):
    blocks = [generate.noise_block(level, referred[level], SOURCES, VDD, out=out_of(level)) for level in BENCH_ORDER]
    generate.write(folder / noise.DATA, blocks)


def test_gain_of_two_names_the_output_level(tmp_path):
    from meas import g2_noise

    write_output_levels(tmp_path, {LOW: corner(40e-9), MID: corner(60e-9), HIGH: corner(50e-9)}, lambda level: level + 2e-3)
    found = g2_noise.measure(tmp_path)
    assert found["en_10k_nv"] == pytest.approx(60 * np.sqrt(3), rel=1e-6)
    assert found["out_en_10k_worst_v"] == pytest.approx(MID)
    assert found["en_band_uv"] == found["en_band_mid_uv"] > found["en_band_high_uv"] > found["en_band_low_uv"]
    assert not any(name.startswith("cm_") for name in found)


@pytest.mark.parametrize("out_of, words", [
    (lambda level: level - 0.02, "out sat at"),
    (lambda level: VDD / 2, "out sat at"),
])
def test_gain_of_two_refuses_out_off_its_level(tmp_path, out_of, words):
    from meas import g2_noise

    write_output_levels(tmp_path, {LOW: corner(40e-9), MID: corner(60e-9), HIGH: corner(50e-9)}, out_of)
    with pytest.raises(MeasureError, match=words):
        g2_noise.measure(tmp_path)


def test_gain_of_two_refuses_a_run_without_out(tmp_path):
    from meas import g2_noise

    write_levels(tmp_path, {LOW: corner(40e-9), MID: corner(60e-9), HIGH: corner(50e-9)})
    with pytest.raises(MeasureError, match="lacks cm or out_dc"):
        g2_noise.measure(tmp_path)
