# ----------------------------------------------------------------------------
# input_alone.py  Summed pair transconductance against common mode
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas import grid
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "input_alone.txt"
PHASE_LIMIT_DEG = 45


def step(block, path):
    """(CM, VDD, summed gm in S, p pair Vsd, n pair Vds, ibt in A) of one .ac block."""
    gm = column(block, "gm.re", path) + 1j * column(block, "gm.im", path)
    names = ("cm", "vdd_v", "vsd_p", "vds_n", "ibt_dc")
    level, vdd, vsd_p, vds_n, ibt = (float(np.median(column(block, name, path))) for name in names)
    if abs(math.degrees(np.angle(gm[0]))) > PHASE_LIMIT_DEG:
        raise MeasureError(f"{path}: at CM {level:.4g} V the summed gm is not positive ({gm[0]:.4g} S)")
    if ibt <= 0:
        raise MeasureError(f"{path}: at CM {level:.4g} V the reference sinks no ibt ({ibt:.4g} A)")
    return level, vdd, abs(gm[0]), vsd_p, vds_n, ibt


def measure(folder):
    path = folder / DATA
    rows = [step(block, path) for block in read_blocks(path)]
    levels, supplies, gms, vsd_p, vds_n, ibt = (np.array(values) for values in zip(*rows))
    vdd = supplies[0]
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    grid.check_openloop_grid(levels, vdd)

    low, high = int(np.argmin(gms)), int(np.argmax(gms))
    bottom, top = int(np.argmin(levels)), int(np.argmax(levels))
    return {
        "gm_min_us": gms[low] * 1e6,
        "gm_max_us": gms[high] * 1e6,
        "gm_spread": gms[high] / gms[low] - 1,
        "cm_gm_min_v": float(levels[low]),
        "cm_gm_max_v": float(levels[high]),
        "vsd_p_cm0_mv": vsd_p[bottom] * 1e3,
        "vds_n_cmvdd_mv": vds_n[top] * 1e3,
        "ibt_ua": float(np.median(ibt)) * 1e6,
    }


if __name__ == "__main__":
    main(measure)
