# ----------------------------------------------------------------------------
# follow.py  Follower error over one triangle period
# ----------------------------------------------------------------------------
import numpy as np

from meas import signals
from meas.wrdata import MeasureError, column, main, read_table

DATA = "follow.txt"
EDGE_V = 0.1
PERIOD_S = 1e-3
HOLD_S = 5e-6
LEVEL_TOLERANCE_V = 1e-3


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    time, source, output, supply = (column(table, name, path) for name in ("time", "src", "out", "vdd"))
    vdd = supply[-1]

    # one period between the two holds at 0.1 V
    holds = signals.held_levels(time, source, HOLD_S)
    if len(holds) != 2 or any(abs(level - EDGE_V) > LEVEL_TOLERANCE_V for _, _, level in holds):
        raise MeasureError(f"{path}: the input does not hold {EDGE_V} V before and after one period")
    start, end = holds[0][1], holds[1][0]
    if abs((end - start) / PERIOD_S - 1) > 0.01:
        raise MeasureError(f"{path}: the period runs {1e3 * (end - start):.4g} ms, not {1e3 * PERIOD_S:g} ms")
    _, stimulus = signals.window(time, source, start, end)
    if abs(stimulus.max() - (vdd - EDGE_V)) > LEVEL_TOLERANCE_V:
        raise MeasureError(f"{path}: the triangle peaks at {stimulus.max():.4g} V, not {vdd - EDGE_V:.4g} V")

    _, error = signals.window(time, output - source, start, end)
    return {"error_max_mv": 1e3 * float(np.max(np.abs(error)))}


if __name__ == "__main__":
    main(measure)
