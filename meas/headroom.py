# ----------------------------------------------------------------------------
# headroom.py  Vds - Vdsat of the signal path at three levels
# ----------------------------------------------------------------------------
"""Operating points of benches/headroom.sp, one table block a level.

The deck writes, for each signal-path device D, the columns D_id, D_vds and
D_vdsat in the netlist's frame (a conducting PMOS has all three negative)
and D_type, +1 for NMOS and -1 for PMOS. Beside them are the input level
(cm), out, the reference current (iref), the currents of the translinear
loop's replica stacks (loop_p, loop_n) and VDD (vdd_v).
"""

import numpy as np

from meas import grid
from meas.startup import check_band
from meas.wrdata import MeasureError, main, read_blocks

DATA = "headroom.txt"
COMMON = ("cm", "out", "iref", "loop_p", "loop_n", "vdd_v")
QUANTITIES = ("id", "vds", "vdsat", "type")
SERVO_TOLERANCE_V = 0.01
CONDUCTING_SHARE = 0.10
NO_CURRENT_A = 10e-9
OUTPUT_DEVICE = "xmp"
CONTROL_DEVICES = ("xmabp", "xmabn")

# figure suffix of each level, for the margins and for the currents
LEVELS = {"low": "cm0", "mid": "mid", "high": "vdd"}


def rows(path):
    """{column: array over the rows of every block}, refused unless the blocks hold the same columns."""
    blocks = read_blocks(path)
    names = list(blocks[0])
    for block in blocks[1:]:
        if list(block) != names:
            raise MeasureError(f"{path}: the blocks do not hold the same columns")
    return {name: np.concatenate([block[name] for block in blocks]) for name in names}


def devices(table, path):
    """Device names in the order of the columns, each with all of its quantities."""
    found = []
    for name in table:
        if name in COMMON:
            continue
        stem, _, quantity = name.rpartition("_")
        if not stem or quantity not in QUANTITIES:
            raise MeasureError(f"{path}: column {name} is neither a device quantity nor a known column")
        if stem not in found:
            found.append(stem)
    for stem in found:
        for quantity in QUANTITIES:
            if f"{stem}_{quantity}" not in table:
                raise MeasureError(f"{path}: device {stem} has no column {stem}_{quantity}")
        if not np.all(np.abs(np.abs(table[f"{stem}_type"]) - 1) < 1e-9):
            raise MeasureError(f"{path}: device {stem} has a type other than +1 or -1")
    for stem in (OUTPUT_DEVICE,) + CONTROL_DEVICES:
        if stem not in found:
            raise MeasureError(f"{path}: no device {stem}")
    return found


def name_levels(levels, vdd, path):
    """{'low', 'mid', 'high'}: row, for levels of exactly 0 V, VDD / 2 and VDD."""
    targets = {"low": 0.0, "mid": vdd / 2, "high": vdd}
    named = {}
    for name, target in targets.items():
        hits = np.nonzero(np.abs(levels - target) <= grid.TOLERANCE_V)[0]
        if hits.size != 1:
            raise MeasureError(f"{path}: {hits.size} operating points at {target:.4g} V, where one was expected")
        named[name] = int(hits[0])
    if levels.size != len(named):
        raise MeasureError(f"{path}: {levels.size} operating points, where three were expected")
    return named


def margin(vds, vdsat, kind):
    """Vds - Vdsat for NMOS (kind +1), Vsd - |Vdsat| for PMOS (kind -1), in the netlist's frame."""
    return kind * vds - np.abs(vdsat)


def judged(current, path, device):
    """True at each level where the device carries at least 10% of its largest current."""
    size = np.abs(current)
    if np.max(size) < NO_CURRENT_A:
        raise MeasureError(f"{path}: device {device} carries no current at any level "
                           f"(at most {np.max(size):.3g} A)")
    return size >= CONDUCTING_SHARE * np.max(size)


def level_text(level):
    return f"{level:.3g} V"


def measure(folder):
    path = folder / DATA
    table = rows(path)
    for name in COMMON:
        if name not in table:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(table)})")
    supplies = table["vdd_v"]
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the levels disagree on VDD")
    vdd = float(supplies[0])
    levels = table["cm"]
    named = name_levels(levels, vdd, path)
    found = devices(table, path)

    # operating point checks
    for name, row in named.items():
        where = f"{path} at CM {level_text(levels[row])}"
        if abs(table["out"][row] - vdd / 2) > SERVO_TOLERANCE_V:
            raise MeasureError(f"{where}: out sat at {table['out'][row]:.4g} V, not {vdd / 2:.4g} V")
        check_band(table["iref"][row], where)

    # margins of the judged devices
    margins, taken = {}, {}
    for device in found:
        margins[device] = margin(table[f"{device}_vds"], table[f"{device}_vdsat"], table[f"{device}_type"])
        taken[device] = judged(table[f"{device}_id"], path, device)

    least = {}
    for name, row in named.items():
        candidates = [(margins[device][row], device) for device in found if taken[device][row]]
        if not candidates:
            raise MeasureError(f"{path}: no device is judged at CM {level_text(levels[row])}")
        least[name] = min(candidates)
    worst = min(least, key=lambda name: least[name][0])

    figures = {"headroom_v": float(least[worst][0])}
    figures.update({f"headroom_{name}_v": float(least[name][0]) for name in LEVELS})

    # output stage and class-AB loop currents
    def current(column, row):
        return 1e6 * abs(float(table[column][row]))

    currents = {
        "idle": lambda row: current(f"{OUTPUT_DEVICE}_id", row),
        "loop_p": lambda row: current("loop_p", row),
        "loop_n": lambda row: current("loop_n", row),
        "control": lambda row: sum(current(f"{device}_id", row) for device in CONTROL_DEVICES),
        "control_p": lambda row: current(f"{CONTROL_DEVICES[0]}_id", row),
        "control_n": lambda row: current(f"{CONTROL_DEVICES[1]}_id", row),
    }
    for stem, read in currents.items():
        figures.update({f"{stem}_{suffix}_ua": read(named[name]) for name, suffix in LEVELS.items()})

    # idle spread over the levels, and the larger over the smaller control half
    idle = [currents["idle"](row) for row in named.values()]
    figures["idle_ratio"] = max(idle) / min(idle)
    figures["control_split"] = max(max(currents["control_p"](row), currents["control_n"](row))
                                   / min(currents["control_p"](row), currents["control_n"](row))
                                   for row in named.values())

    # listing
    order = [named[name] for name in LEVELS]
    print("Margin in mV, Vds - Vdsat (Vsd - |Vdsat| for PMOS), at each input level (- where skipped):")
    print(f"  {'device':<10s}" + "".join(f"{level_text(levels[row]):>10s}" for row in order))
    for device in found:
        cells = [f"{1e3 * margins[device][row]:10.1f}" if taken[device][row] else f"{'-':>10s}" for row in order]
        print(f"  {device:<10s}" + "".join(cells))
    for row in order:
        skipped = [device for device in found if not taken[device][row]]
        print(f"skipped at {level_text(levels[row])}: {' '.join(skipped) if skipped else 'none'}")
    print(f"least margin {1e3 * least[worst][0]:.1f} mV: {least[worst][1]} at {level_text(levels[named[worst]])}")
    return figures


if __name__ == "__main__":
    main(measure)
