# ----------------------------------------------------------------------------
# test_model.py  Model parameters from block runs, and its agreement
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from cases import generate, model_cases
from meas import grid, model, openloop
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def flat(value):
    return lambda level: value


def parameters_of(folder, gates_of, offset_of=flat(0.0), cin_dm=80e-15, cin_cm=430e-15, **options):
    """input_parameters of a block run and its held sweeps written into folder."""
    generate.model_block(folder / "block.txt", VDD, lambda level: sum(gates_of(level)), offset_of, **options)
    rows = model.block_rows(folder / "block.txt")
    levels = [row["cm"] for row in rows]
    model_cases.held(folder / "held.txt", VDD, gates_of, cin_dm=cin_dm, cin_cm=cin_cm)
    model_cases.held_common(folder / "held_cm.txt", VDD, cin_cm=cin_cm)
    return model.input_parameters(rows, model.held_rows(folder / "held.txt", levels),
                                  model.common_rows(folder / "held_cm.txt", levels))


# ----------------------------------------------------------------------------
# Block run
# ----------------------------------------------------------------------------
def test_gm_is_read_at_100_khz_not_at_1_hz(tmp_path):
    path = tmp_path / "block.txt"
    generate.model_block(path, VDD, flat(90e-6), flat(0.0), gm_low_share=0.5)
    rows = model.block_rows(path)
    assert all(row["gm"] == pytest.approx(90e-6, rel=1e-9) for row in rows)


def test_knots_follow_gm_share_and_offset_against_cm(tmp_path):
    # the n pair takes over from 0.7 V to 0.9 V, and the total rises by 10 uS/V
    steered = model_cases.steered(VDD)

    def gates(level):
        into_gp, into_gn = steered(level)
        scale = 1 + level / 15
        return into_gp * scale, into_gn * scale

    parameters, middle = parameters_of(tmp_path, gates, lambda level: 1e-3 * level - 0.5e-3)
    positions = np.linspace(0, VDD, model.KNOTS)
    for k, level in enumerate(positions):
        into_gp, into_gn = gates(level)
        assert parameters[f"gm_{k:02d}"] == pytest.approx(into_gp + into_gn, rel=1e-3)
        assert parameters[f"share_{k:02d}"] == pytest.approx(into_gp / (into_gp + into_gn), abs=2e-3)
        assert parameters[f"vos_{k:02d}"] == pytest.approx(1e-3 * level - 0.5e-3, abs=1e-9)
    assert parameters["share_00"] == pytest.approx(0, abs=1e-9)
    assert parameters["share_20"] == pytest.approx(0.5, abs=1e-4)
    assert middle["cm"] == pytest.approx(VDD / 2)


def test_knots_keep_a_step_at_the_right_side(tmp_path):
    # gm doubles above 1.2 V: the last knots hold the high value, the first the low one
    steered = model_cases.steered(VDD)

    def gates(level):
        scale = 1 if level < 1.2 else 2
        return tuple(scale * value for value in steered(level))

    parameters, _ = parameters_of(tmp_path, gates)
    assert parameters["gm_00"] == pytest.approx(150e-6, rel=1e-4)
    assert parameters["gm_20"] == pytest.approx(300e-6, rel=1e-4)


def test_knots_refuse_a_p_pair_that_is_not_alone_at_the_bottom(tmp_path):
    with pytest.raises(MeasureError, match="p pair is not alone"):
        parameters_of(tmp_path, model_cases.steered(VDD, low=-0.2, high=0.9))


def test_knots_refuse_an_n_pair_that_is_not_alone_at_the_top(tmp_path):
    with pytest.raises(MeasureError, match="n pair is not alone"):
        parameters_of(tmp_path, model_cases.steered(VDD, low=0.7, high=2.0))


