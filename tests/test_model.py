# ----------------------------------------------------------------------------
# test_model.py  Model parameters from block runs, and UGF agreement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import generate
from meas import grid, model, openloop
from meas.wrdata import MeasureError

VDD = 1.8


def flat(value):
    return lambda level: value


# ----------------------------------------------------------------------------
# Block run
# ----------------------------------------------------------------------------
def test_gm_is_read_at_100_khz_not_at_1_hz(tmp_path):
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, flat(90e-6), flat(0.0), gm_low_share=0.5)
    rows = model.block_rows(path)
    assert all(row["gm"] == pytest.approx(90e-6, rel=1e-9) for row in rows)


def test_knots_follow_gm_and_offset_against_cm(tmp_path):
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, lambda level: 80e-6 + 10e-6 * level, lambda level: 1e-3 * level - 0.5e-3)
    parameters, middle = model.input_parameters(model.block_rows(path))
    positions = np.linspace(0, VDD, model.KNOTS)
    for k, level in enumerate(positions):
        assert parameters[f"gm_{k:02d}"] == pytest.approx(80e-6 + 10e-6 * level, rel=1e-6)
        assert parameters[f"vos_{k:02d}"] == pytest.approx(1e-3 * level - 0.5e-3, abs=1e-9)
    assert middle["cm"] == pytest.approx(VDD / 2)


def test_knots_keep_a_step_at_the_right_side(tmp_path):
    # gm doubles above 1.2 V: the last knots hold the high value, the first the low one
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, lambda level: 50e-6 if level < 1.2 else 100e-6, flat(0.0))
    parameters, _ = model.input_parameters(model.block_rows(path))
    assert parameters["gm_00"] == pytest.approx(50e-6)
    assert parameters["gm_20"] == pytest.approx(100e-6)


def test_r1_and_tail_current_at_mid_supply(tmp_path):
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, flat(100e-6), flat(0.0), r1=25e6, itail=8e-6)
    parameters, _ = model.input_parameters(model.block_rows(path))
    # the generator writes av1 from the 100 kHz gm, so r1 comes back as given
    assert parameters["r1"] == pytest.approx(25e6, rel=1e-6)
    assert parameters["itail"] == pytest.approx(8e-6, rel=1e-6)


def test_knots_refuse_a_grid_short_of_vdd():
    with pytest.raises(MeasureError, match="not 0 V to VDD"):
        model.knots([0.0, 0.5, 1.0], [1, 2, 3], VDD)


def test_block_run_with_servo_off_is_refused(tmp_path):
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, flat(90e-6), flat(0.0), out_of=lambda level: 0.5)
    with pytest.raises(MeasureError, match="servo"):
        model.block_rows(path)


def test_block_run_with_reference_out_of_band_is_refused(tmp_path):
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, flat(90e-6), flat(0.0), iref=8e-6)
    with pytest.raises(MeasureError):
        model.block_rows(path)


def test_block_run_with_gates_moving_with_the_input_is_refused(tmp_path):
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, flat(90e-6), flat(0.0), r1=-20e6)
    with pytest.raises(MeasureError, match="gates"):
        model.block_rows(path)


def test_block_run_with_a_missing_step_is_refused(tmp_path):
    path = tmp_path / "block.txt"
    levels = [level for level in grid.openloop_grid(VDD) if abs(level - VDD + 0.1) > 1e-6]
    generate.model_block(path, VDD, flat(90e-6), flat(0.0), levels=levels)
    with pytest.raises(MeasureError, match="grid"):
        model.block_rows(path)


def test_missing_or_garbled_block_run_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.block_rows(tmp_path / "block.txt")
    (tmp_path / "block.txt").write_text(" frequency gm gm cm\n 1 2 3\n")
    with pytest.raises(MeasureError):
        model.block_rows(tmp_path / "block.txt")


# ----------------------------------------------------------------------------
# Miller run and swing run
# ----------------------------------------------------------------------------
def test_miller_branch_gate_load_and_output_stage(tmp_path):
    generate.miller(tmp_path / "out.txt", tmp_path / "gate.txt", rz=3e3, cc=4e-12, c1=0.4e-12, gm2=1e-3, ro=90e3)
    found = model.miller_parameters(tmp_path / "out.txt", tmp_path / "gate.txt")
    assert found["cc"] == pytest.approx(4e-12, rel=1e-6)
    assert found["rz"] == pytest.approx(3e3, rel=1e-6)
    assert found["c1"] == pytest.approx(0.4e-12, rel=1e-3)
    assert found["gm2"] == pytest.approx(1e-3, rel=1e-6)
    assert found["ro"] == pytest.approx(90e3, rel=1e-3)


