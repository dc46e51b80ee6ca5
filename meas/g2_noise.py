# ----------------------------------------------------------------------------
# g2_noise.py  Gain-of-two input noise at three output levels
# ----------------------------------------------------------------------------
"""benches/g2/noise.sp writes the output level in the cm column, so the
worst level is printed as out_*_worst_v."""

from meas import grid, noise
from meas.wrdata import main, read_blocks


def measure(folder):
    grid.check_output_levels(read_blocks(folder / noise.DATA), folder / noise.DATA)
    return {("out" + name[2:] if name.startswith("cm_") else name): value
            for name, value in noise.measure(folder).items()}


if __name__ == "__main__":
    main(measure)
