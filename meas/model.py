# ----------------------------------------------------------------------------
# model.py  Model parameters from block runs, and its agreement
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import grid, loopgain, openloop, signals, spice
from meas.startup import check_band
from meas.wrdata import MeasureError, column, read_blocks, read_table, report

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "drago_rail.va"
DECKS = ROOT / "benches" / "model"
TRANSISTOR_DECK = ROOT / "benches" / "openloop.sp"
TRANSISTOR_LOOP_DECK = ROOT / "benches" / "loopgain.sp"

KNOTS = 21
MIDDLE = KNOTS // 2
SERVO_TOLERANCE_V = 0.01
FOLLOWER_TOLERANCE_V = 0.005
GAIN_FREQUENCY_HZ = 1.0
GM_FREQUENCY_HZ = 1e5
HELD_REFERENCE_HZ = 1e4
DELAY_FREQUENCY_HZ = 1e6
BRANCH_FREQUENCY_HZ = 1e6
GATE_FREQUENCY_HZ = 1e5
OUTPUT_FREQUENCY_HZ = 1e3
HIGH_WINDOW_S = (35e-6, 39e-6)
LOW_WINDOW_S = (75e-6, 79e-6)
SETTLED_V = 1e-3
ALONE_SHARE = 0.02
EVEN_SPLIT = 0.05
MEET_TOLERANCE = 0.01
UNITS = {"gm": "S", "share": "", "itailn": "A", "vos": "V", "itail": "A", "cin": "F", "delay": "s", "r1": "Ohm", "cgp": "F", "cgn": "F",
         "ccp": "F", "rzp": "Ohm", "ccn": "F", "rzn": "Ohm", "abp": "S", "abn": "S", "gmp": "S", "gmn": "S",
         "go": "S", "swing": "V"}


def unit(name):
    """Unit of a model parameter, from its family: gm_03 and gm share S, delay_n_gp is in s."""
    family = re.sub(r"_\d+$", "", name).split("_")[0]
    if family not in UNITS:
        raise MeasureError(f"model parameter {name} has no unit")
    return UNITS[family]


def output_knots(vdd, count=KNOTS):
    """Out levels of the output-stage knots, from 0.1 V to VDD - 0.1 V."""
    return np.linspace(grid.EDGE_V, vdd - grid.EDGE_V, count)


def common_knots(vdd, count=KNOTS):
    """Common-mode levels of the input-stage knots, from 0 V to VDD."""
    return np.linspace(0, vdd, count)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def _at(table, name, frequency, path):
    """Complex value of NAME at the listed frequency (within 1%)."""
    axis = column(table, "frequency", path)
    index = int(np.argmin(np.abs(axis / frequency - 1)))
    if abs(axis[index] / frequency - 1) > 0.01:
        raise MeasureError(f"{path}: no point at {frequency:g} Hz")
    real = column(table, f"{name}.re", path)[index]
    imag = column(table, f"{name}.im", path)[index]
    return complex(real, imag)


def _scalar(table, name, path):
    values = column(table, name, path)
    if np.ptp(values) > 1e-9 * max(1.0, float(np.max(np.abs(values)))):
        raise MeasureError(f"{path}: {name} is not one value over the block")
    return float(values[0])


def block_rows(path):
    """One dict a CM step of the block run: gm, gain to the gates, offset, currents and pin levels."""
    rows = []
    for table in read_blocks(path):
        row = {name: _scalar(table, name, path) for name in
               ("cm", "offset", "out_dc", "in_dc", "ip_dc", "iref", "vdd_v", "fp_dc", "fn_dc", "gp_dc", "gn_dc", "iab_dc")}
        where = f"{path} at CM {row['cm']:.4g} V"
        check_band(row["iref"], where)
        if abs(row["out_dc"] - row["vdd_v"] / 2) > SERVO_TOLERANCE_V:
            raise MeasureError(f"{where}: the servo left out at {row['out_dc']:.4g} V")
        row["gm"] = _at(table, "gm", GM_FREQUENCY_HZ, path).real
        row["av1"] = _at(table, "av1", GAIN_FREQUENCY_HZ, path).real
        if row["gm"] <= 0:
            raise MeasureError(f"{where}: the pairs' transconductance is not positive")
        if row["av1"] >= 0:
            raise MeasureError(f"{where}: the gates do not move against the input")
        rows.append(row)
    levels = np.array([row["cm"] for row in rows])
    supplies = np.array([row["vdd_v"] for row in rows])
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    grid.check_openloop_grid(levels, supplies[0])
    return rows