def test_r1_and_tail_current_at_mid_supply(tmp_path):
    # the block run's gain to the gates is that of 100 uS into 25 Mohm
    parameters, _ = parameters_of(tmp_path, model_cases.steered(VDD, total=100e-6), r1=25e6, itail=8e-6)
    assert parameters["r1"] == pytest.approx(25e6, rel=1e-4)
    assert parameters["itail"] == pytest.approx(8e-6, rel=1e-6)


def test_n_pair_tail_current_at_each_knot(tmp_path):
    # the generator moves the tail to the n pair in proportion to CM
    parameters, _ = parameters_of(tmp_path, model_cases.steered(VDD), itail=8e-6)
    for k, level in enumerate(np.linspace(0, VDD, model.KNOTS)):
        assert parameters[f"itailn_{k:02d}"] == pytest.approx(8e-6 * level / VDD, abs=1e-12)


@pytest.mark.parametrize("cin_dm, cin_cm", [(80e-15, 430e-15), (430e-15, 80e-15)])
def test_input_capacitances_at_mid_supply(tmp_path, cin_dm, cin_cm):
    parameters, _ = parameters_of(tmp_path, model_cases.steered(VDD), cin_dm=cin_dm, cin_cm=cin_cm)
    assert parameters["cin_dm"] == pytest.approx(cin_dm, rel=1e-6)
    assert parameters["cin_cm"] == pytest.approx(cin_cm, rel=1e-6)


def test_input_capacitance_that_comes_out_negative_is_refused(tmp_path):
    # the differential sweep finds less than half the common-mode capacitance
    with pytest.raises(MeasureError, match="cin_dm"):
        parameters_of(tmp_path, model_cases.steered(VDD), cin_dm=-100e-15, cin_cm=430e-15)


def test_common_mode_sweep_on_other_levels_is_refused(tmp_path):
    levels = grid.openloop_grid(VDD)
    model_cases.held_common(tmp_path / "held_cm.txt", VDD, levels=levels[1:])
    with pytest.raises(MeasureError, match="held sweeps for"):
        model.common_rows(tmp_path / "held_cm.txt", levels)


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
# Held gates and summing-path delays
# ----------------------------------------------------------------------------
def test_held_currents_and_their_lags(tmp_path):
    model_cases.held(tmp_path / "held.txt", VDD, lambda level: (30e-6, 120e-6), delay_n_gp=5e-9, delay_n_gn=20e-9,
                     delay_p_gn=6e-9)
    rows = model.held_rows(tmp_path / "held.txt", grid.openloop_grid(VDD))
    assert rows[0]["gp"] == pytest.approx(30e-6, rel=1e-4)
    assert rows[0]["gn"] == pytest.approx(120e-6, rel=1e-4)
    lag_gp = np.degrees(-np.angle(model_cases.flat(1e6, 5e-9) / model_cases.flat(1e4, 5e-9)))
    assert rows[0]["gp_lag"] == pytest.approx(lag_gp, rel=1e-6)
    assert 1.5 < rows[0]["gp_lag"] < 2.0
    assert rows[0]["gn_lag"] > rows[0]["gp_lag"]


@pytest.mark.parametrize("delay", [4e-9, 8e-9, 20e-9])
def test_flat_delay_inverts_the_section(delay):
    lag = np.degrees(-np.angle(model_cases.flat(1e6, delay)))
    assert model.flat_delay(lag, 1e6) == pytest.approx(delay, rel=1e-9)


@pytest.mark.parametrize("lag", [-3.0, 0.0, 95.0, float("nan")])
def test_flat_delay_refuses_a_lead_or_a_lag_past_90_degrees(lag):
    with pytest.raises(MeasureError, match="lags"):
        model.flat_delay(lag, 1e6)


