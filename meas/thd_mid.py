# ----------------------------------------------------------------------------
# thd_mid.py  Follower THD about mid-supply, by FFT
# ----------------------------------------------------------------------------
import numpy as np

from meas import thd
from meas.wrdata import MeasureError, column, main, read_table

DATA = "thd_mid.txt"
AMPLITUDE_V = 0.2
HARMONICS = 5
AMPLITUDE_TOLERANCE = 0.05

# The follower's offset is held to 8 mV by offset_yield, so 20 mV leaves it
# room and still refuses a sine about any other level.
LEVEL_TOLERANCE_V = 0.02


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    time, output, supply = (column(table, name, path) for name in ("time", "out", "vdd"))
    value, step = thd.record(time, output)
    vdd = float(supply[-1])

    level = float(np.mean(value))
    if abs(level - vdd / 2) > LEVEL_TOLERANCE_V:
        raise MeasureError(f"{path}: out swings about {level:.4g} V, not mid-supply {vdd / 2:.4g} V")

    frequency, amplitude = thd.spectrum(value, step)
    distortion, base = thd.thd_dbc(frequency, amplitude, harmonics=HARMONICS)
    if abs(base / AMPLITUDE_V - 1) > AMPLITUDE_TOLERANCE:
        raise MeasureError(f"{path}: the fundamental at out is {base:.4g} V, not near {AMPLITUDE_V:g} V")
    return {"thd_dbc": distortion, "fundamental_v": base}


if __name__ == "__main__":
    main(measure)
