# ----------------------------------------------------------------------------
# step.py  Settling, slew and overshoot of a step at out
# ----------------------------------------------------------------------------
import numpy as np

from meas import signals
from meas.wrdata import MeasureError, column, main, read_table

DATA = "step.txt"
STEP_V = 0.8
SETTLE_SHARE = 1e-3
HOLD_S = 5e-6
FINAL_WINDOW_S = 1e-6
LEVEL_TOLERANCE_V = 1e-3


def edge(time, source, output, before, after, path, gain=1.0):
    """Settling, slew and overshoot of the edge between two held input levels.

    The settling band is SETTLE_SHARE of the ideal output step, gain times
    the input step.
    """
    middle = 0.5 * (before[2] + after[2])
    start = signals.crossing(time, source, middle, start=before[1], rising=after[2] > before[2])
    if start is None or start > after[0]:
        raise MeasureError(f"{path}: no input edge between {before[1]:.6g} s and {after[0]:.6g} s")
    initial = signals.mean_over(time, output, before[1] - FINAL_WINDOW_S, before[1])
    final = signals.mean_over(time, output, after[1] - FINAL_WINDOW_S, after[1])
    tolerance = SETTLE_SHARE * gain * abs(after[2] - before[2])

    settle = signals.settling_time(time, output, final, tolerance, start, after[1])
    if start + settle > after[1] - FINAL_WINDOW_S:
        raise MeasureError(f"{path}: out is not settled {FINAL_WINDOW_S * 1e6:g} us before the hold ends at {after[1]:.6g} s")

    swing = final - initial
    rising = swing > 0
    low = signals.crossing(time, output, initial + 0.1 * swing, start=start, rising=rising)
    high = signals.crossing(time, output, initial + 0.9 * swing, start=start, rising=rising)
    if low is None or high is None or high <= low:
        raise MeasureError(f"{path}: out does not pass 10% and 90% of its step after {start:.6g} s")

    _, response = signals.window(time, output, start, after[1])
    overshoot = max(0.0, float(np.max(np.sign(swing) * (response - final)))) / abs(swing)
    return settle, 0.8 * abs(swing) / (high - low), 100 * overshoot


def measure(folder, step_v=STEP_V, gain=1.0):
    path = folder / DATA
    table = read_table(path)
    time, source, output, supply = (column(table, name, path) for name in ("time", "src", "out", "vdd"))
    vdd = supply[-1]
    holds = signals.held_levels(time, source, HOLD_S)
    low, high = vdd / 2 - step_v / 2, vdd / 2 + step_v / 2
    levels = [level for _, _, level in holds]
    if len(holds) != 3 or not np.allclose(levels, [low, high, low], atol=LEVEL_TOLERANCE_V):
        raise MeasureError(f"{path}: input holds {', '.join(f'{level:.4g}' for level in levels)} V, not {low:.4g}, {high:.4g}, {low:.4g} V")

    settle_rise, slew_rise, overshoot_rise = edge(time, source, output, holds[0], holds[1], path, gain)
    settle_fall, slew_fall, overshoot_fall = edge(time, source, output, holds[1], holds[2], path, gain)
    return {
        "settle_us": 1e6 * max(settle_rise, settle_fall),
        "settle_rise_us": 1e6 * settle_rise,
        "settle_fall_us": 1e6 * settle_fall,
        "slew_rise_vus": 1e-6 * slew_rise,
        "slew_fall_vus": 1e-6 * slew_fall,
        "overshoot_pct": max(overshoot_rise, overshoot_fall),
    }


if __name__ == "__main__":
    main(measure)
