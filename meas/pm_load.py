# ----------------------------------------------------------------------------
# pm_load.py  Phase margin against load capacitance
# ----------------------------------------------------------------------------
import numpy as np

from meas import grid, signals
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "pm_load.txt"
PLOT = "pm_load.csv"
LOADS_PF = (10, 22, 47, 100, 220, 470, 1000)
LOAD_TOLERANCE = 1e-6


def load_margin(block, path):
    """(load in pF, least phase margin in degrees, unity-gain frequency there) of one .ac block."""
    frequency = column(block, "frequency", path)
    loop = column(block, "loop.re", path) + 1j * column(block, "loop.im", path)
    load, iref, output, vdd = (float(np.median(column(block, name, path)))
                               for name in ("cload_f", "iref", "out_dc", "vdd_v"))
    where = f"{path} at {load * 1e12:.4g} pF"
    check_band(iref, where)
    if abs(output - vdd / 2) > grid.OUTPUT_TOLERANCE_V:
        raise MeasureError(f"{where}: out sat at {output:.4g} V, not at mid-supply")
    if abs(loop[0]) < 1 or abs(np.degrees(np.angle(loop[0]))) > 45:
        raise MeasureError(f"{where}: the loop gain at {frequency[0]:.3g} Hz is not large and positive")
    crossings = signals.unity_crossings(frequency, loop)
    if not crossings:
        raise MeasureError(f"{where}: the loop gain never crosses 1")
    worst = min(crossings, key=lambda crossing: crossing[1])
    return load * 1e12, 180 + worst[1], worst[0]


def measure(folder):
    path = folder / DATA
    rows = [load_margin(block, path) for block in read_blocks(path)]
    loads = [row[0] for row in rows]
    if len(loads) != len(LOADS_PF) or any(abs(found / wanted - 1) > LOAD_TOLERANCE for found, wanted in zip(loads, LOADS_PF)):
        raise MeasureError(f"{path}: loads of {', '.join(f'{load:.4g}' for load in loads)} pF, "
                           f"not {', '.join(str(load) for load in LOADS_PF)} pF")

    with open(folder / PLOT, "w") as plot:
        plot.write("cload_pf,pm_deg,ugf_mhz\n")
        for load, margin, unity in rows:
            plot.write(f"{load:.6g},{margin:.6g},{unity / 1e6:.6g}\n")
    figures = {f"pm_{wanted}p_deg": margin for wanted, (_, margin, _) in zip(LOADS_PF, rows)}
    worst = int(np.argmin([row[1] for row in rows]))
    figures["pm_min_deg"] = rows[worst][1]
    figures["cload_pm_min_pf"] = rows[worst][0]
    return figures


if __name__ == "__main__":
    main(measure)