def _sweeps(path, levels):
    """The blocks of a held sweep file, checked against the block run's CM steps."""
    blocks = read_blocks(path)
    if len(blocks) != len(levels):
        raise MeasureError(f"{path}: {len(blocks)} held sweeps for {len(levels)} CM steps of the block run")
    for table, level in zip(blocks, levels):
        cm = _scalar(table, "cm", path)
        if abs(cm - level) > grid.TOLERANCE_V:
            raise MeasureError(f"{path}: a held sweep at CM {cm:.4g} V where the block run has {level:.4g} V")
    return blocks


def _capacitance(table, name, path):
    return _at(table, name, DELAY_FREQUENCY_HZ, path).imag / (2 * math.pi * DELAY_FREQUENCY_HZ)


def held_rows(path, levels):
    """Currents into the held gp, gn and inp per volt of input difference, one dict a CM step.

    gp and gn hold the transconductances at GM_FREQUENCY_HZ, gp_lag and gn_lag
    the phase lags in degrees at DELAY_FREQUENCY_HZ against HELD_REFERENCE_HZ
    (not a number where a gate receives nothing), and inp the capacitance
    into inp at DELAY_FREQUENCY_HZ.
    """
    rows = []
    for table in _sweeps(path, levels):
        cm = _scalar(table, "cm", path)
        row = {"cm": cm, "inp": _capacitance(table, "into_inp", path)}
        for node in ("gp", "gn"):
            name = f"into_{node}"
            reference = _at(table, name, HELD_REFERENCE_HZ, path)
            row[node] = _at(table, name, GM_FREQUENCY_HZ, path).real
            late = _at(table, name, DELAY_FREQUENCY_HZ, path)
            row[f"{node}_lag"] = -math.degrees(np.angle(late / reference)) if reference else math.nan
        if row["gp"] + row["gn"] <= 0:
            raise MeasureError(f"{path} at CM {cm:.4g} V: the gates receive no current from the input")
        rows.append(row)
    return rows


def common_rows(path, levels):
    """Capacitance into inp per volt of common mode at DELAY_FREQUENCY_HZ, one a CM step."""
    return [_capacitance(table, "into_inp", path) for table in _sweeps(path, levels)]


def flat_delay(lag_deg, frequency):
    """Delay of the model's maximally flat section 1 / (1 + s tau + (s tau)^2 / 2) that lags by lag_deg at frequency."""
    if not math.isfinite(lag_deg) or not 0 < lag_deg < 90:
        raise MeasureError(f"a summing path lags by {lag_deg:.4g} degrees at {frequency:g} Hz, not between 0 and 90")
    slope = math.tan(math.radians(lag_deg))
    return (math.sqrt(1 + 2 * slope**2) - 1) / slope / (2 * math.pi * frequency)


def knots(levels, values, vdd, count=KNOTS):
    """values at count evenly spaced common-mode levels from 0 V to VDD."""
    levels = np.asarray(levels, dtype=float)
    if levels[0] > grid.TOLERANCE_V or levels[-1] < vdd - grid.TOLERANCE_V:
        raise MeasureError(f"the grid runs from {levels[0]:.4g} V to {levels[-1]:.4g} V, not 0 V to VDD")
    return list(np.interp(common_knots(vdd, count), levels, values))


