# ----------------------------------------------------------------------------
# iq.py  Quiescent supply current from a transient
# ----------------------------------------------------------------------------
"""Quiescent current in benches/iq.sp.

The deck ramps the supply from t = 0 to 10 us, lets the buffer settle and
writes iq.txt (supply current idd and reference current iref) over the
averaging window alone.
"""

import numpy as np

from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

WINDOW_START_S  = 20e-6    # ramp end plus 10 us of settling
WINDOW_MIN_S    = 10e-6


def average(time, value):
    """Time average by the trapezoid rule, for unequal time steps."""
    steps = np.diff(time)
    return float(np.sum(steps * (value[1:] + value[:-1]) / 2) / (time[-1] - time[0]))


def measure(folder):
    path = folder / "iq.txt"
    table = read_table(path)
    time = column(table, "time", path)
    idd = column(table, "idd", path)
    iref = column(table, "iref", path)

    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    if time[0] < WINDOW_START_S:
        raise MeasureError(f"{path}: the window opens at {time[0] * 1e6:.4g} us, "
                           f"before the buffer settles at {WINDOW_START_S * 1e6:g} us")
    if time[-1] - time[0] < WINDOW_MIN_S * (1 - 1e-6):
        raise MeasureError(f"{path}: the window is {(time[-1] - time[0]) * 1e6:.4g} us long, "
                           f"under {WINDOW_MIN_S * 1e6:g} us")
    check_band(iref.min(), path)
    check_band(iref.max(), path)

    supply = average(time, idd)
    if supply <= 0:
        raise MeasureError(f"{path}: supply current {supply * 1e6:.4g} uA is not positive")
    return {"idd_ua": supply * 1e6, "iref_ua": average(time, iref) * 1e6}


if __name__ == "__main__":
    main(measure)
