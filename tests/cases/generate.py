# ----------------------------------------------------------------------------
# generate.py  Synthetic wrdata tables with known answers
# ----------------------------------------------------------------------------
"""Tables in the form that the benches write, built from signals whose figures
are known in closed form."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import grid  # noqa: E402


def write(path, blocks):
    """One wrdata block per dict or list of (name, values); a complex column is written twice, real then imaginary."""
    lines = []
    for block in blocks:
        names, columns = [], []
        for name, values in block.items() if isinstance(block, dict) else block:
            values = np.asarray(values)
            if np.iscomplexobj(values):
                names += [name, name]
                columns += [values.real, values.imag]
            else:
                names.append(name)
                columns.append(values)
        lines.append(" " + " ".join(f"{name:<17s}" for name in names))
        lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Frequency responses
# ----------------------------------------------------------------------------
def frequencies(per_decade=20):
    return np.logspace(0, 9, 9 * per_decade + 1)


def one_pole(frequency, gain_db, ugf_hz):
    """A0 / (1 + j f / fp) with fp set so that |H| is 1 at ugf_hz."""
    gain = 10 ** (gain_db / 20)
    pole = ugf_hz / np.sqrt(gain**2 - 1)
    return gain / (1 + 1j * frequency / pole)


def two_pole(frequency, gain_db, first_hz, second_hz):
    gain = 10 ** (gain_db / 20)
    return gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def two_pole_margin(gain_db, first_hz, second_hz):
    """Exact unity crossing and phase margin of two_pole."""
    gain = 10 ** (gain_db / 20)
    a, b, c = 1 / (first_hz * second_hz) ** 2, 1 / first_hz**2 + 1 / second_hz**2, 1 - gain**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - np.degrees(np.arctan(crossing / first_hz) + np.arctan(crossing / second_hz))


def openloop(path, vdd, ugf_of, gain_of, levels=None, out_of=None, sign=1, iref=2e-6):
    """openloop.txt with UGF and DC gain given as functions of CM, and a reference current."""
    levels = grid.openloop_grid(vdd) if levels is None else levels
    frequency = frequencies()
    blocks = []
    for level in levels:
        size = np.ones_like(frequency)
        output = vdd / 2 if out_of is None else out_of(level)
        blocks.append({"frequency": frequency, "gain": sign * one_pole(frequency, gain_of(level), ugf_of(level)),
                       "cm": level * size, "out_dc": output * size, "iref": iref * size,
                       "vdd_v": vdd * size})
    write(path, blocks)


def loopgain(path, vdd, poles_of, gain_db=90.0, levels=None, sign=1, factor=None, iref=2e-6):
    """loopgain.txt with the loop's two poles given as a function of the input level, times factor(f) if given."""
    levels = grid.follower_grid(vdd) if levels is None else levels
    frequency = frequencies()
    blocks = []
    for level in levels:
        first, second = poles_of(level)
        size = np.ones_like(frequency)
        loop = sign * two_pole(frequency, gain_db, first, second) * (1 if factor is None else factor(frequency))
        blocks.append({"frequency": frequency, "loop": loop,
                       "cm": level * size, "iref": iref * size, "vdd_v": vdd * size})
    write(path, blocks)


# ----------------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------------
EDGE_S = 10e-9


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def ramp_supply(time, vdd):
    return pwl(time, [(0, 0), (10e-6, vdd), (1, vdd)])


def held_input(levels, changes):
    """PWL corners of an input that holds levels[k] until changes[k] and moves in 10 ns."""
    points = [(0, levels[0])]
    for level, change in zip(levels[1:], changes):
        points += [(change, points[-1][1]), (change + EDGE_S, level)]
    return points


def sample_times(stop, step, edges=()):
    """A uniform time axis with the PWL corners added, as ngspice's breakpoints would give."""
    corners = [edge for change in edges for edge in (change, change + EDGE_S)]
    return np.unique(np.concatenate([np.arange(0, stop + step / 2, step), corners]))


