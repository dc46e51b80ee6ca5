# ----------------------------------------------------------------------------
# pd_current.py  Supply current in power-down
# ----------------------------------------------------------------------------
"""Supply current of benches/pd_current.sp, read from pd_current.txt.

The deck ramps the supply with en high, drops en at 30 us and writes the
supply current (idd), the reference current (iref) and en over the window
from 50 us alone.
"""

import numpy as np

from meas import signals
from meas.wrdata import MeasureError, column, main, read_table

EN_FALL_S       = 30e-6
WINDOW_START_S  = 50e-6    # en fall plus 20 us
WINDOW_MIN_S    = 20e-6
EN_LOW_V        = 0.05


def check_window(time, path):
    signals.check_rising(time, path)
    if time[0] < WINDOW_START_S * (1 - 1e-6):
        raise MeasureError(f"{path}: the window opens at {time[0] * 1e6:.4g} us, "
                           f"before {WINDOW_START_S * 1e6:g} us")
    if time[-1] - time[0] < WINDOW_MIN_S * (1 - 1e-6):
        raise MeasureError(f"{path}: the window is {(time[-1] - time[0]) * 1e6:.4g} us long, "
                           f"under {WINDOW_MIN_S * 1e6:g} us")


def measure(folder):
    path = folder / "pd_current.txt"
    table = read_table(path)
    time = column(table, "time", path)
    idd = column(table, "idd", path)
    iref = column(table, "iref", path)
    enable = column(table, "enable", path)

    check_window(time, path)
    if np.max(enable) > EN_LOW_V:
        raise MeasureError(f"{path}: en reaches {np.max(enable):.4g} V in the window, so the buffer is not powered down")

    # A reference left on shows in idd, so it is printed, not refused.
    supply = signals.mean_over(time, idd, time[0], time[-1])
    reference = signals.mean_over(time, np.abs(iref), time[0], time[-1])
    return {"idd_na": abs(supply) * 1e9, "idd_signed_na": supply * 1e9, "iref_na": reference * 1e9}


if __name__ == "__main__":
    main(measure)
