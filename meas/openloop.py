# ----------------------------------------------------------------------------
# openloop.py  Open-loop gain and UGF against common mode
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas import grid, signals
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "openloop.txt"
PLOT = "ugf_vs_cm.csv"
SERVO_TOLERANCE_V = 0.01
LOW_PHASE_LIMIT_DEG = 45


def sweep(block, path, reference=True):
    """(CM, VDD, DC gain in dB, UGF in Hz) of one .ac block.

    reference=False takes a table with no reference current, as the
    behavioural model writes.
    """
    frequency = column(block, "frequency", path)
    response = column(block, "gain.re", path) + 1j * column(block, "gain.im", path)
    level, vdd, output = (float(np.median(column(block, name, path))) for name in ("cm", "vdd_v", "out_dc"))
    if reference:
        check_band(float(np.median(column(block, "iref", path))), f"{path} at CM {level:.4g} V")
    if abs(output - vdd / 2) > SERVO_TOLERANCE_V:
        raise MeasureError(f"{path}: at CM {level:.4g} V the servo left out at {output:.4g} V, not {vdd / 2:.4g} V")
    if abs(math.degrees(np.angle(response[0]))) > LOW_PHASE_LIMIT_DEG:
        raise MeasureError(f"{path}: at CM {level:.4g} V the gain at {frequency[0]:.3g} Hz is not positive")
    crossings = signals.unity_crossings(frequency, response)
    if abs(response[0]) < 1 or not crossings:
        raise MeasureError(f"{path}: at CM {level:.4g} V the gain never falls through 1")
    return level, vdd, 20 * math.log10(abs(response[0])), crossings[0][0]


def table(path, reference=True):
    """CM levels, VDD, DC gains in dB and UGFs in Hz of a whole open-loop file."""
    rows = [sweep(block, path, reference) for block in read_blocks(path)]
    levels, supplies, gains, ugfs = (np.array(values) for values in zip(*rows))
    vdd = supplies[0]
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    grid.check_openloop_grid(levels, vdd)
    return levels, vdd, gains, ugfs


def measure(folder):
    path = folder / DATA
    levels, vdd, gains, ugfs = table(path)

    with open(folder / PLOT, "w") as stream:
        stream.write("cm_v,ugf_mhz,gain_db\n")
        for level, ugf, gain in zip(levels, ugfs, gains):
            stream.write(f"{level:.6g},{ugf / 1e6:.6g},{gain:.6g}\n")

    def gain_at(level):
        return float(gains[np.argmin(np.abs(levels - level))])

    inner = (levels >= grid.EDGE_V - grid.TOLERANCE_V) & (levels <= vdd - grid.EDGE_V + grid.TOLERANCE_V)
    low, high = int(np.argmin(ugfs)), int(np.argmax(ugfs))
    return {
        "ugf_min_mhz": ugfs[low] / 1e6,
        "ugf_max_mhz": ugfs[high] / 1e6,
        "ugf_spread": ugfs[high] / ugfs[low] - 1,
        "gain_min_db": float(np.min(gains[inner])),
        "gain_low_db": gain_at(grid.EDGE_V),
        "gain_high_db": gain_at(vdd - grid.EDGE_V),
        "cm_ugf_min_v": float(levels[low]),
        "cm_ugf_max_v": float(levels[high]),
    }


if __name__ == "__main__":
    main(measure)