def test_each_path_keeps_its_own_delay(tmp_path):
    # three unequal delays, so a swap of any two paths shows
    generate.model_block(tmp_path / "block.txt", VDD, lambda level: 150e-6, flat(0.0))
    rows = model.block_rows(tmp_path / "block.txt")
    model_cases.held(tmp_path / "held.txt", VDD, model_cases.steered(VDD), delay_n_gp=4e-9, delay_n_gn=19e-9,
                     delay_p_gn=7e-9)
    levels = [row["cm"] for row in rows]
    model_cases.held_common(tmp_path / "held_cm.txt", VDD)
    parameters, _ = model.input_parameters(rows, model.held_rows(tmp_path / "held.txt", levels),
                                           model.common_rows(tmp_path / "held_cm.txt", levels))
    assert parameters["delay_n_gp"] == pytest.approx(4e-9, rel=0.01)
    assert parameters["delay_n_gn"] == pytest.approx(19e-9, rel=0.01)
    assert parameters["delay_p_gn"] == pytest.approx(7e-9, rel=0.01)


def test_held_sweep_on_other_levels_is_refused(tmp_path):
    levels = grid.openloop_grid(VDD)
    model_cases.held(tmp_path / "held.txt", VDD, model_cases.steered(VDD), levels=levels + 0.01)
    with pytest.raises(MeasureError, match="held sweep at CM"):
        model.held_rows(tmp_path / "held.txt", levels)
    with pytest.raises(MeasureError, match="held sweeps for"):
        model.held_rows(tmp_path / "held.txt", levels[:-1])


def test_held_sweep_with_no_current_into_the_gates_is_refused(tmp_path):
    model_cases.held(tmp_path / "held.txt", VDD, lambda level: (-20e-6, -40e-6))
    with pytest.raises(MeasureError, match="no current"):
        model.held_rows(tmp_path / "held.txt", grid.openloop_grid(VDD))


def test_missing_or_garbled_held_sweep_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.held_rows(tmp_path / "held.txt", grid.openloop_grid(VDD))
    with pytest.raises(MeasureError, match="values under"):
        model.held_rows(CASES / "model_held_garbled.txt", [0.0, 0.9, 1.8])


# ----------------------------------------------------------------------------
# Levels run and Miller run
# ----------------------------------------------------------------------------
def test_output_knots_span_the_follower_levels():
    knots = model.output_knots(VDD)
    assert knots.size == model.KNOTS
    assert knots[0] == pytest.approx(0.1) and knots[-1] == pytest.approx(VDD - 0.1)
    assert knots[model.MIDDLE] == pytest.approx(VDD / 2)


def test_levels_at_each_knot(tmp_path):
    model_cases.levels(tmp_path / "levels.txt", VDD, out_of=lambda knot: knot + 2e-3)
    rows = model.level_rows(tmp_path / "levels.txt", VDD)
    assert [row["knot"] for row in rows] == pytest.approx(list(model.output_knots(VDD)))
    assert rows[3]["gp_dc"] == pytest.approx(1.1) and rows[3]["gn_dc"] == pytest.approx(0.6)


@pytest.mark.parametrize("change, reason", [
    ({"out_of": lambda knot: knot + 0.02}, "follower's out"),
    ({"knots": np.linspace(0, VDD, model.KNOTS)}, "not the 21 levels"),
    ({"knots": model.output_knots(VDD)[:-1]}, "not the 21 levels"),
    ({"iref": 6e-6}, "outside"),
])
def test_levels_run_refused(tmp_path, change, reason):
    model_cases.levels(tmp_path / "levels.txt", VDD, **change)
    with pytest.raises(MeasureError, match=reason):
        model.level_rows(tmp_path / "levels.txt", VDD)


def test_levels_run_at_another_supply_is_refused(tmp_path):
    model_cases.levels(tmp_path / "levels.txt", 1.62)
    with pytest.raises(MeasureError, match="VDD"):
        model.level_rows(tmp_path / "levels.txt", VDD)


def test_missing_or_garbled_levels_run_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.level_rows(tmp_path / "levels.txt")
    with pytest.raises(MeasureError, match="not finite"):
        model.level_rows(CASES / "model_levels_garbled.txt")


