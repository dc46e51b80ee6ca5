# ----------------------------------------------------------------------------
# model.py  Model parameters from block runs, and its UGF agreement
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import grid, openloop, signals, spice
from meas.startup import check_band
from meas.wrdata import MeasureError, column, read_blocks, read_table, report

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "drago_rail.va"
DECKS = ROOT / "benches" / "model"
TRANSISTOR_DECK = ROOT / "benches" / "openloop.sp"

KNOTS = 21
SERVO_TOLERANCE_V = 0.01
GAIN_FREQUENCY_HZ = 1.0
GM_FREQUENCY_HZ = 1e5
BRANCH_FREQUENCY_HZ = 1e6
GATE_FREQUENCY_HZ = 1e5
OUTPUT_FREQUENCY_HZ = 1e3
HIGH_WINDOW_S = (35e-6, 39e-6)
UNITS = {"gm": "S", "vos": "V", "itail": "A", "r1": "Ohm", "rz": "Ohm", "ro": "Ohm", "cc": "F", "c1": "F", "gm2": "S", "swing": "V"}
LOW_WINDOW_S = (75e-6, 79e-6)
SETTLED_V = 1e-3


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


def knots(levels, values, vdd, count=KNOTS):
    """values at count evenly spaced common-mode levels from 0 V to VDD."""
    levels = np.asarray(levels, dtype=float)
    if levels[0] > grid.TOLERANCE_V or levels[-1] < vdd - grid.TOLERANCE_V:
        raise MeasureError(f"the grid runs from {levels[0]:.4g} V to {levels[-1]:.4g} V, not 0 V to VDD")
    return list(np.interp(np.linspace(0, vdd, count), levels, values))


def input_parameters(rows):
    """Input-stage and Miller-node parameters of the model from the block run."""
    vdd = rows[0]["vdd_v"]
    levels = [row["cm"] for row in rows]
    middle = min(rows, key=lambda row: abs(row["cm"] - vdd / 2))
    parameters = {}
    for k, value in enumerate(knots(levels, [row["gm"] for row in rows], vdd)):
        parameters[f"gm_{k:02d}"] = value
    for k, value in enumerate(knots(levels, [row["offset"] for row in rows], vdd)):
        parameters[f"vos_{k:02d}"] = value
    parameters["itail"] = middle["in_dc"] + middle["ip_dc"]
    parameters["r1"] = -middle["av1"] / middle["gm"]
    return parameters, middle


def miller_parameters(out_path, gate_path):
    """Cc and Rz of the two branches together, gate load, output gm and resistance."""
    driven = read_table(out_path)
    gates = read_table(gate_path)

    branch = _at(driven, "branch", BRANCH_FREQUENCY_HZ, out_path)
    impedance = 1 / branch
    omega = 2 * math.pi * BRANCH_FREQUENCY_HZ
    cc = -1 / (omega * impedance.imag)
    rz = impedance.real

    load = _at(gates, "gate", GATE_FREQUENCY_HZ, gate_path) - _at(driven, "branch", GATE_FREQUENCY_HZ, out_path)
    c1 = load.imag / (2 * math.pi * GATE_FREQUENCY_HZ)

    gm2 = _at(gates, "drive", OUTPUT_FREQUENCY_HZ, gate_path).real
    conductance = _at(driven, "output", OUTPUT_FREQUENCY_HZ, out_path).real

    found = {"cc": cc, "rz": rz, "c1": c1, "gm2": gm2, "ro": 1 / conductance if conductance > 0 else -1.0}
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{out_path}, {gate_path}: {name} comes out as {value:.4g}, not a positive value")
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


