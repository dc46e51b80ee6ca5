# ----------------------------------------------------------------------------
# offset.py  Follower offset at five held input levels
# ----------------------------------------------------------------------------
from meas import signals
from meas.wrdata import MeasureError, column, main, read_table

DATA = "offset.txt"
EDGE_V = 0.1
MIDBAND_V = 0.2
HOLD_S = 5e-6
WINDOW_S = 2e-6
LEVEL_TOLERANCE_V = 1e-3
STEADY_V = 0.5e-3
LIMIT_MV = 8.0
STEP_LIMIT_MV = 0.5

# The yield row judges 0.1 V, mid-supply and VDD - 0.1 V alone.
HELD_LEVELS = ("01", "mid", "top")


def levels(vdd):
    """Input levels by name, in the order the deck holds them."""
    return {"01": EDGE_V, "midlow": vdd / 2 - MIDBAND_V, "mid": vdd / 2,
            "midhigh": vdd / 2 + MIDBAND_V, "top": vdd - EDGE_V}


def offsets(time, source, output, vdd, path):
    """Signed out - in in volts at each level, over the last 2 us of its hold."""
    holds = signals.held_levels(time, source, HOLD_S)
    found = {}
    for name, level in levels(vdd).items():
        hold = [one for one in holds if abs(one[2] - level) <= LEVEL_TOLERANCE_V]
        if len(hold) != 1:
            raise MeasureError(f"{path}: the input holds {level:.4g} V {len(hold)} times, not once")
        start, end, _ = hold[0]
        _, error = signals.window(time, output - source, end - WINDOW_S, end)
        if error.max() - error.min() > STEADY_V:
            raise MeasureError(f"{path}: out moves by {1e3 * (error.max() - error.min()):.3g} mV in the last {WINDOW_S * 1e6:g} us at {level:.4g} V")
        found[name] = signals.mean_over(time, output - source, end - WINDOW_S, end)
    return found


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    time, source, output, supply = (column(table, name, path) for name in ("time", "src", "out", "vdd"))
    found = offsets(time, source, output, supply[-1], path)
    worst = max(abs(found[name]) for name in HELD_LEVELS)
    step = found["midhigh"] - found["midlow"]
    return {
        "offset_max_mv": 1e3 * worst,
        "held": float(1e3 * worst <= LIMIT_MV),
        **{f"offset_{name}_mv": 1e3 * value for name, value in found.items()},
        "midband_step_mv": 1e3 * step,
        "midband_held": float(abs(1e3 * step) <= STEP_LIMIT_MV),
    }


if __name__ == "__main__":
    main(measure)
