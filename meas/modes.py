# ----------------------------------------------------------------------------
# modes.py  Follower state after each change of en
# ----------------------------------------------------------------------------
"""Mode changes of benches/modes.sp, read from modes.txt.

Four followers share one supply ramp (0 to VDD in 10 us) and differ in en:
toggled low and high with the input at 0.1 V (toggle_low) and at
VDD - 0.1 V (toggle_high), held low through the ramp and raised at 45 us
(late), and raised half-way up the ramp (ramp). Each case prints the time
from its last rising en edge until out stays within 1 mV of its final
value, its final error against the input and its final reference current.
A case that ends off its input or with the reference out of its band has
no figures, so the run fails.
"""

import numpy as np

from meas import signals
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

CASES         = ("toggle_low", "toggle_high", "late", "ramp")
TOLERANCE_V   = 1e-3
FINAL_S       = 2e-6
FOLLOW_V      = 0.01
EN_LOW_V      = 0.05


def last_rise(time, enable, path, name):
    """The last upward crossing of half the final en level, after any fall."""
    half = float(enable[-1]) / 2
    if enable[-1] <= EN_LOW_V:
        raise MeasureError(f"{path}: en of {name} ends low")
    edge, start = None, None
    while True:
        found = signals.crossing(time, enable, half, start=start, rising=True)
        if found is None:
            break
        edge, start = found, found + 1e-9
    if edge is None:
        raise MeasureError(f"{path}: en of {name} never rises")
    return edge


def final_state(time, source, output, reference, path, name, label=None):
    """(final out, out - in, mean reference current) over the run's last FINAL_S.

    A follower that ends off its input by over FOLLOW_V, or with its
    reference out of band, is refused.
    """
    end = float(time[-1])
    final = signals.mean_over(time, output, end - FINAL_S, end)
    expected = signals.mean_over(time, source, end - FINAL_S, end)
    if abs(final - expected) > FOLLOW_V:
        raise MeasureError(f"{path}: {label or name} ends at {final:.4g} V with its input at {expected:.4g} V")
    _, current = signals.window(time, reference, end - FINAL_S, end)
    check_band(float(np.min(current)), f"{path} ({name})")
    check_band(float(np.max(current)), f"{path} ({name})")
    return final, final - expected, float(np.mean(current))


def case(time, table, path, name):
    enable = column(table, f"en_{name}", path)
    output = column(table, f"out_{name}", path)
    edge = last_rise(time, enable, path, name)
    final, error, current = final_state(time, column(table, f"in_{name}", path), output,
                                        column(table, f"iref_{name}", path), path, name)
    settle = signals.settling_time(time, output, final, TOLERANCE_V, edge, float(time[-1]))
    return {f"{name}_settle_us": settle * 1e6, f"{name}_error_mv": error * 1e3,
            f"{name}_iref_ua": current * 1e6}


def measure(folder):
    path = folder / "modes.txt"
    table = read_table(path)
    time = column(table, "time", path)
    signals.check_rising(time, path)
    figures = {}
    for name in CASES:
        figures.update(case(time, table, path, name))
    return figures


if __name__ == "__main__":
    main(measure)
