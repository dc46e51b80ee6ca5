# ----------------------------------------------------------------------------
# bias_block.py  Final currents of the bias_ref block bench
# ----------------------------------------------------------------------------
"""Currents at the end of benches/blocks/bias_ref.sp, read from bias_block.txt."""

from meas.startup import RUN_END_S, check_time
from meas.wrdata import MeasureError, column, main, read_table

FIGURES = [
    ("iref_ua",    "iref",   1e6),
    ("ibt_ua",     "ibt",    1e6),
    ("ibs_ua",     "ibs",    1e6),
    ("iab_ua",     "iab",    1e6),
    ("startup_na", "istart", 1e9),
    ("idd_ua",     "idd",    1e6),
]


def measure(folder):
    path = folder / "bias_block.txt"
    table = read_table(path)
    time = column(table, "time", path)
    check_time(time, path)
    if time[-1] < RUN_END_S * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e6:.4g} us, "
                           f"before {RUN_END_S * 1e6:g} us")
    return {name: column(table, vector, path)[-1] * scale for name, vector, scale in FIGURES}


if __name__ == "__main__":
    main(measure)