def test_miller_run_with_the_out_source_reversed_is_refused(tmp_path):
    generate.miller(tmp_path / "out.txt", tmp_path / "gate.txt", rz=3e3, cc=4e-12, c1=0.4e-12, gm2=-1e-3, ro=90e3)
    with pytest.raises(MeasureError, match="gm2"):
        model.miller_parameters(tmp_path / "out.txt", tmp_path / "gate.txt")


def test_miller_run_missing_is_refused(tmp_path):
    generate.miller(tmp_path / "out.txt", tmp_path / "gate.txt", rz=3e3, cc=4e-12, c1=0.4e-12, gm2=1e-3, ro=90e3)
    with pytest.raises(MeasureError, match="no such file"):
        model.miller_parameters(tmp_path / "out.txt", tmp_path / "other.txt")


def test_swing_from_both_limits(tmp_path):
    generate.overdriven(tmp_path / "swing.txt", VDD, high=VDD - 0.024, low=0.016)
    found = model.swing_parameters(tmp_path / "swing.txt")
    assert found["swing_high"] == pytest.approx(0.024, abs=1e-6)
    assert found["swing_low"] == pytest.approx(0.016, abs=1e-6)


def test_swing_run_still_moving_is_refused(tmp_path):
    # out still slews through the high window
    generate.overdriven(tmp_path / "swing.txt", VDD, high=VDD - 0.024, low=0.016, constant=20e-6)
    with pytest.raises(MeasureError, match="not settled"):
        model.swing_parameters(tmp_path / "swing.txt")


def test_swing_run_that_never_reached_a_rail_is_refused(tmp_path):
    generate.overdriven(tmp_path / "swing.txt", VDD, high=1.0, low=0.8)
    with pytest.raises(MeasureError, match="not driven"):
        model.swing_parameters(tmp_path / "swing.txt")


# ----------------------------------------------------------------------------
# Model card and agreement
# ----------------------------------------------------------------------------
def test_model_card_lists_every_parameter():
    card = model.model_card({"gm_00": 9e-05, "cc": 4.1e-12})
    assert card.splitlines() == [".model drago_model drago_rail", "+ gm_00=9e-05", "+ cc=4.1e-12"]


def test_model_card_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasureError):
        model.model_card({"cc": float("nan")})


@pytest.mark.parametrize("above", [True, False])
def test_agreement_takes_the_worst_step_either_way(above):
    levels = grid.openloop_grid(VDD)
    transistors = np.full(levels.size, 3e6)
    modelled = transistors.copy()
    modelled[10] *= 1.08 if above else 0.92
    modelled[40] *= 0.97 if above else 1.03
    error, where = model.agreement(levels, modelled, levels, transistors)
    assert error == pytest.approx(8.0, rel=1e-9)
    assert where == pytest.approx(levels[10])


def test_agreement_is_relative_to_the_transistors():
    levels = grid.openloop_grid(VDD)
    error, _ = model.agreement(levels, np.full(levels.size, 2e6), levels, np.full(levels.size, 4e6))
    assert error == pytest.approx(50.0)


def test_agreement_refuses_different_grids():
    levels = grid.openloop_grid(VDD)
    with pytest.raises(MeasureError, match="grids"):
        model.agreement(levels, np.ones(levels.size), levels + 0.01, np.ones(levels.size))
    with pytest.raises(MeasureError, match="grids"):
        model.agreement(levels[:-1], np.ones(levels.size - 1), levels, np.ones(levels.size))


def test_spread_of_the_model_ugf():
    assert model.spread([2e6, 3e6, 2.5e6]) == pytest.approx(0.5)
    assert model.spread([3e6, 2e6]) == pytest.approx(0.5)


def test_model_openloop_table_needs_no_reference_current(tmp_path):
    generate.openloop(tmp_path / "openloop.txt", VDD, flat(3e6), flat(90.0), iref=None)
    levels, vdd, gains, ugfs = openloop.table(tmp_path / "openloop.txt", reference=False)
    assert ugfs == pytest.approx(np.full(levels.size, 3e6), rel=1e-4)
    with pytest.raises(MeasureError, match="iref"):
        openloop.table(tmp_path / "openloop.txt")
