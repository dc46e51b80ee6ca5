# ----------------------------------------------------------------------------
# op.py  Plain operating points of the follower and the open loop
# ----------------------------------------------------------------------------
"""Operating points of benches/op.sp, one a level, read from op.txt.

The deck solves each level of the open-loop grid and 0.405 V with no hints
and no transient fallback, so a level without an operating point has
already voided the run. What is left to judge is whether each solution is
the true one: the reference current in its band, the follower at its input
and the servo'd open loop at mid-supply.
"""

import numpy as np

from meas import grid
from meas.startup import BAND, DESIGN_A
from meas.wrdata import MeasureError, column, main, read_table

DATA = "op.txt"
EXTRA_LEVEL_V = 0.405      # the level of the first failing case on record
FOLLOW_LIMIT_V = 0.01
SERVO_LIMIT_V = 0.01


def expected_levels(vdd):
    return np.concatenate([grid.openloop_grid(vdd), [EXTRA_LEVEL_V]])


def check_levels(levels, vdd, path):
    expected = expected_levels(vdd)
    if levels.size != expected.size or np.any(np.abs(levels - expected) > grid.TOLERANCE_V):
        raise MeasureError(f"{path}: the levels are not the open-loop grid at VDD = {vdd:.4g} V "
                           f"and {EXTRA_LEVEL_V} V ({levels.size} levels, {expected.size} expected)")


def outside_band(current):
    """True where a reference current lies outside its band."""
    return (current < BAND[0] * DESIGN_A) | (current > BAND[1] * DESIGN_A)


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    levels = column(table, "level", path)
    supplies = column(table, "vdd_v", path)
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the levels disagree on VDD")
    vdd = float(supplies[0])
    check_levels(levels, vdd, path)

    follower = column(table, "out_follower", path)
    open_loop = column(table, "out_open", path)
    reference = outside_band(column(table, "iref_follower", path)) | outside_band(column(table, "iref_open", path))

    inner = (levels >= grid.EDGE_V - grid.TOLERANCE_V) & (levels <= vdd - grid.EDGE_V + grid.TOLERANCE_V)
    follow_error = np.abs(follower - levels)
    servo_error = np.abs(open_loop - vdd / 2)
    false_state = reference | (inner & (follow_error > FOLLOW_LIMIT_V)) | (servo_error > SERVO_LIMIT_V)
    return {
        "levels": float(levels.size),
        "iref_outside": float(np.count_nonzero(reference)),
        "false_levels": float(np.count_nonzero(false_state)),
        "follow_error_max_mv": float(np.max(follow_error[inner])) * 1e3,
        "servo_error_max_mv": float(np.max(servo_error)) * 1e3,
    }


if __name__ == "__main__":
    main(measure)
