# ----------------------------------------------------------------------------
# out_leakage.py  Output current in power-down near each rail
# ----------------------------------------------------------------------------
"""Output leakage of benches/out_leakage.sp, read from out_leakage.txt.

With en low from 30 us, the load's far end holds out at 0.1 V until 60 us
and at VDD - 0.1 V after it. The deck writes the current out of the pin
(iout, into the load), out, the far end and en from 38 us on.
"""

import numpy as np

from meas import signals
from meas.wrdata import MeasureError, column, main, read_table

EDGE_V      = 0.1
WINDOWS_S   = {"low": (40e-6, 60e-6), "high": (80e-6, 100e-6)}
EN_LOW_V    = 0.05
HELD_V      = 0.01       # 1 uA of leakage through the 10 kohm load


def measure(folder):
    path = folder / "out_leakage.txt"
    table = read_table(path)
    time = column(table, "time", path)
    current = column(table, "iout", path)
    output = column(table, "out", path)
    far = column(table, "far", path)
    enable = column(table, "enable", path)
    signals.check_rising(time, path)

    high_level = float(np.max(far))
    figures = {}
    for name, (start, end) in WINDOWS_S.items():
        if time[0] > start * (1 + 1e-6) or time[-1] < end * (1 - 1e-6):
            raise MeasureError(f"{path}: the run does not cover {start * 1e6:g} to {end * 1e6:g} us")
        _, held = signals.window(time, far, start, end)
        _, shown = signals.window(time, output, start, end)
        _, level = signals.window(time, enable, start, end)
        target = EDGE_V if name == "low" else high_level
        if np.max(np.abs(held - target)) > 1e-6 or np.max(np.abs(shown - held)) > HELD_V:
            raise MeasureError(f"{path}: out is not held at {target:.4g} V from {start * 1e6:g} to {end * 1e6:g} us")
        if np.max(level) > EN_LOW_V:
            raise MeasureError(f"{path}: en is not low from {start * 1e6:g} to {end * 1e6:g} us")
        figures[f"leak_{name}_na"] = signals.mean_over(time, current, start, end) * 1e9
    if high_level < EDGE_V + 0.5:
        raise MeasureError(f"{path}: the far end never reaches VDD - 0.1 V")

    worst = max(figures.values(), key=abs)
    figures["leak_na"] = abs(worst)
    return figures


if __name__ == "__main__":
    main(measure)