def agreement(model_levels, model_ugfs, transistor_levels, transistor_ugfs):
    """Worst |UGF_model / UGF_transistors - 1| in percent, and the CM where it falls."""
    model_levels, transistor_levels = np.asarray(model_levels, dtype=float), np.asarray(transistor_levels, dtype=float)
    if model_levels.shape != transistor_levels.shape or np.any(np.abs(model_levels - transistor_levels) > grid.TOLERANCE_V):
        raise MeasureError("the model and the transistors were run on different common-mode grids")
    errors = np.abs(np.asarray(model_ugfs, dtype=float) / np.asarray(transistor_ugfs, dtype=float) - 1) * 100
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


def characterise(folder, header, netlist):
    """Block runs at this corner, the model's parameters from them, and the compiled model."""
    osdi = spice.compile_model(SOURCE, folder)

    run_deck(DECKS / "block.sp", folder / "block", header=header, netlist=netlist)
    rows = block_rows(folder / "block" / "block.txt")
    parameters, middle = input_parameters(rows)

    (folder / "miller").mkdir(exist_ok=True)
    levels = {"fp": middle["fp_dc"], "fn": middle["fn_dc"], "gp": middle["gp_dc"], "gn": middle["gn_dc"],
              "out": middle["out_dc"], "iab": middle["iab_dc"]}
    (folder / "miller" / "levels.inc").write_text("".join(f".param level_{key} = {value:.9g}\n" for key, value in levels.items()))
    run_deck(DECKS / "miller.sp", folder / "miller", header=header, netlist=netlist)
    parameters.update(miller_parameters(folder / "miller" / "miller_out.txt", folder / "miller" / "miller_gate.txt"))

    run_deck(DECKS / "swing.sp", folder / "swing", header=header, netlist=netlist)
    parameters.update(swing_parameters(folder / "swing" / "swing.txt"))

    with open(folder / "model_params.csv", "w") as stream:
        stream.write("name,value,unit\n")
        for key, value in parameters.items():
            stream.write(f"{key},{value:.9g},{UNITS[key.split('_')[0]]}\n")
    return parameters, osdi


def bench(folder, header, netlist):
    parameters, osdi = characterise(folder, header, netlist)

    # model and transistors on one grid
    (folder / "model").mkdir(exist_ok=True)
    (folder / "model" / "model.inc").write_text(model_card(parameters))
    run_deck(DECKS / "openloop.sp", folder / "model", header=header, osdi=osdi)
    model_levels, _, model_gains, model_ugfs = openloop.table(folder / "model" / openloop.DATA, reference=False)

    run_deck(TRANSISTOR_DECK, folder / "transistors", header=header, netlist=netlist)
    levels_tr, _, gains_tr, ugfs_tr = openloop.table(folder / "transistors" / openloop.DATA)

    error, where = agreement(model_levels, model_ugfs, levels_tr, ugfs_tr)
    with open(folder / "ugf_compare.csv", "w") as stream:
        stream.write("cm_v,ugf_model_mhz,ugf_transistors_mhz\n")
        for level, ugf_model, ugf_tr in zip(model_levels, model_ugfs, ugfs_tr):
            stream.write(f"{level:.6g},{ugf_model / 1e6:.6g},{ugf_tr / 1e6:.6g}\n")

    middle_gm = parameters[f"gm_{KNOTS // 2:02d}"]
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
        "gm_mid_us": middle_gm * 1e6,
        "cc_pf": parameters["cc"] * 1e12,
        "rz_kohm": parameters["rz"] / 1e3,
        "c1_ff": parameters["c1"] * 1e15,
        "gm2_us": parameters["gm2"] * 1e6,
        "ro_kohm": parameters["ro"] / 1e3,
        "r1_mohm": parameters["r1"] / 1e6,
        "itail_ua": parameters["itail"] * 1e6,
        "slew_vus": parameters["itail"] / parameters["cc"] / 1e6,
        "swing_low_mv": parameters["swing_low"] * 1e3,
        "swing_high_mv": parameters["swing_high"] * 1e3,
    }


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not os.environ.get("SIGNOFF_DIR") or not header or not netlist:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        report(bench(folder, header, netlist))
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
