# ----------------------------------------------------------------------------
# g2_bandwidth.py  Gain-of-two closed-loop -3 dB frequency
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

DATA = "bandwidth.txt"
PLOT = "g2_response.csv"
FLAT_BELOW_HZ = 10.0
SERVO_TOLERANCE_V = 0.01


def corner_frequency(frequency, response):
    """(-3 dB frequency, low-frequency gain, peaking in dB) of a closed-loop response.

    The low-frequency gain is |response| at the first point, which must lie
    below FLAT_BELOW_HZ. The -3 dB point is the first fall below that gain
    over root 2, interpolated on log scales.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency axis is not positive and rising")
    if frequency[0] > FLAT_BELOW_HZ:
        raise MeasureError(f"the sweep starts at {frequency[0]:.3g} Hz, above {FLAT_BELOW_HZ:g} Hz")
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero at some frequency")
    low = magnitude[0]
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below its {low:.4g} up to {frequency[-1]:.3g} Hz")
    k = int(below[0])
    share = (math.log10(low / math.sqrt(2)) - math.log10(magnitude[k - 1])) / (math.log10(magnitude[k]) - math.log10(magnitude[k - 1]))
    corner = 10 ** (math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1])))
    return corner, low, 20 * math.log10(np.max(magnitude) / low)


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    frequency = column(table, "frequency", path)
    gain = column(table, "gain.re", path) + 1j * column(table, "gain.im", path)
    vdd, output, iref = (float(np.median(column(table, name, path))) for name in ("vdd_v", "out_dc", "iref"))
    check_band(iref, str(path))
    if abs(output - vdd / 2) > SERVO_TOLERANCE_V:
        raise MeasureError(f"{path}: out sits at {output:.4g} V, not at mid-supply")
    try:
        corner, low, peaking = corner_frequency(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    with open(folder / PLOT, "w") as plot:
        plot.write("frequency_hz,gain_db,phase_deg\n")
        for hertz, value, phase in zip(frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))):
            plot.write(f"{hertz:.6g},{value:.6g},{phase:.6g}\n")
    return {"bw_mhz": corner / 1e6, "gain_dc": low, "peaking_db": round(peaking, 3)}


if __name__ == "__main__":
    main(measure)
