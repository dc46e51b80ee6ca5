# ----------------------------------------------------------------------------
# test_input_alone.py  Summed pair transconductance measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from meas import grid, input_alone
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def table(path, gm_of, vdd=VDD, levels=None, sign=1, vsd_p_of=None, vds_n_of=None, supply_of=None,
          ibt_of=None, columns=("gm", "cm", "vsd_p", "vds_n", "ibt_dc", "vdd_v")):
    """input_alone.txt with one 1 kHz row for each CM step, as the deck writes it."""
    levels = grid.openloop_grid(vdd) if levels is None else levels
    blocks = []
    for level in levels:
        block = {"frequency": [1e3], "gm": [sign * gm_of(level) * (1 + 1e-6j)], "cm": [level],
                 "vsd_p": [0.3 if vsd_p_of is None else vsd_p_of(level)],
                 "vds_n": [0.4 if vds_n_of is None else vds_n_of(level)],
                 "ibt_dc": [3.43e-6 if ibt_of is None else ibt_of(level)],
                 "vdd_v": [vdd if supply_of is None else supply_of(level)]}
        blocks.append({name: block[name] for name in ("frequency", *columns)})
    generate.write(path, blocks)


def bump(level, centre=0.9, width=0.2):
    return np.exp(-(((level - centre) / width) ** 2))


def test_known_bump_in_the_middle(tmp_path):
    table(tmp_path / input_alone.DATA, lambda cm: 80e-6 * (1 + 0.25 * bump(cm)))
    found = input_alone.measure(tmp_path)
    assert found["gm_min_us"] == pytest.approx(80.0, rel=1e-4)
    assert found["gm_max_us"] == pytest.approx(100.0, rel=1e-4)
    assert found["gm_spread"] == pytest.approx(0.25, rel=1e-3)
    assert found["cm_gm_max_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("rising", [True, False])
def test_least_gm_first_or_last(tmp_path, rising):
    # gm runs linearly from 60 uS to 90 uS across CM, one way or the other
    def gm(level):
        share = level / VDD
        return 1e-6 * (60 + 30 * (share if rising else 1 - share))

    table(tmp_path / input_alone.DATA, gm)
    found = input_alone.measure(tmp_path)
    assert found["gm_min_us"] == pytest.approx(60.0, rel=1e-4)
    assert found["gm_max_us"] == pytest.approx(90.0, rel=1e-4)
    assert found["gm_spread"] == pytest.approx(0.5, rel=1e-3)
    assert found["cm_gm_min_v"] == pytest.approx(0.0 if rising else VDD)
    assert found["cm_gm_max_v"] == pytest.approx(VDD if rising else 0.0)


def test_pair_headroom_at_the_rails(tmp_path):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6,
          vsd_p_of=lambda cm: 0.3 + 0.1 * cm, vds_n_of=lambda cm: 1.5 - 0.5 * cm)
    found = input_alone.measure(tmp_path)
    assert found["vsd_p_cm0_mv"] == pytest.approx(300.0, rel=1e-6)
    assert found["vds_n_cmvdd_mv"] == pytest.approx(600.0, rel=1e-6)


def test_tail_bias_from_the_reference(tmp_path):
    # the reference's sink current, 2.67 uA at every step, as at ss_cold
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6, ibt_of=lambda cm: 2.67e-6)
    found = input_alone.measure(tmp_path)
    assert found["ibt_ua"] == pytest.approx(2.67, rel=1e-6)


@pytest.mark.parametrize("ibt", [0.0, -3.43e-6])
def test_reference_off_or_probe_reversed_is_refused(tmp_path, ibt):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6, ibt_of=lambda cm: 3.43e-6 if cm < 1 else ibt)
    with pytest.raises(MeasureError, match="sinks no ibt"):
        input_alone.measure(tmp_path)


def test_table_without_ibt_is_refused(tmp_path):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6, columns=("gm", "cm", "vsd_p", "vds_n", "vdd_v"))
    with pytest.raises(MeasureError, match="no column ibt_dc"):
        input_alone.measure(tmp_path)


def test_swapped_sign_is_refused(tmp_path):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6, sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        input_alone.measure(tmp_path)


def test_grid_without_vdd_is_refused(tmp_path):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6, levels=grid.openloop_grid(VDD)[:-1])
    with pytest.raises(MeasureError, match="lacks"):
        input_alone.measure(tmp_path)


def test_coarse_grid_is_refused(tmp_path):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6, levels=np.arange(0, VDD + 1e-9, 0.1))
    with pytest.raises(MeasureError, match="steps by"):
        input_alone.measure(tmp_path)


def test_blocks_that_disagree_on_vdd_are_refused(tmp_path):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6, supply_of=lambda cm: 1.62 if cm > 1 else VDD)
    with pytest.raises(MeasureError, match="disagree"):
        input_alone.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(input_alone, tmp_path)
    assert code == 1 and not found and "no such file" in err


@pytest.mark.parametrize("case", ["input_alone_garbled.txt", "input_alone_no_imaginary.txt"])
def test_broken_tables_fail(tmp_path, run_post, case):
    (tmp_path / input_alone.DATA).write_text((CASES / case).read_text())
    code, found, out, _ = run_post(input_alone, tmp_path)
    assert code == 1 and not found


def test_good_table_prints_every_figure(tmp_path, run_post):
    table(tmp_path / input_alone.DATA, lambda cm: 90e-6)
    code, found, out, _ = run_post(input_alone, tmp_path)
    assert code == 0
    assert set(found) == {"gm_min_us", "gm_max_us", "gm_spread", "cm_gm_min_v", "cm_gm_max_v",
                          "vsd_p_cm0_mv", "vds_n_cmvdd_mv", "ibt_ua"}
    assert found["gm_spread"] == pytest.approx(0.0, abs=1e-6)
    assert found["ibt_ua"] == pytest.approx(3.43, rel=1e-6)