def exponential(time, start, initial, final, constant):
    """initial until start, then an exponential approach to final."""
    late = np.clip(time - start, 0, None)
    return final + (initial - final) * np.exp(-late / constant)


def underdamped(time, start, initial, final, damping, natural_hz):
    """A second-order step from initial to final with the given damping ratio."""
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping**2)
    late = np.clip(time - start, 0, None)
    shape = np.exp(-damping * omega * late) * (np.cos(damped * late) + damping / np.sqrt(1 - damping**2) * np.sin(damped * late))
    return final + (initial - final) * shape


def step(path, vdd, rise_of, fall_of, changes=(30e-6, 45e-6), stop=60e-6, step_s=2e-9):
    """step.txt; rise_of and fall_of map (time, edge time, initial, final) to out."""
    low, high = vdd / 2 - 0.4, vdd / 2 + 0.4
    time = sample_times(stop, step_s, changes)
    source = pwl(time, held_input([low, high, low], changes))
    rise_start, fall_start = changes[0] + EDGE_S / 2, changes[1] + EDGE_S / 2
    reached = float(rise_of(np.array([changes[1]]), rise_start, low, high)[0])
    output = np.where(time < changes[1], rise_of(time, rise_start, low, high), fall_of(time, fall_start, reached, low))
    write(path, [{"time": time, "src": source, "out": output, "vdd": ramp_supply(time, vdd)}])


def held(path, vdd, levels, offsets, changes, stop, constant=100e-9, step_s=20e-9):
    """A follower table (offset.txt, swing.txt) whose out settles exponentially to level + offset at each hold."""
    time = sample_times(stop, step_s, changes)
    source = pwl(time, held_input(levels, changes))
    output = np.full_like(time, levels[0] + offsets[0])
    for k, change in enumerate(changes, 1):
        later = time >= change
        output[later] = exponential(time[later], change, levels[k - 1] + offsets[k - 1], levels[k] + offsets[k], constant)
    write(path, [{"time": time, "src": source, "out": output, "vdd": ramp_supply(time, vdd)}])


def offset(path, vdd, offsets, **options):
    held(path, vdd, [0.1, vdd / 2, vdd - 0.1], offsets, (30e-6, 40e-6), 50e-6, **options)


def swing(path, vdd, gap_low, gap_high, **options):
    held(path, vdd, [0.0, vdd], [gap_low, -gap_high], (30e-6,), 45e-6, **options)


def follow(path, vdd, delay, shift, start=30e-6, period=1e-3, stop=1040e-6, step_s=1e-6, glitches=()):
    """follow.txt: out is the input delayed by delay and shifted by shift; glitches are (time, volts) added to out."""
    time = sample_times(stop, step_s)
    corners = [(0, 0.1), (start, 0.1), (start + period / 2, vdd - 0.1), (start + period, 0.1), (1, 0.1)]
    source = pwl(time, corners)
    output = pwl(time - delay, corners) + shift
    for moment, size in glitches:
        output[np.argmin(np.abs(time - moment))] += size
    write(path, [{"time": time, "src": source, "out": output, "vdd": ramp_supply(time, vdd)}])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def noise(path, referred, sources, gain=1.0, frequency=1e4, iref=2e-6):
    """noise.txt as `wrdata all` writes it: the scale twice, totals, each device with its parts, and the reference current.

    As in ngspice, a MOSFET (m.) is named onoise.M with parts onoise.M.PART, others onoise_R with onoise_R_PART.
    """
    table = [("frequency", [frequency]), ("frequency", [frequency]), ("inoise_spectrum", [referred])]
    for device, parts in sources.items():
        joint = "." if device.startswith("m.") else "_"
        table.append((f"onoise{joint}{device}", [np.sqrt(sum(value**2 for value in parts.values()))]))
        table += [(f"onoise{joint}{device}{joint}{part}", [value]) for part, value in parts.items()]
    table.append(("onoise_spectrum", [referred * gain]))
    table.append(("iref", [iref]))
    write(path, [table])