def input_parameters(rows, held, common):
    """Input-stage, summing-path and Miller-node parameters of the model from the block run."""
    vdd = rows[0]["vdd_v"]
    levels = [row["cm"] for row in rows]
    middle = min(range(len(rows)), key=lambda k: abs(rows[k]["cm"] - vdd / 2))
    gm = [row["gp"] + row["gn"] for row in held]
    parameters = {}
    for k, value in enumerate(knots(levels, gm, vdd)):
        parameters[f"gm_{k:02d}"] = value
    for k, value in enumerate(knots(levels, [row["gp"] / total for row, total in zip(held, gm)], vdd)):
        parameters[f"share_{k:02d}"] = value
    for k, value in enumerate(knots(levels, [row["in_dc"] for row in rows], vdd)):
        parameters[f"itailn_{k:02d}"] = value
    for k, value in enumerate(knots(levels, [row["offset"] for row in rows], vdd)):
        parameters[f"vos_{k:02d}"] = value
    parameters["itail"] = rows[middle]["in_dc"] + rows[middle]["ip_dc"]

    # a differential drive puts half the input difference on each side
    parameters["cin_cm"] = common[middle]
    parameters["cin_dm"] = held[middle]["inp"] - common[middle] / 2
    for name in ("cin_cm", "cin_dm"):
        if not parameters[name] > 0:
            raise MeasureError(f"{name} comes out as {parameters[name]:.4g} F at mid-supply, not a positive value")

    # each path alone: the p pair at 0.1 V, the n pair at VDD - 0.1 V
    low = min(held, key=lambda row: abs(row["cm"] - grid.EDGE_V))
    high = min(held, key=lambda row: abs(row["cm"] - vdd + grid.EDGE_V))
    if low["gp"] / (low["gp"] + low["gn"]) > ALONE_SHARE:
        raise MeasureError(f"at CM {low['cm']:.4g} V the n pair still delivers into gp, so the p pair is not alone")
    if high["gp"] <= 0 or abs(high["gn"] - high["gp"]) > EVEN_SPLIT * high["gp"]:
        raise MeasureError(f"at CM {high['cm']:.4g} V gn receives {high['gn'] * 1e6:.4g} uS and gp "
                           f"{high['gp'] * 1e6:.4g} uS, so the n pair is not alone")
    parameters["delay_n_gp"] = flat_delay(high["gp_lag"], DELAY_FREQUENCY_HZ)
    parameters["delay_n_gn"] = flat_delay(high["gn_lag"], DELAY_FREQUENCY_HZ)
    parameters["delay_p_gn"] = flat_delay(low["gn_lag"], DELAY_FREQUENCY_HZ)

    parameters["r1"] = -rows[middle]["av1"] / gm[middle]
    return parameters, rows[middle]


def _pin_rows(path, vdd, expected, span):
    """Pin levels of class_ab at each knot of a levels run, checked against the knots expected(VDD)."""
    rows = []
    for table in read_blocks(path):
        row = {name: _scalar(table, name, path) for name in
               ("knot", "out_dc", "fp_dc", "fn_dc", "gp_dc", "gn_dc", "iab_dc", "iref", "vdd_v")}
        check_band(row["iref"], f"{path} at {row['knot']:.4g} V")
        rows.append(row)
    supplies = np.array([row["vdd_v"] for row in rows])
    if np.ptp(supplies) > grid.TOLERANCE_V or (vdd is not None and abs(supplies[0] - vdd) > grid.TOLERANCE_V):
        raise MeasureError(f"{path}: the knots disagree on VDD")
    wanted = expected(supplies[0])
    found = np.array([row["knot"] for row in rows])
    if found.shape != wanted.shape or np.any(np.abs(found - wanted) > grid.TOLERANCE_V):
        raise MeasureError(f"{path}: the knots are not the {KNOTS} levels from {span}")
    return rows


def level_rows(path, vdd=None):
    """Pin levels of the follower at each output-level knot, one dict a knot."""
    rows = _pin_rows(path, vdd, output_knots, f"{grid.EDGE_V:g} V to VDD - {grid.EDGE_V:g} V")
    for row in rows:
        if abs(row["out_dc"] - row["knot"]) > FOLLOWER_TOLERANCE_V:
            raise MeasureError(f"{path} at {row['knot']:.4g} V: the follower's out sits at {row['out_dc']:.4g} V")
    return rows


def cm_level_rows(path, vdd=None):
    """Pin levels of the open-loop buffer, out servoed at mid-supply, at each common-mode knot."""
    rows = _pin_rows(path, vdd, common_knots, "0 V to VDD")
    for row in rows:
        if abs(row["out_dc"] - row["vdd_v"] / 2) > SERVO_TOLERANCE_V:
            raise MeasureError(f"{path} at CM {row['knot']:.4g} V: the servo left out at {row['out_dc']:.4g} V")
    return rows


def _admittances(folder):
    """{(row, column): table} of the three Miller run sweeps in folder."""
    tables = {}
    for driven in ("out", "gp", "gn"):
        path = Path(folder) / f"miller_{driven}.txt"
        table = read_table(path)
        for node in ("gp", "gn", "out"):
            tables[(node, driven)] = (table, f"y_{node}_{driven}", path)
    return tables


