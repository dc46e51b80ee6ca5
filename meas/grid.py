# ----------------------------------------------------------------------------
# grid.py  Common-mode grids of the buffer's benches
# ----------------------------------------------------------------------------
"""The benches' common-mode grids, and checks of the grid that a run received.

Every open-loop grid holds exactly 0 V, 0.1 V, VDD - 0.1 V and VDD. The steering
transition can sit anywhere between 0.3 V and VDD - 0.3 V, so the open-loop
grid steps by 20 mV from 0 V up to VDD - 0.1 V. The follower has no linear
loop at the rails, so its grid runs from 0.1 V to VDD - 0.1 V in 0.1 V steps.
"""

import numpy as np

from meas.wrdata import MeasureError

EDGE_V = 0.1
FINE_STEP_V = 0.02
COARSE_STEP_V = 0.1
TOLERANCE_V = 1e-6


def _steps(start, stop, step):
    """start, start + step, ... strictly below stop, counted as the decks count them."""
    count = int(np.floor((stop - start) / step - 1e-6)) + 1
    return [start + index * step for index in range(count)]


def openloop_grid(vdd):
    top = vdd - EDGE_V
    return np.array(_steps(0.0, top, FINE_STEP_V) + [top, vdd])


def follower_grid(vdd):
    top = vdd - EDGE_V
    return np.array(_steps(EDGE_V, top, COARSE_STEP_V) + [top])


def _check(grid, vdd, low, high, points, step, span):
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2:
        raise MeasureError(f"common-mode grid has {grid.size} points")
    if not np.all(np.isfinite(grid)):
        raise MeasureError("common-mode grid holds a value that is not finite")
    if np.any(np.diff(grid) <= 0):
        raise MeasureError("common-mode grid is not strictly rising")
    if grid[0] < low - TOLERANCE_V or grid[-1] > high + TOLERANCE_V:
        raise MeasureError(f"common-mode grid runs from {grid[0]:.4g} V to {grid[-1]:.4g} V, outside {low:.4g} V to {high:.4g} V")
    for point in points:
        if not np.any(np.abs(grid - point) <= TOLERANCE_V):
            raise MeasureError(f"common-mode grid lacks {point:.4g} V at VDD = {vdd:.4g} V")
    inside = grid[(grid >= span[0] - TOLERANCE_V) & (grid <= span[1] + TOLERANCE_V)]
    widest = np.max(np.diff(inside)) if inside.size > 1 else np.inf
    if widest > step + TOLERANCE_V:
        raise MeasureError(f"common-mode grid steps by {widest * 1e3:.4g} mV between {span[0]:.4g} V and {span[1]:.4g} V, more than {step * 1e3:.4g} mV")
    return grid


def check_openloop_grid(grid, vdd):
    """The grid, if it holds 0 V, 0.1 V, VDD - 0.1 V and VDD and steps by 20 mV or less up to VDD - 0.1 V."""
    top = vdd - EDGE_V
    return _check(grid, vdd, 0.0, vdd, (0.0, EDGE_V, top, vdd), FINE_STEP_V, (0.0, top))


def check_follower_grid(grid, vdd):
    """The grid, if it holds 0.1 V and VDD - 0.1 V and steps by 0.1 V or less between them."""
    top = vdd - EDGE_V
    return _check(grid, vdd, EDGE_V, top, (EDGE_V, top), COARSE_STEP_V, (EDGE_V, top))


OUTPUT_TOLERANCE_V = 0.01


def check_output_levels(blocks, path):
    """Refuse blocks whose operating point left out more than 10 mV from the level in cm.

    The gain-of-two benches name each block by the output level they aim at
    and record where out sat (out_dc), so a false operating point shows here.
    """
    for block in blocks:
        if "cm" not in block or "out_dc" not in block:
            raise MeasureError(f"{path}: a block lacks cm or out_dc")
        level, output = float(np.median(block["cm"])), float(np.median(block["out_dc"]))
        if abs(output - level) > OUTPUT_TOLERANCE_V:
            raise MeasureError(f"{path}: out sat at {output:.4g} V where the block aims at {level:.4g} V")