def test_class_ab_and_output_stage_come_back(tmp_path):
    # unequal values, so that gp and gn or the two stages swapped would show
    model_cases.miller(tmp_path, abp=60e-6, abn=130e-6, gmp=400e-6, gmn=600e-6, go=11e-6)
    found = model.stage_parameters(tmp_path)
    assert found["abp"] == pytest.approx(60e-6, rel=1e-6)
    assert found["abn"] == pytest.approx(130e-6, rel=1e-6)
    assert found["gmp"] == pytest.approx(400e-6, rel=1e-6)
    assert found["gmn"] == pytest.approx(600e-6, rel=1e-6)
    assert found["go"] == pytest.approx(11e-6, rel=1e-4)


def test_miller_branches_and_gate_loads_come_back(tmp_path):
    model_cases.miller(tmp_path, ccp=3.2e-12, rzp=5.6e3, ccn=2.9e-12, rzn=6.1e3, cgp=280e-15, cgn=90e-15)
    found = model.miller_parameters(tmp_path)
    assert found["ccp"] == pytest.approx(3.2e-12, rel=1e-6)
    assert found["rzp"] == pytest.approx(5.6e3, rel=1e-6)
    assert found["ccn"] == pytest.approx(2.9e-12, rel=1e-6)
    assert found["rzn"] == pytest.approx(6.1e3, rel=1e-6)
    assert found["cgp"] == pytest.approx(280e-15, rel=1e-6)
    assert found["cgn"] == pytest.approx(90e-15, rel=1e-6)


def test_miller_run_with_the_output_stage_reversed_is_refused(tmp_path):
    model_cases.miller(tmp_path, gmn=-600e-6)
    with pytest.raises(MeasureError, match="gmn"):
        model.stage_parameters(tmp_path)


