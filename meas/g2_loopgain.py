# ----------------------------------------------------------------------------
# g2_loopgain.py  Gain-of-two phase and gain margins against output level
# ----------------------------------------------------------------------------
from meas import grid, loopgain
from meas.wrdata import main, read_blocks


def measure(folder):
    grid.check_output_levels(read_blocks(folder / loopgain.DATA), folder / loopgain.DATA)
    return loopgain.measure(folder)


if __name__ == "__main__":
    main(measure)
