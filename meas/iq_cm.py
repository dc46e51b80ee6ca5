# ----------------------------------------------------------------------------
# iq_cm.py  Supply current over the input common mode
# ----------------------------------------------------------------------------
import numpy as np

from meas import grid
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

DATA = "iq_cm.txt"
SERVO_TOLERANCE_V = 0.01


def levels(vdd):
    """0 V up in 0.1 V steps below VDD, then VDD - 0.1 V, mid-supply and VDD, in the order the deck runs them."""
    found = list(grid._steps(0.0, vdd, grid.COARSE_STEP_V))
    for extra in (vdd - grid.EDGE_V, vdd / 2, vdd):
        if not any(abs(extra - level) < grid.TOLERANCE_V for level in found):
            found.append(extra)
    return np.array(found)


def check_levels(found, vdd, path):
    """The order that sorts found, if found is the grid and holds each named level once."""
    order = np.argsort(found)
    found = found[order]
    for name, target in (("0 V", 0.0), ("0.1 V", grid.EDGE_V), ("VDD / 2", vdd / 2),
                         ("VDD - 0.1 V", vdd - grid.EDGE_V), ("VDD", vdd)):
        hits = np.count_nonzero(np.abs(found - target) <= grid.TOLERANCE_V)
        if hits != 1:
            raise MeasureError(f"{path}: {hits} levels at {name} ({target:.4g} V), where one was expected")
    expected = np.sort(levels(vdd))
    if found.size != expected.size or np.any(np.abs(found - expected) > grid.TOLERANCE_V):
        raise MeasureError(f"{path}: the levels are not the 0.1 V grid from 0 V to VDD = {vdd:.4g} V "
                           f"({found.size} levels, {expected.size} expected)")
    return order


def value_at(found, values, target):
    return float(values[np.argmin(np.abs(found - target))])


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    found, supply, output, iref, supplies = (column(table, name, path)
                                             for name in ("cm", "idd", "out", "iref", "vdd_v"))
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the levels disagree on VDD")
    vdd = float(supplies[0])
    order = check_levels(found, vdd, path)
    found, supply, output, iref = found[order], supply[order], output[order], iref[order]

    # the state at every level
    servo_error = np.abs(output - vdd / 2)
    if np.max(servo_error) > SERVO_TOLERANCE_V:
        worst = int(np.argmax(servo_error))
        raise MeasureError(f"{path}: at CM {found[worst]:.4g} V out sat at {output[worst]:.4g} V, "
                           f"not {vdd / 2:.4g} V")
    for level, current in zip(found, iref):
        check_band(current, f"{path} at CM {level:.4g} V")
    if np.any(supply <= 0):
        worst = int(np.argmin(supply))
        raise MeasureError(f"{path}: at CM {found[worst]:.4g} V the supply current is "
                           f"{supply[worst] * 1e6:.4g} uA, not positive")

    greatest, least = int(np.argmax(supply)), int(np.argmin(supply))
    print(f"Greatest supply current {supply[greatest] * 1e6:.4g} uA at CM {found[greatest]:.4g} V, "
          f"least {supply[least] * 1e6:.4g} uA at CM {found[least]:.4g} V")
    return {
        "iq_cm_ratio": float(supply[greatest] / supply[least]),
        "idd_cm0_ua": value_at(found, supply, 0.0) * 1e6,
        "idd_mid_ua": value_at(found, supply, vdd / 2) * 1e6,
        "idd_vdd_ua": value_at(found, supply, vdd) * 1e6,
        "idd_max_ua": float(supply[greatest]) * 1e6,
        "idd_min_ua": float(supply[least]) * 1e6,
    }


if __name__ == "__main__":
    main(measure)
