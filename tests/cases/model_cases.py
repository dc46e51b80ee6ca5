# ----------------------------------------------------------------------------
# model_cases.py  Tables of the model benches with known answers
# ----------------------------------------------------------------------------
"""Synthetic tables of the model and g2_model benches, and, run as a script,
the fixed garbled cases model_*.txt and g2_model_*.txt beside this file."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

import generate  # noqa: E402
from meas import grid, model  # noqa: E402

HELD_FREQUENCIES = np.array([1e4, 10**4.5, 1e5, 10**5.5, 1e6])
MILLER_FREQUENCIES = np.logspace(3, 7, 41)


def flat(frequency, delay):
    """The model's maximally flat section 1 / (1 + s tau + (s tau)^2 / 2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float) * delay
    return 1 / (1 + s + s * s / 2)


# ----------------------------------------------------------------------------
# Block run
# ----------------------------------------------------------------------------
def held(path, vdd, gates_of, delay_n_gp=5e-9, delay_n_gn=20e-9, delay_p_gn=6e-9, cin_dm=80e-15, cin_cm=430e-15,
         levels=None, frequency=None):
    """held.txt: currents into gp and gn per volt from gates_of(level) = (into gp, into gn) at low frequency.

    The n pair delivers what gp receives into gn as well, through its own delay; the rest of gn's is the p pair's.
    inp takes cin_dm from inn and cin_cm from ground, with half the input difference on each side.
    """
    levels = grid.openloop_grid(vdd) if levels is None else levels
    frequency = HELD_FREQUENCIES if frequency is None else frequency
    blocks = []
    for level in levels:
        into_gp, into_gn = gates_of(level)
        n_half, p_part = into_gp, into_gn - into_gp
        blocks.append([("frequency", frequency), ("into_gp", n_half * flat(frequency, delay_n_gp)),
                       ("into_gn", n_half * flat(frequency, delay_n_gn) + p_part * flat(frequency, delay_p_gn)),
                       ("into_inp", 2j * np.pi * frequency * (cin_dm + cin_cm / 2)),
                       ("cm", np.full(frequency.size, level))])
    generate.write(path, blocks)


def held_common(path, vdd, cin_cm=430e-15, levels=None, frequency=None):
    """held_cm.txt: current into inp per volt of common mode."""
    levels = grid.openloop_grid(vdd) if levels is None else levels
    frequency = HELD_FREQUENCIES if frequency is None else frequency
    generate.write(path, [[("frequency", frequency), ("into_inp", 2j * np.pi * frequency * cin_cm),
                           ("cm", np.full(frequency.size, level))] for level in levels])


def steered(vdd, total=150e-6, low=0.7, high=0.9):
    """(into gp, into gn) of a tail that moves from the p pair to the n pair between low and high."""
    def gates(level):
        n_share = float(np.clip((level - low) / (high - low), 0, 1))
        return total * n_share / 2, total * (1 - n_share / 2)
    return gates


# ----------------------------------------------------------------------------
# Levels run and Miller run
# ----------------------------------------------------------------------------
def levels(path, vdd, pins=(1.2, 0.55, 1.1, 0.6, 1.13), knots=None, out_of=None, iref=2e-6, pins_of=None):
    """levels.txt: one op a block, out at each knot (or out_of(knot)), the pins (fp, fn, gp, gn, iab) fixed or pins_of(knot)."""
    knots = model.output_knots(vdd) if knots is None else knots
    blocks = []
    for knot in knots:
        output = knot if out_of is None else out_of(knot)
        values = [vdd, knot, output, *(pins if pins_of is None else pins_of(knot)), iref, vdd]
        blocks.append([(name, np.array([value])) for name, value in
                       zip(("vdd", "knot", "out_dc", "fp_dc", "fn_dc", "gp_dc", "gn_dc", "iab_dc", "iref", "vdd_v"), values)])
    generate.write(path, blocks)


def cm_levels(path, vdd, knots=None, out_of=None, **options):
    """cm_levels.txt: as levels.txt, at the common-mode knots with out at mid-supply (or out_of(knot))."""
    knots = model.common_knots(vdd) if knots is None else knots
    levels(path, vdd, knots=knots, out_of=(lambda knot: vdd / 2) if out_of is None else out_of, **options)


