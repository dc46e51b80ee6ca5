# ----------------------------------------------------------------------------
# g2_step.py  Gain-of-two settling of a 0.4 V input step
# ----------------------------------------------------------------------------
from meas import step
from meas.wrdata import main

STEP_V = 0.4
GAIN = 2.0


def measure(folder):
    return step.measure(folder, step_v=STEP_V, gain=GAIN)


if __name__ == "__main__":
    main(measure)