def _y(tables, node, driven, frequency):
    table, name, path = tables[(node, driven)]
    return _at(table, name, frequency, path)


def stage_parameters(folder):
    """Class-AB control and output stage at one knot: abp, abn, gmp, gmn and go at OUTPUT_FREQUENCY_HZ."""
    tables = _admittances(folder)
    found = {
        "abp": _y(tables, "gp", "gp", OUTPUT_FREQUENCY_HZ).real,
        "abn": -_y(tables, "gp", "gn", OUTPUT_FREQUENCY_HZ).real,
        "gmp": _y(tables, "out", "gp", OUTPUT_FREQUENCY_HZ).real,
        "gmn": _y(tables, "out", "gn", OUTPUT_FREQUENCY_HZ).real,
        "go": _y(tables, "out", "out", OUTPUT_FREQUENCY_HZ).real,
    }
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{folder}: {name} comes out as {value:.4g}, not a positive value")
    return found


def stage_knots(follower, servoed):
    """Knot parameters of the stage: X_00 to X_20 from the follower, X_cm_00 to X_cm_20 with out at mid-supply.

    The two families meet at out = CM = VDD / 2, where they must agree
    within MEET_TOLERANCE, since the model takes one through the other.
    """
    for found, what in ((follower, "output-level"), (servoed, "common-mode")):
        if len(found) != KNOTS:
            raise MeasureError(f"{len(found)} Miller runs at the {what} knots, not {KNOTS}")
    parameters = {}
    for family in follower[MIDDLE]:
        here, there = follower[MIDDLE][family], servoed[MIDDLE][family]
        if abs(there / here - 1) > MEET_TOLERANCE:
            raise MeasureError(f"at mid-supply the follower gives {family} = {here:.4g} S and the servoed buffer "
                               f"{there:.4g} S, more than {MEET_TOLERANCE:.0%} apart")
        for k, values in enumerate(follower):
            parameters[f"{family}_{k:02d}"] = values[family]
        for k, values in enumerate(servoed):
            parameters[f"{family}_cm_{k:02d}"] = values[family]
    return parameters


def miller_parameters(folder):
    """Each Miller branch as Cc in series with Rz, and each gate's own capacitance."""
    tables = _admittances(folder)
    omega = 2 * math.pi * BRANCH_FREQUENCY_HZ
    found = {}
    for node, side in (("gp", "p"), ("gn", "n")):
        impedance = -1 / _y(tables, node, "out", BRANCH_FREQUENCY_HZ)
        found[f"cc{side}"] = -1 / (omega * impedance.imag)
        found[f"rz{side}"] = impedance.real

        # both gates driven, less this gate's branch to the held out
        load = (_y(tables, node, "gp", GATE_FREQUENCY_HZ) + _y(tables, node, "gn", GATE_FREQUENCY_HZ)
                + _y(tables, node, "out", GATE_FREQUENCY_HZ))
        found[f"cg{side}"] = load.imag / (2 * math.pi * GATE_FREQUENCY_HZ)
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{folder}: {name} comes out as {value:.4g}, not a positive value")
    return found


def swing_parameters(path):
    """Distance of out from each rail when the open-loop buffer is overdriven."""
    table = read_table(path)
    time, out, vdd = (column(table, name, path) for name in ("time", "out", "vdd"))
    supply = float(vdd[-1])
    for window in (HIGH_WINDOW_S, LOW_WINDOW_S):
        _, held = signals.window(time, out, *window)
        if np.ptp(held) > SETTLED_V:
            raise MeasureError(f"{path}: out moves by {np.ptp(held) * 1e3:.3g} mV from {window[0] * 1e6:g} us "
                               f"to {window[1] * 1e6:g} us, so it has not settled at its limit")
    high = signals.mean_over(time, out, *HIGH_WINDOW_S)
    low = signals.mean_over(time, out, *LOW_WINDOW_S)
    if high < 0.75 * supply or low > 0.25 * supply:
        raise MeasureError(f"{path}: out reached only {low:.4g} V and {high:.4g} V, so the buffer was not driven to its limits")
    return {"swing_low": low, "swing_high": supply - high}


