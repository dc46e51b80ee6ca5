# ----------------------------------------------------------------------------
# loopgain.py  Follower phase and gain margins against input level
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas import grid, signals
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "loopgain.txt"
LOW_PHASE_LIMIT_DEG = 45


def phase_margin(block, path, reference=True):
    """(input level, VDD, frequency, loop gain, least phase margin in degrees) of one .ac block.

    reference=False takes a block with no reference current, as the
    behavioural model writes.
    """
    frequency = column(block, "frequency", path)
    loop = column(block, "loop.re", path) + 1j * column(block, "loop.im", path)
    level, vdd = (float(np.median(column(block, name, path))) for name in ("cm", "vdd_v"))
    if reference:
        check_band(float(np.median(column(block, "iref", path))), f"{path} at {level:.4g} V")
    if abs(np.degrees(np.angle(loop[0]))) > LOW_PHASE_LIMIT_DEG:
        raise MeasureError(f"{path}: at {level:.4g} V the loop gain at {frequency[0]:.3g} Hz is not positive")
    crossings = signals.unity_crossings(frequency, loop)
    if abs(loop[0]) < 1 or not crossings:
        raise MeasureError(f"{path}: at {level:.4g} V the loop gain never crosses 1")
    return level, vdd, frequency, loop, min(180 + phase for _, phase in crossings)


def margin(block, path):
    """(input level, VDD, least phase margin in degrees, least gain margin in dB) of one .ac block."""
    level, vdd, frequency, loop, phase_margin_deg = phase_margin(block, path)

    # gain margin at every pass through -180 degrees
    turns = signals.phase_crossings(frequency, loop)
    if not turns:
        end = np.degrees(np.unwrap(np.angle(loop)))[-1]
        raise MeasureError(f"{path}: at {level:.4g} V the loop phase never reaches -180 degrees "
                           f"(it is {end:.1f} degrees at {frequency[-1]:.3g} Hz)")
    gain_margin = min(-20 * math.log10(size) for _, size in turns)
    return level, vdd, phase_margin_deg, gain_margin


def measure(folder):
    path = folder / DATA
    rows = [margin(block, path) for block in read_blocks(path)]
    levels, supplies, phase_margins, gain_margins = (np.array(values) for values in zip(*rows))
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    grid.check_follower_grid(levels, supplies[0])
    worst_phase, worst_gain = int(np.argmin(phase_margins)), int(np.argmin(gain_margins))
    return {
        "pm_min_deg": float(phase_margins[worst_phase]),
        "cm_pm_min_v": float(levels[worst_phase]),
        "gain_margin_min_db": float(gain_margins[worst_gain]),
        "cm_gain_margin_min_v": float(levels[worst_gain]),
    }


if __name__ == "__main__":
    main(measure)
