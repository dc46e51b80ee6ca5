# ----------------------------------------------------------------------------
# g2_gain.py  Gain-of-two gain error, output offset and input offset
# ----------------------------------------------------------------------------
"""Figures of benches/g2/gain.sp.

gain_ref.txt holds three operating points with ref stepped 0.1 V each way
about mid-supply and inp at mid-supply; gain_in.txt holds inp swept over the
levels that take out from 0.1 V to VDD - 0.1 V with ref at mid-supply.
"""

import numpy as np

from meas import grid
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

REF_STEP_V = 0.1
GAIN = 2.0
GAIN_LIMIT_PCT = 0.5
OFFSET_LIMIT_MV = 16
LINEARITY_PCT = 0.05
SWEEP_STEPS = 16


def check_supply(table, path):
    supplies = column(table, "vdd_v", path)
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the points disagree on VDD")
    for iref in column(table, "iref", path):
        check_band(iref, path)
    return float(supplies[0])


def gain_from_ref(table, path):
    """(gain 1 + |dout/dref|, output offset out - ref at the middle point, VDD)."""
    vdd = check_supply(table, path)
    reference, output, pin = (column(table, name, path) for name in ("refs_v", "out_v", "ref_v"))
    middle = vdd / 2
    expected = np.array([middle - REF_STEP_V, middle, middle + REF_STEP_V])
    if reference.size != 3 or np.any(np.abs(reference - expected) > grid.TOLERANCE_V):
        raise MeasureError(f"{path}: ref holds {', '.join(f'{value:.4g}' for value in reference)} V, "
                           f"not mid-supply and 0.1 V each way")
    slope = (output[2] - output[0]) / (reference[2] - reference[0])
    if slope >= 0:
        raise MeasureError(f"{path}: out rises with ref (slope {slope:.4g}), so the divider is not in the loop")

    # the two halves must agree, or the step left the linear range
    lower = (output[1] - output[0]) / (reference[1] - reference[0])
    upper = (output[2] - output[1]) / (reference[2] - reference[1])
    if abs(lower / upper - 1) * 100 > LINEARITY_PCT:
        raise MeasureError(f"{path}: the slope below mid-supply ({lower:.6g}) and above it ({upper:.6g}) differ")
    return 1 - slope, float(output[1] - pin[1]), vdd


def input_offset_change(table, path, vdd):
    """Greatest minus least input offset over the inp sweep, after checking its span."""
    if check_supply(table, path) != vdd:
        raise MeasureError(f"{path}: VDD differs from the ref steps'")
    source, output, offset = (column(table, name, path) for name in ("src_v", "out_v", "offset"))
    low, high = (grid.EDGE_V + vdd / 2) / 2, (vdd - grid.EDGE_V + vdd / 2) / 2
    if abs(source[0] - low) > grid.TOLERANCE_V or abs(source[-1] - high) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: inp runs from {source[0]:.4g} V to {source[-1]:.4g} V, "
                           f"not {low:.4g} V to {high:.4g} V")
    if source.size != SWEEP_STEPS + 1 or np.any(np.diff(source) <= 0):
        raise MeasureError(f"{path}: inp does not rise in {SWEEP_STEPS} steps")
    worst, best = int(np.argmax(offset)), int(np.argmin(offset))
    return float(offset[worst] - offset[best]), float(output[best]), float(output[worst])


def measure(folder):
    gain, output_offset, vdd = gain_from_ref(read_table(folder / "gain_ref.txt"), folder / "gain_ref.txt")
    change, out_least, out_greatest = input_offset_change(read_table(folder / "gain_in.txt"), folder / "gain_in.txt", vdd)
    error = abs(gain / GAIN - 1) * 100
    held = error <= GAIN_LIMIT_PCT and abs(output_offset) * 1e3 <= OFFSET_LIMIT_MV
    return {
        "gain": gain,
        "gain_error_pct": error,
        "offset_out_mv": output_offset * 1e3,
        "offset_out_abs_mv": abs(output_offset) * 1e3,
        "held": 1.0 if held else 0.0,
        "offset_change_mv": change * 1e3,
        "out_at_least_offset_v": out_least,
        "out_at_greatest_offset_v": out_greatest,
    }


if __name__ == "__main__":
    main(measure)
