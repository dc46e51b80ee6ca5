# ----------------------------------------------------------------------------
# wake.py  Follower settling after en rises
# ----------------------------------------------------------------------------
"""Wake time of benches/wake.sp, read from wake.txt.

The supply is up from 10 us with en low. en rises at 30 us, and two
followers, one at mid-supply and one at 0.1 V, must settle to within 1 mV
of their final output with the reference back in its band.
"""

import numpy as np

from meas import signals
from meas.modes import TOLERANCE_V, final_state
from meas.wrdata import MeasureError, column, main, read_table

CASES = ("mid", "low")


def wake_time(time, enable, source, output, reference, path, name):
    """Time from the rising en edge until out stays within 1 mV of its final value."""
    high = float(np.max(enable))
    edge = signals.crossing(time, enable, high / 2, rising=True)
    if edge is None:
        raise MeasureError(f"{path}: en never rises")
    if signals.crossing(time, enable, high / 2, start=edge + 1e-9, rising=False) is not None:
        raise MeasureError(f"{path}: en falls again after its rising edge")
    final, _, _ = final_state(time, source, output, reference, path, name, f"the {name} follower")
    return signals.settling_time(time, output, final, TOLERANCE_V, edge, float(time[-1]))


def measure(folder):
    path = folder / "wake.txt"
    table = read_table(path)
    time = column(table, "time", path)
    signals.check_rising(time, path)
    enable = column(table, "enable", path)
    figures = {}
    for name in CASES:
        figures[f"wake_{name}_us"] = 1e6 * wake_time(
            time, enable, column(table, f"in_{name}", path), column(table, f"out_{name}", path),
            column(table, f"iref_{name}", path), path, name)
    figures["wake_us"] = max(figures.values())
    return figures


if __name__ == "__main__":
    main(measure)