def phase_margins(path, reference=True):
    """Input levels, VDD and the least phase margin in degrees at each level of a loopgain table.

    reference=False takes a table with no reference current, as the
    behavioural model writes.
    """
    rows = [loopgain.phase_margin(block, path, reference) for block in read_blocks(path)]
    levels, supplies, margins = (np.array([row[index] for row in rows]) for index in (0, 1, 4))
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    grid.check_follower_grid(levels, supplies[0])
    return levels, supplies[0], margins


# ----------------------------------------------------------------------------
# Model card and agreement
# ----------------------------------------------------------------------------
def model_card(parameters, name="drago_model", module="drago_rail"):
    lines = [f".model {name} {module}"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {key} is not finite")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"


def _same_grid(model_levels, transistor_levels):
    model_levels, transistor_levels = np.asarray(model_levels, dtype=float), np.asarray(transistor_levels, dtype=float)
    if model_levels.shape != transistor_levels.shape or np.any(np.abs(model_levels - transistor_levels) > grid.TOLERANCE_V):
        raise MeasureError("the model and the transistors were run on different common-mode grids")
    return model_levels


def agreement(model_levels, model_ugfs, transistor_levels, transistor_ugfs):
    """Worst |UGF_model / UGF_transistors - 1| in percent, and the CM where it falls."""
    model_levels = _same_grid(model_levels, transistor_levels)
    errors = np.abs(np.asarray(model_ugfs, dtype=float) / np.asarray(transistor_ugfs, dtype=float) - 1) * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), float(model_levels[worst])


def margin_error(model_levels, model_margins, transistor_levels, transistor_margins):
    """Worst |PM_model - PM_transistors| in degrees, and the input level where it falls."""
    model_levels = _same_grid(model_levels, transistor_levels)
    errors = np.abs(np.asarray(model_margins, dtype=float) - np.asarray(transistor_margins, dtype=float))
    worst = int(np.argmax(errors))
    return float(errors[worst]), float(model_levels[worst])


def spread(ugfs):
    ugfs = np.asarray(ugfs, dtype=float)
    return float(np.max(ugfs) / np.min(ugfs) - 1)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run_deck(deck, folder, **files):
    folder.mkdir(parents=True, exist_ok=True)
    target = spice.assemble(deck, folder / "run.sp", **files)
    spice.run(target, folder)


def write_levels(path, row):
    names = {"fp": "fp_dc", "fn": "fn_dc", "gp": "gp_dc", "gn": "gn_dc", "out": "out_dc", "iab": "iab_dc"}
    Path(path).write_text("".join(f".param level_{key} = {row[name]:.9g}\n" for key, name in names.items()))


def miller_runs(rows, folder, header, netlist):
    """stage_parameters of miller.sp at the pin levels of each knot, each run in folder/knot_NN."""
    stage = []
    for k, row in enumerate(rows):
        run = folder / f"knot_{k:02d}"
        run.mkdir(parents=True, exist_ok=True)
        write_levels(run / "levels.inc", row)
        run_deck(DECKS / "miller.sp", run, header=header, netlist=netlist)
        stage.append(stage_parameters(run))
    return stage


def characterise(folder, header, netlist):
    """Block runs at this corner, the model's parameters from them, and the compiled model."""
    osdi = spice.compile_model(SOURCE, folder)

    run_deck(DECKS / "block.sp", folder / "block", header=header, netlist=netlist)
    rows = block_rows(folder / "block" / "block.txt")
    levels = [row["cm"] for row in rows]
    held = held_rows(folder / "block" / "held.txt", levels)
    common = common_rows(folder / "block" / "held_cm.txt", levels)
    parameters, _ = input_parameters(rows, held, common)

    # class_ab at the follower's levels, then with out servoed at mid-supply
    vdd = rows[0]["vdd_v"]
    run_deck(DECKS / "levels.sp", folder / "levels", header=header, netlist=netlist)
    follower = miller_runs(level_rows(folder / "levels" / "levels.txt", vdd), folder / "miller", header, netlist)
    parameters.update(miller_parameters(folder / "miller" / f"knot_{MIDDLE:02d}"))
    run_deck(DECKS / "cm_levels.sp", folder / "cm_levels", header=header, netlist=netlist)
    servoed = miller_runs(cm_level_rows(folder / "cm_levels" / "cm_levels.txt", vdd), folder / "miller_cm", header,
                          netlist)
    parameters.update(stage_knots(follower, servoed))

    run_deck(DECKS / "swing.sp", folder / "swing", header=header, netlist=netlist)
    parameters.update(swing_parameters(folder / "swing" / "swing.txt"))

    with open(folder / "model_params.csv", "w") as stream:
        stream.write("name,value,unit\n")
        for key, value in parameters.items():
            stream.write(f"{key},{value:.9g},{unit(key)}\n")
    return parameters, osdi


