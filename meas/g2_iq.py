# ----------------------------------------------------------------------------
# g2_iq.py  Gain-of-two supply current at three output levels
# ----------------------------------------------------------------------------
"""Supply current of benches/g2/iq.sp, read from iq.txt.

out sits at ref (mid-supply) until 30 us, at 0.1 V until 50 us and at
VDD - 0.1 V until 70 us. Each level is read over the last 5 us of its hold.
"""

import numpy as np

from meas import grid, signals
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

WINDOW_S = 5e-6
HOLD_ENDS_S = {"ref": 30e-6, "low": 50e-6, "high": 70e-6}
LEVEL_TOLERANCE_V = 0.02
STEADY_V = 1e-3


def targets(vdd):
    return {"ref": vdd / 2, "low": grid.EDGE_V, "high": vdd - grid.EDGE_V}


def measure(folder):
    path = folder / "iq.txt"
    table = read_table(path)
    time, idd, iref, output, supply = (column(table, name, path) for name in ("time", "idd", "iref", "out_v", "vdd_v"))
    signals.check_rising(time, path)
    if time[0] > HOLD_ENDS_S["ref"] - WINDOW_S or time[-1] < HOLD_ENDS_S["high"] * (1 - 1e-6):
        raise MeasureError(f"{path}: the run covers {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
                           f"not {(HOLD_ENDS_S['ref'] - WINDOW_S) * 1e6:g} to {HOLD_ENDS_S['high'] * 1e6:g} us")
    vdd = float(supply[-1])

    figures = {}
    for name, end in HOLD_ENDS_S.items():
        start = end - WINDOW_S
        _, held = signals.window(time, output, start, end)
        level = signals.mean_over(time, output, start, end)
        if np.ptp(held) > STEADY_V or abs(level - targets(vdd)[name]) > LEVEL_TOLERANCE_V:
            raise MeasureError(f"{path}: out is at {level:.4g} V (moving {np.ptp(held) * 1e3:.3g} mV) before "
                               f"{end * 1e6:g} us, not held at {targets(vdd)[name]:.4g} V")
        check_band(signals.mean_over(time, iref, start, end), f"{path} before {end * 1e6:g} us")
        figures[f"idd_{name}_ua"] = signals.mean_over(time, idd, start, end) * 1e6
    return figures


if __name__ == "__main__":
    main(measure)
