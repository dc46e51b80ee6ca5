# ----------------------------------------------------------------------------
# startup.py  Reference start time after a supply ramp
# ----------------------------------------------------------------------------
"""Start-up of the reference in benches/startup.sp.

The deck starts its 10 us supply ramp at t = 0 and writes startup.txt with
the reference current (iref) and the start-up device current (istart).
"""

import numpy as np

from meas.wrdata import MeasureError, column, main, read_table

DESIGN_A        = 2e-6     # designed reference current
BAND            = (0.5, 2.0)
SETTLE_SHARE    = 0.02
STARTUP_SHARE   = 0.01
RUN_END_S       = 40e-6


def settle_time(time, current, share=SETTLE_SHARE):
    """Time after which current stays within share of its last value."""
    final = current[-1]
    excess = np.abs(current - final) - share * abs(final)
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return float(time[0])

    # Interpolate the last entry into the band.
    last = outside[-1]
    before, after = excess[last], excess[last + 1]
    return float(time[last] + (time[last + 1] - time[last]) * before / (before - after))


def check_time(time, path):
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    if time[0] != 0:
        raise MeasureError(f"{path}: the run starts at {time[0]:g} s, not at the ramp start")


def check_band(iref, path):
    low, high = BAND[0] * DESIGN_A, BAND[1] * DESIGN_A
    if not low <= iref <= high:
        raise MeasureError(f"{path}: reference current {iref * 1e6:.4g} uA is outside "
                           f"{low * 1e6:g} to {high * 1e6:g} uA")


def measure(folder):
    path = folder / "startup.txt"
    table = read_table(path)
    time = column(table, "time", path)
    iref = column(table, "iref", path)
    istart = np.abs(column(table, "istart", path))

    check_time(time, path)
    if time[-1] < RUN_END_S * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e6:.4g} us, "
                           f"before {RUN_END_S * 1e6:g} us")
    check_band(iref[-1], path)
    if istart[-1] >= STARTUP_SHARE * iref[-1]:
        raise MeasureError(f"{path}: the start-up device still carries {istart[-1] * 1e9:.4g} nA "
                           f"against {iref[-1] * 1e6:.4g} uA of reference current")

    return {
        "start_us": settle_time(time, iref) * 1e6,
        "iref_final_ua": iref[-1] * 1e6,
        "startup_final_na": istart[-1] * 1e9,
    }


if __name__ == "__main__":
    main(measure)