def bench(folder, header, netlist):
    parameters, osdi = characterise(folder, header, netlist)
    (folder / "model").mkdir(exist_ok=True)
    (folder / "model" / "model.inc").write_text(model_card(parameters))

    # open loop, model and transistors on one grid
    run_deck(DECKS / "openloop.sp", folder / "model", header=header, osdi=osdi)
    model_levels, _, model_gains, model_ugfs = openloop.table(folder / "model" / openloop.DATA, reference=False)
    run_deck(TRANSISTOR_DECK, folder / "transistors", header=header, netlist=netlist)
    levels_tr, _, gains_tr, ugfs_tr = openloop.table(folder / "transistors" / openloop.DATA)
    error, where = agreement(model_levels, model_ugfs, levels_tr, ugfs_tr)
    with open(folder / "ugf_compare.csv", "w") as stream:
        stream.write("cm_v,ugf_model_mhz,ugf_transistors_mhz\n")
        for level, ugf_model, ugf_tr in zip(model_levels, model_ugfs, ugfs_tr):
            stream.write(f"{level:.6g},{ugf_model / 1e6:.6g},{ugf_tr / 1e6:.6g}\n")

    # follower loop, model and transistors on one grid
    (folder / "model_loop").mkdir(exist_ok=True)
    (folder / "model_loop" / "model.inc").write_text(model_card(parameters))
    run_deck(DECKS / "loopgain.sp", folder / "model_loop", header=header, osdi=osdi)
    loop_levels, _, model_margins = phase_margins(folder / "model_loop" / loopgain.DATA, reference=False)
    run_deck(TRANSISTOR_LOOP_DECK, folder / "transistors_loop", header=header, netlist=netlist)
    loop_levels_tr, _, margins_tr = phase_margins(folder / "transistors_loop" / loopgain.DATA)
    pm_error, pm_where = margin_error(loop_levels, model_margins, loop_levels_tr, margins_tr)
    with open(folder / "pm_compare.csv", "w") as stream:
        stream.write("level_v,pm_model_deg,pm_transistors_deg\n")
        for level, pm_model, pm_tr in zip(loop_levels, model_margins, margins_tr):
            stream.write(f"{level:.6g},{pm_model:.6g},{pm_tr:.6g}\n")

    middle_gm = parameters[f"gm_{MIDDLE:02d}"]
    middle = int(np.argmin(np.abs(model_levels - model_levels[-1] / 2)))
    return {
        "ugf_error_pct": error,
        "cm_error_max_v": where,
        "ugf_min_mhz": float(np.min(model_ugfs)) / 1e6,
        "ugf_spread": spread(model_ugfs),
        "transistors_ugf_min_mhz": float(np.min(ugfs_tr)) / 1e6,
        "transistors_ugf_spread": spread(ugfs_tr),
        "gain_mid_db": float(model_gains[middle]),
        "transistors_gain_mid_db": float(gains_tr[middle]),
        "pm_error_deg": pm_error,
        "level_pm_error_v": pm_where,
        "pm_min_deg": float(np.min(model_margins)),
        "transistors_pm_min_deg": float(np.min(margins_tr)),
        "gm_mid_us": middle_gm * 1e6,
        "cc_pf": (parameters["ccp"] + parameters["ccn"]) * 1e12,
        "itail_ua": parameters["itail"] * 1e6,
        "slew_vus": parameters["itail"] / (parameters["ccp"] + parameters["ccn"]) / 1e6,
        "swing_low_mv": parameters["swing_low"] * 1e3,
        "swing_high_mv": parameters["swing_high"] * 1e3,
    }


def command_main(bench, name):
    """Run a command bench, bench(folder, header, netlist) -> figures, in signoff's environment.

    A missing variable or a failed measurement prints why and exits 1, so no
    figure is printed.
    """
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not folder or not header or not netlist:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        report(bench(Path(folder), header, netlist))
    except MeasureError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    command_main(bench, "model")


if __name__ == "__main__":
    main()
