# ----------------------------------------------------------------------------
# transition.py  Edges of the input stage's steering transition
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas import signals
from meas.wrdata import MeasureError, column, main, read_table

DATA = "transition.txt"
STEP_V = 0.01
TOLERANCE_V = 1e-6
SERVO_TOLERANCE_V = 0.01
LOW_SHARE = 0.10
HIGH_SHARE = 0.90
CLEARANCE_V = 0.15
MID_LOW_V = 0.2
FOLD_SIDES = (("i_top1", "i_sink1"), ("i_top2", "i_sink2"))


def transition_grid(vdd):
    """0 V up to VDD in 10 mV steps, VDD itself the last, counted as the deck counts them."""
    count = int(math.floor(vdd / STEP_V - 1e-6)) + 1
    return np.append(np.arange(count) * STEP_V, vdd)


def check_grid(levels, vdd, path):
    expected = transition_grid(vdd)
    if levels.size != expected.size or np.any(np.abs(levels - expected) > TOLERANCE_V):
        raise MeasureError(f"{path}: the levels are not the 10 mV grid from 0 V to VDD = {vdd:.4g} V "
                           f"({levels.size} levels, {expected.size} expected)")


def edges(levels, share, path="table"):
    """(low edge, high edge) in volts: the first rise of share through 0.10, and the last rise through 0.90."""
    if share[0] >= LOW_SHARE:
        raise MeasureError(f"{path}: the n share starts at {share[0]:.3g}, not below {LOW_SHARE:g}")
    low = signals.crossing(levels, share, LOW_SHARE, rising=True)
    if low is None:
        raise MeasureError(f"{path}: the n share never rises through {LOW_SHARE:g}")
    if share[-1] < HIGH_SHARE:
        raise MeasureError(f"{path}: the n share ends at {share[-1]:.3g}, below {HIGH_SHARE:g}")

    # The share must stay at 0.90 or more from the high edge up to VDD, so
    # the edge is searched from the last step below 0.90.
    below = np.nonzero(share < HIGH_SHARE)[0]
    high = signals.crossing(levels, share, HIGH_SHARE, start=levels[below[-1]], rising=True)
    return low, high


def fold_margin(levels, tail, sides, path="table"):
    """(least margin, its level, its side) of (top source less its sink - tail) / tail over CM and both sides.

    The sink at each top node takes the p pair's share of the tail, so what
    the top source leaves for the fold node is its current less the sink's.
    """
    worst = None
    for side, (top, sink) in enumerate(sides, 1):
        if np.any(top <= 0) or np.any(sink < -1e-9):
            raise MeasureError(f"{path}: the top source or sink of side {side} has a current of the wrong sign")
        margin = (top - sink - tail) / tail
        index = int(np.argmin(margin))
        if worst is None or margin[index] < worst[0]:
            worst = (float(margin[index]), float(levels[index]), side)
    return worst


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    levels, output, current, tail, supplies = (column(table, name, path)
                                               for name in ("cm", "out", "i_n", "i_tail", "vdd_v"))
    bias = column(table, "i_bias", path)
    sides = [(column(table, top, path), column(table, sink, path)) for top, sink in FOLD_SIDES]
    if np.ptp(supplies) > TOLERANCE_V:
        raise MeasureError(f"{path}: the levels disagree on VDD")
    vdd = float(supplies[0])
    check_grid(levels, vdd, path)

    servo_error = np.abs(output - vdd / 2)
    if np.max(servo_error) > SERVO_TOLERANCE_V:
        worst = int(np.argmax(servo_error))
        raise MeasureError(f"{path}: at CM {levels[worst]:.4g} V out sat at {output[worst]:.4g} V, "
                           f"not {vdd / 2:.4g} V")
    if np.any(tail <= 0):
        worst = int(np.argmin(tail))
        raise MeasureError(f"{path}: at CM {levels[worst]:.4g} V the tail current is {tail[worst]:.3g} A")

    share = current / tail
    low, high = edges(levels, share, path)
    margin, margin_level, margin_side = fold_margin(levels, tail, sides, path)
    middle = int(np.argmin(np.abs(levels - vdd / 2)))
    print(f"least fold margin {margin:.3f} on side {margin_side} at CM {margin_level:.3g} V")
    return {
        "transition_low_v": low,
        "transition_high_v": high,
        "midband_clearance_v": vdd / 2 - CLEARANCE_V - high,
        "share_mid_low": float(np.interp(vdd / 2 - MID_LOW_V, levels, share)),
        "share_at_vdd": float(share[-1]),
        "fold_margin": margin,
        "ibt_ua": float(bias[middle]) * 1e6,
        "tail_low_ua": float(tail[0]) * 1e6,
        "tail_high_ua": float(tail[-1]) * 1e6,
        "top1_ua": float(sides[0][0][middle]) * 1e6,
        "top2_ua": float(sides[1][0][middle]) * 1e6,
        "sink_low_ua": float(sides[0][1][0] + sides[1][1][0]) * 1e6,
    }


if __name__ == "__main__":
    main(measure)
