# ----------------------------------------------------------------------------
# rejection.py  PSRR and CMRR at three common-mode levels
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas import grid
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "rejection.txt"
SERVO_TOLERANCE_V = 0.01
LOW_PHASE_LIMIT_DEG = 45
FREQUENCY_TOLERANCE = 1e-6

# each ratio divides the differential gain by one response
RATIOS = {
    "psrr_vdd": "vdd_gain",
    "psrr_vss": "vss_gain",
    "cmrr":     "cm_gain",
}
DIFFERENTIAL = "dm_gain"
FREQUENCIES = {"1k": 1e3, "100k": 1e5}
LEVELS = ("low", "mid", "high")


def levels_of(vdd):
    """Common-mode level of each name: 0.1 V, VDD/2 and VDD - 0.1 V."""
    return dict(zip(LEVELS, (grid.EDGE_V, vdd / 2, vdd - grid.EDGE_V)))


def response(block, path):
    """(name, frequency, complex response) of a block holding exactly one known response."""
    names = [name for name in (DIFFERENTIAL, *RATIOS.values()) if name + ".re" in block]
    if len(names) != 1:
        raise MeasureError(f"{path}: a block holds {len(names)} known responses where one was expected")
    name = names[0]
    frequency = column(block, "frequency", path)
    value = column(block, name + ".re", path) + 1j * column(block, name + ".im", path)
    return name, frequency, value


def at(frequency, value, target, where):
    hits = np.nonzero(np.abs(frequency / target - 1) <= FREQUENCY_TOLERANCE)[0]
    if hits.size != 1:
        raise MeasureError(f"{where}: no single point at {target:g} Hz")
    return value[hits[0]]


def collect(path):
    """{level: {response name: (frequency, response)}} and VDD, with each block's operating point checked."""
    found, supplies = {}, []
    for block in read_blocks(path):
        name, frequency, value = response(block, path)
        level, vdd, output, iref = (float(np.median(column(block, key, path))) for key in ("cm", "vdd_v", "out_dc", "iref"))
        where = f"{path} at CM {level:.4g} V ({name})"
        check_band(iref, where)
        if abs(output - vdd / 2) > SERVO_TOLERANCE_V:
            raise MeasureError(f"{where}: the servo left out at {output:.4g} V, not {vdd / 2:.4g} V")
        supplies.append(vdd)
        named = [key for key, target in levels_of(vdd).items() if abs(level - target) <= grid.TOLERANCE_V]
        if not named:
            raise MeasureError(f"{where}: {level:.4g} V is none of 0.1 V, VDD/2 and VDD - 0.1 V")
        runs = found.setdefault(named[0], {})
        if name in runs:
            raise MeasureError(f"{where}: a second {name} block")
        runs[name] = (frequency, value)

    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the blocks disagree on VDD")
    for level in LEVELS:
        for name in (DIFFERENTIAL, *RATIOS.values()):
            if name not in found.get(level, {}):
                raise MeasureError(f"{path}: no {name} block at the {level} common-mode level")
    return found


def measure(folder):
    path = folder / DATA
    found = collect(path)

    figures, worst = {}, {}
    for level in LEVELS:
        frequency, differential = found[level][DIFFERENTIAL]
        if abs(math.degrees(np.angle(differential[0]))) > LOW_PHASE_LIMIT_DEG:
            raise MeasureError(f"{path}: at the {level} level the gain at {frequency[0]:.3g} Hz is not positive")
        for ratio, name in RATIOS.items():
            other, value = found[level][name]
            for tag, target in FREQUENCIES.items():
                where = f"{path} at the {level} level"
                gain = abs(at(frequency, differential, target, f"{where} ({DIFFERENTIAL})"))
                leak = abs(at(other, value, target, f"{where} ({name})"))
                if gain == 0 or leak == 0:
                    raise MeasureError(f"{where}: a response is exactly zero at {target:g} Hz")
                decibels = 20 * math.log10(gain / leak)
                figures[f"{ratio}_{tag}_db_{level}"] = decibels
                key = f"{ratio}_{tag}_db_min"
                worst[key] = min(worst.get(key, math.inf), decibels)
    return {**figures, **worst}


if __name__ == "__main__":
    main(measure)
