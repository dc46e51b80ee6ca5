# ----------------------------------------------------------------------------
# cmrr_mid.py  CMRR at mid-supply from open-loop gain ratios
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas import grid, rejection
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "cmrr_mid.txt"
FREQUENCY_HZ = 10.0
REACH_TOLERANCE = 0.01
NAMES = (rejection.DIFFERENTIAL, rejection.RATIOS["cmrr"])


def at(frequency, value, where):
    return rejection.at(frequency, value, FREQUENCY_HZ, where)


def collect(path):
    """{response name: (frequency, response, block)}, each block checked for its level, servo and reference."""
    found = {}
    for block in read_blocks(path):
        name, frequency, value = rejection.response(block, path)
        if name not in NAMES:
            raise MeasureError(f"{path}: a {name} block where only {' and '.join(NAMES)} belong")
        level, vdd, output, iref = (float(np.median(column(block, key, path))) for key in ("cm", "vdd_v", "out_dc", "iref"))
        where = f"{path} ({name})"
        if abs(level - vdd / 2) > grid.TOLERANCE_V:
            raise MeasureError(f"{where}: common mode {level:.4g} V is not mid-supply {vdd / 2:.4g} V")
        check_band(iref, where)
        if abs(output - vdd / 2) > rejection.SERVO_TOLERANCE_V:
            raise MeasureError(f"{where}: the servo left out at {output:.4g} V, not {vdd / 2:.4g} V")
        if name in found:
            raise MeasureError(f"{where}: a second {name} block")
        found[name] = (frequency, value, block)

    for name in NAMES:
        if name not in found:
            raise MeasureError(f"{path}: no {name} block")
    supplies = [float(np.median(block["vdd_v"])) for _, _, block in found.values()]
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    return found


def measure(folder):
    path = folder / DATA
    found = collect(path)
    frequency, differential, _ = found[rejection.DIFFERENTIAL]
    other, common, block = found[rejection.RATIOS["cmrr"]]

    gain = at(frequency, differential, f"{path} ({rejection.DIFFERENTIAL})")
    if abs(math.degrees(np.angle(gain))) > rejection.LOW_PHASE_LIMIT_DEG:
        raise MeasureError(f"{path}: the differential gain at {FREQUENCY_HZ:g} Hz is not positive")
    leak = at(other, common, f"{path} ({rejection.RATIOS['cmrr']})")

    # Refuse a drive that misses a gate, because the ratio would then read
    # far above or below the pairs' own rejection.
    reach_values = column(block, "cm_reach.re", path) + 1j * column(block, "cm_reach.im", path)
    reach = at(other, reach_values, f"{path} (cm_reach)")
    if abs(reach - 1) > REACH_TOLERANCE:
        raise MeasureError(f"{path}: {abs(reach):.4g} of the common-mode drive reaches the pair gates, not all of it")

    if gain == 0 or leak == 0:
        raise MeasureError(f"{path}: a response is exactly zero at {FREQUENCY_HZ:g} Hz")
    return {"cmrr_db": 20 * math.log10(abs(gain) / abs(leak))}


if __name__ == "__main__":
    main(measure)
