# ----------------------------------------------------------------------------
# thd_transistors.py  Follower THD of the transistors, by FFT
# ----------------------------------------------------------------------------
from meas import thd
from meas.wrdata import main


def measure(folder):
    return thd.measure_record(folder / thd.DATA, folder)


if __name__ == "__main__":
    main(measure)
