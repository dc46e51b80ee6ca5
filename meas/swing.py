# ----------------------------------------------------------------------------
# swing.py  Follower output distance from each rail
# ----------------------------------------------------------------------------
from meas import signals
from meas.wrdata import MeasureError, column, main, read_table

DATA = "swing.txt"
HOLD_S = 5e-6
WINDOW_S = 2e-6
LEVEL_TOLERANCE_V = 1e-3
STEADY_V = 0.5e-3


def settled(time, value, end, what, path):
    _, part = signals.window(time, value, end - WINDOW_S, end)
    if part.max() - part.min() > STEADY_V:
        raise MeasureError(f"{path}: {what} moves by {1e3 * (part.max() - part.min()):.3g} mV in the last {WINDOW_S * 1e6:g} us of its hold")
    return signals.mean_over(time, value, end - WINDOW_S, end)


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    time, source, output, supply = (column(table, name, path) for name in ("time", "src", "out", "vdd"))
    holds = signals.held_levels(time, source, HOLD_S)
    vdd = supply[-1]
    if len(holds) != 2 or abs(holds[0][2]) > LEVEL_TOLERANCE_V or abs(holds[1][2] - vdd) > LEVEL_TOLERANCE_V:
        raise MeasureError(f"{path}: the input does not hold 0 V and then VDD ({vdd:.4g} V)")
    low = settled(time, output, holds[0][1], "out at the low rail", path)
    high_end = holds[1][1]
    high = settled(time, supply, high_end, "VDD", path) - settled(time, output, high_end, "out at the high rail", path)
    return {"rail_gap_mv": 1e3 * max(low, high), "gap_low_mv": 1e3 * low, "gap_high_mv": 1e3 * high}


if __name__ == "__main__":
    main(measure)