def test_miller_run_missing_is_refused(tmp_path):
    model_cases.miller(tmp_path)
    (tmp_path / "miller_gn.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model.miller_parameters(tmp_path)


def test_common_mode_knots_span_the_input_stage_knots():
    knots = model.common_knots(VDD)
    assert knots.size == model.KNOTS
    assert knots[0] == pytest.approx(0) and knots[-1] == pytest.approx(VDD)
    assert knots[model.MIDDLE] == pytest.approx(VDD / 2)


def test_cm_levels_at_each_knot(tmp_path):
    # gp falls and gn rises with CM, so a reversed or shifted run shows
    def pins(knot):
        return 1.2, 0.55, 1.17 - 0.05 * knot, 0.57 + 0.03 * knot, 1.13

    model_cases.cm_levels(tmp_path / "cm_levels.txt", VDD, pins_of=pins, out_of=lambda knot: VDD / 2 + 3e-3)
    rows = model.cm_level_rows(tmp_path / "cm_levels.txt", VDD)
    assert [row["knot"] for row in rows] == pytest.approx(list(model.common_knots(VDD)))
    assert rows[2]["knot"] == pytest.approx(0.18)
    assert rows[2]["gp_dc"] == pytest.approx(1.161) and rows[2]["gn_dc"] == pytest.approx(0.5754)
    assert rows[20]["gp_dc"] == pytest.approx(1.08) and rows[20]["gn_dc"] == pytest.approx(0.624)
    assert all(row["out_dc"] == pytest.approx(0.903) for row in rows)


@pytest.mark.parametrize("change, reason", [
    ({"out_of": lambda knot: VDD / 2 + 0.02}, "servo left out"),
    ({"out_of": lambda knot: knot}, "servo left out"),
    ({"knots": model.output_knots(VDD)}, "not the 21 levels from 0 V to VDD"),
    ({"knots": model.common_knots(VDD)[:-1]}, "not the 21 levels"),
    ({"knots": model.common_knots(VDD, 41)}, "not the 21 levels"),
    ({"iref": 6e-6}, "outside"),
])
def test_cm_levels_run_refused(tmp_path, change, reason):
    model_cases.cm_levels(tmp_path / "cm_levels.txt", VDD, **change)
    with pytest.raises(MeasureError, match=reason):
        model.cm_level_rows(tmp_path / "cm_levels.txt", VDD)


def test_cm_levels_run_at_another_supply_is_refused(tmp_path):
    model_cases.cm_levels(tmp_path / "cm_levels.txt", 1.62)
    with pytest.raises(MeasureError, match="VDD"):
        model.cm_level_rows(tmp_path / "cm_levels.txt", VDD)


def test_follower_levels_are_not_taken_for_common_mode_levels(tmp_path):
    model_cases.levels(tmp_path / "levels.txt", VDD)
    with pytest.raises(MeasureError, match="0 V to VDD"):
        model.cm_level_rows(tmp_path / "levels.txt", VDD)


def test_missing_or_garbled_cm_levels_run_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.cm_level_rows(tmp_path / "cm_levels.txt")
    with pytest.raises(MeasureError, match="values under"):
        model.cm_level_rows(CASES / "model_cm_levels_garbled.txt")


def stage(abp=60e-6, abn=130e-6, gmp=400e-6, gmn=600e-6, go=11e-6):
    return {"abp": abp, "abn": abn, "gmp": gmp, "gmn": gmn, "go": go}


def test_stage_knots_of_both_families():
    # the follower's stage rises with out, the servoed one with CM, at unequal rates
    follower = [stage(gmp=400e-6 * (1 + k / 40), gmn=600e-6 * (1 - k / 60)) for k in range(model.KNOTS)]
    servoed = [stage(gmp=400e-6 * (1 + (k - 10) / 25) * 1.5, gmn=600e-6 * (1 + (k - 10) / 80) / 1.2,
                     go=11e-6 * (1 + (k - 10) / 100)) for k in range(model.KNOTS)]
    for values in (follower[model.MIDDLE], servoed[model.MIDDLE]):
        values.update(gmp=600e-6, gmn=500e-6)
    parameters = model.stage_knots(follower, servoed)
    assert len(parameters) == 2 * 5 * model.KNOTS
    assert parameters["gmp_00"] == pytest.approx(400e-6)
    assert parameters["gmp_cm_00"] == pytest.approx(360e-6)
    assert parameters["gmn_20"] == pytest.approx(400e-6)
    assert parameters["gmn_cm_20"] == pytest.approx(562.5e-6)
    assert parameters["go_cm_00"] == pytest.approx(9.9e-6)
    assert parameters["go_cm_20"] == pytest.approx(12.1e-6)
    assert parameters["abp_cm_07"] == pytest.approx(60e-6) and parameters["abn_07"] == pytest.approx(130e-6)
    assert model.unit("gmp_cm_04") == "S"


def test_stage_knots_take_families_that_meet_at_mid_supply():
    follower = [stage() for _ in range(model.KNOTS)]
    servoed = [stage() for _ in range(model.KNOTS)]
    servoed[model.MIDDLE]["go"] *= 1.005
    assert model.stage_knots(follower, servoed)["go_cm_10"] == pytest.approx(11.055e-6)


@pytest.mark.parametrize("scale", [1.03, 1 / 1.03])
def test_stage_knots_refuse_families_apart_at_mid_supply(scale):
    follower = [stage() for _ in range(model.KNOTS)]
    servoed = [stage() for _ in range(model.KNOTS)]
    servoed[model.MIDDLE]["abn"] *= scale
    with pytest.raises(MeasureError, match="abn"):
        model.stage_knots(follower, servoed)
    with pytest.raises(MeasureError, match="abn"):
        model.stage_knots(servoed, follower)


@pytest.mark.parametrize("follower_count, servoed_count, reason", [
    (21, 20, "common-mode knots"),
    (22, 21, "output-level knots"),
])
def test_stage_knots_refuse_a_run_short_or_over(follower_count, servoed_count, reason):
    with pytest.raises(MeasureError, match=reason):
        model.stage_knots([stage()] * follower_count, [stage()] * servoed_count)


# ----------------------------------------------------------------------------
# Follower loop gain
# ----------------------------------------------------------------------------
POLES = (95.0, 6e6, 60e6)


def test_phase_margins_of_known_poles(tmp_path):
    # the second pole halves across the grid, so the margin falls with the level
    def poles(level):
        return 95.0, 6e6 * 2 ** (-(level - 0.1) / (VDD - 0.2)), 60e6

    model_cases.loop(tmp_path / "loopgain.txt", VDD, poles)
    levels, vdd, margins = model.phase_margins(tmp_path / "loopgain.txt", reference=False)
    assert levels == pytest.approx(list(grid.follower_grid(VDD)))
    assert vdd == pytest.approx(VDD)
    for level, margin in zip(levels, margins):
        assert margin == pytest.approx(generate.margins(90.0, poles(level))[1], abs=0.2)
    assert margins[0] - margins[-1] > 10


def test_phase_margins_check_the_reference_current(tmp_path):
    model_cases.loop(tmp_path / "loopgain.txt", VDD, lambda level: POLES)
    with pytest.raises(MeasureError, match="no column iref"):
        model.phase_margins(tmp_path / "loopgain.txt")
    model_cases.loop(tmp_path / "loopgain.txt", VDD, lambda level: POLES, iref=6e-6)
    with pytest.raises(MeasureError, match="outside"):
        model.phase_margins(tmp_path / "loopgain.txt")


def test_phase_margins_refuse_a_loop_that_never_crosses_1(tmp_path):
    model_cases.loop(tmp_path / "loopgain.txt", VDD, lambda level: POLES, gain_db=-6.0)
    with pytest.raises(MeasureError, match="never crosses 1"):
        model.phase_margins(tmp_path / "loopgain.txt", reference=False)


def test_phase_margins_refuse_an_inverted_loop(tmp_path):
    generate.loopgain(tmp_path / "loopgain.txt", VDD, lambda level: POLES, sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        model.phase_margins(tmp_path / "loopgain.txt")


def test_phase_margins_refuse_a_missing_level(tmp_path):
    levels = grid.follower_grid(VDD)
    model_cases.loop(tmp_path / "loopgain.txt", VDD, lambda level: POLES, levels=np.delete(levels, 4))
    with pytest.raises(MeasureError, match="grid"):
        model.phase_margins(tmp_path / "loopgain.txt", reference=False)


def test_missing_or_garbled_loop_gain_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.phase_margins(tmp_path / "loopgain.txt", reference=False)
    with pytest.raises(MeasureError):
        model.phase_margins(CASES / "loopgain_garbled.txt", reference=False)


@pytest.mark.parametrize("above", [True, False])
def test_margin_error_takes_the_worst_level_either_way(above):
    levels = grid.follower_grid(VDD)
    transistors = np.linspace(78, 94, levels.size)
    modelled = transistors.copy()
    modelled[8] += 3.5 if above else -3.5
    modelled[2] += -2.0 if above else 2.0
    error, where = model.margin_error(levels, modelled, levels, transistors)
    assert error == pytest.approx(3.5, rel=1e-9)
    assert where == pytest.approx(levels[8])


def test_margin_error_refuses_different_grids():
    levels = grid.follower_grid(VDD)
    with pytest.raises(MeasureError, match="grids"):
        model.margin_error(levels[:-1], np.ones(levels.size - 1), levels, np.ones(levels.size))


def test_unit_of_each_parameter_family():
    assert model.unit("gm_03") == "S"
    assert model.unit("share_20") == ""
    assert model.unit("delay_n_gp") == "s"
    assert model.unit("go_10") == "S"
    assert model.unit("rzp") == "Ohm"
    assert model.unit("swing_low") == "V"
    with pytest.raises(MeasureError, match="no unit"):
        model.unit("gain_07")


# ----------------------------------------------------------------------------
# Swing run
# ----------------------------------------------------------------------------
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
