# ----------------------------------------------------------------------------
# loopgain.py  Follower phase margin against input level
# ----------------------------------------------------------------------------
import numpy as np

from meas import grid, signals
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "loopgain.txt"
LOW_PHASE_LIMIT_DEG = 45


def margin(block, path):
    """(input level, VDD, least phase margin in degrees) of one .ac block."""
    frequency = column(block, "frequency", path)
    loop = column(block, "loop.re", path) + 1j * column(block, "loop.im", path)
    level, vdd, iref = (float(np.median(column(block, name, path))) for name in ("cm", "vdd_v", "iref"))
    check_band(iref, f"{path} at {level:.4g} V")
    if abs(np.degrees(np.angle(loop[0]))) > LOW_PHASE_LIMIT_DEG:
        raise MeasureError(f"{path}: at {level:.4g} V the loop gain at {frequency[0]:.3g} Hz is not positive")
    crossings = signals.unity_crossings(frequency, loop)
    if abs(loop[0]) < 1 or not crossings:
        raise MeasureError(f"{path}: at {level:.4g} V the loop gain never crosses 1")
    return level, vdd, min(180 + phase for _, phase in crossings)


def measure(folder):
    path = folder / DATA
    levels, supplies, margins = (np.array(values) for values in zip(*(margin(block, path) for block in read_blocks(path))))
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    grid.check_follower_grid(levels, supplies[0])
    worst = int(np.argmin(margins))
    return {"pm_min_deg": float(margins[worst]), "cm_pm_min_v": float(levels[worst])}


if __name__ == "__main__":
    main(measure)