def miller(folder, abp=60e-6, abn=130e-6, gmp=400e-6, gmn=600e-6, go=11e-6, ccp=3.2e-12, rzp=5.6e3, ccn=3.1e-12,
           rzn=5.5e3, cgp=280e-15, cgn=90e-15):
    """miller_out.txt, miller_gp.txt and miller_gn.txt of class_ab as the model sees it; y_a_b is into a per volt on b."""
    frequency = MILLER_FREQUENCIES
    s = 2j * np.pi * frequency
    branch_p = s * ccp / (1 + s * rzp * ccp)
    branch_n = s * ccn / (1 + s * rzn * ccn)
    size = np.ones(frequency.size)
    columns = {
        "out": {"gp": -branch_p, "gn": -branch_n, "out": go + branch_p + branch_n},
        "gp": {"gp": abp + s * cgp + branch_p, "gn": -abp * size, "out": gmp - branch_p},
        "gn": {"gp": -abn * size, "gn": abn + s * cgn + branch_n, "out": gmn - branch_n},
    }
    for driven, into in columns.items():
        generate.write(Path(folder) / f"miller_{driven}.txt",
                       [[("frequency", frequency)] + [(f"y_{node}_{driven}", value + 0j) for node, value in into.items()]])


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def loop(path, vdd, poles_of, gain_db=90.0, levels=None, iref=None):
    """loopgain.txt with the loop's real poles given as a function of the input level; no iref column unless given."""
    levels = grid.follower_grid(vdd) if levels is None else levels
    frequency = generate.frequencies()
    blocks = []
    for level in levels:
        size = np.ones_like(frequency)
        block = [("frequency", frequency), ("loop", generate.many_pole(frequency, gain_db, poles_of(level))),
                 ("cm", level * size), ("vdd_v", vdd * size)]
        if iref is not None:
            block.append(("iref", iref * size))
        blocks.append(block)
    generate.write(path, blocks)


# ----------------------------------------------------------------------------
# Gain-of-two response
# ----------------------------------------------------------------------------
def bandwidth(path, vdd, corner_hz, gain=2.0, iref=2e-6, frequency=None):
    """bandwidth.txt of a first-order closed loop with its -3 dB point at corner_hz (none if corner_hz is None)."""
    frequency = generate.frequencies(50) if frequency is None else frequency
    response = gain * np.ones(frequency.size, dtype=complex) if corner_hz is None else gain / (1 + 1j * frequency / corner_hz)
    size = np.ones(frequency.size)
    block = [("frequency", frequency), ("gain", response), ("out_dc", vdd / 2 * size), ("vdd_v", vdd * size)]
    if iref is not None:
        block.append(("iref", iref * size))
    generate.write(path, [block])


# ----------------------------------------------------------------------------
# Fixed cases
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    # a held sweep cut short in its last line
    held(HERE / "model_held_garbled.txt", 1.8, steered(1.8), levels=(0.0, 0.9, 1.8))
    lines = (HERE / "model_held_garbled.txt").read_text().splitlines()
    (HERE / "model_held_garbled.txt").write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:4])]) + "\n")

    # a levels run whose third knot holds a word for a number
    levels(HERE / "model_levels_garbled.txt", 1.8)
    lines = (HERE / "model_levels_garbled.txt").read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[4], "nan", 1)
    (HERE / "model_levels_garbled.txt").write_text("\n".join(lines) + "\n")

    # a common-mode levels run whose last knot lost its reference current
    cm_levels(HERE / "model_cm_levels_garbled.txt", 1.8)
    lines = (HERE / "model_cm_levels_garbled.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2] + lines[-1].split()[-1:])
    (HERE / "model_cm_levels_garbled.txt").write_text("\n".join(lines) + "\n")

    # a gain-of-two response with a value missing in one line
    bandwidth(HERE / "g2_model_garbled.txt", 1.8, 1.5e6, frequency=np.logspace(0, 9, 91))
    lines = (HERE / "g2_model_garbled.txt").read_text().splitlines()
    lines[60] = " ".join(lines[60].split()[:-1])
    (HERE / "g2_model_garbled.txt").write_text("\n".join(lines) + "\n")
