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
from meas.iq_cm import levels as iq_cm_levels  # noqa: E402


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


def many_pole(frequency, gain_db, poles):
    """A0 / product of (1 + j f / p) over the real poles p."""
    response = 10 ** (gain_db / 20) * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * frequency / pole)
    return response


def _bisect(rising, target, low=1e-3, high=1e12):
    """The f where the rising function of f reaches target, halving on a log scale."""
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if rising(middle) < target else (low, middle)
    return np.sqrt(low * high)


def margins(gain_db, poles):
    """Exact (unity crossing, phase margin in degrees, phase crossing, gain margin in dB) of many_pole."""
    gain = 10 ** (gain_db / 20)

    def lag(frequency):
        return np.degrees(sum(np.arctan(frequency / pole) for pole in poles))

    def loss(frequency):
        return np.sqrt(np.prod([1 + (frequency / pole) ** 2 for pole in poles])) / gain

    unity = _bisect(loss, 1.0)
    turn = _bisect(lag, 180.0) if len(poles) > 2 else None
    gain_margin = None if turn is None else 20 * np.log10(loss(turn))
    return unity, 180 - lag(unity), turn, gain_margin


def openloop(path, vdd, ugf_of, gain_of, levels=None, out_of=None, sign=1, iref=2e-6):
    """openloop.txt with UGF and DC gain given as functions of CM, and a reference current (none for the model's)."""
    levels = grid.openloop_grid(vdd) if levels is None else levels
    frequency = frequencies()
    blocks = []
    for level in levels:
        size = np.ones_like(frequency)
        output = vdd / 2 if out_of is None else out_of(level)
        block = {"frequency": frequency, "gain": sign * one_pole(frequency, gain_of(level), ugf_of(level)),
                 "cm": level * size, "out_dc": output * size, "vdd_v": vdd * size}
        if iref is not None:
            block["iref"] = iref * size
        blocks.append(block)
    write(path, blocks)


def loopgain(path, vdd, poles_of, gain_db=90.0, levels=None, sign=1, factor=None, iref=2e-6, out_of=None):
    """loopgain.txt with the loop's real poles given as a function of the input level, times factor(f) if given.

    out_of(level) adds the out_dc column that the gain-of-two bench writes.
    """
    levels = grid.follower_grid(vdd) if levels is None else levels
    frequency = frequencies()
    blocks = []
    for level in levels:
        size = np.ones_like(frequency)
        loop = sign * many_pole(frequency, gain_db, poles_of(level)) * (1 if factor is None else factor(frequency))
        blocks.append({"frequency": frequency, "loop": loop,
                       "cm": level * size, "iref": iref * size, "vdd_v": vdd * size})
        if out_of is not None:
            blocks[-1]["out_dc"] = out_of(level) * size
    write(path, blocks)


def rejection(path, vdd, leaks_of, gain_db=90.0, ugf_hz=3e6, levels=None, out_of=None, iref=2e-6,
              frequency=None, left_out=(), sign=1):
    """rejection.txt: a one-pole differential gain and, per level, the vdd, vss and cm responses from leaks_of(level).

    leaks_of returns three functions of frequency; (level, name) pairs in left_out are not written.
    """
    levels = (0.1, vdd / 2, vdd - 0.1) if levels is None else levels
    frequency = np.logspace(0, 7, 71) if frequency is None else frequency
    blocks = []
    for level in levels:
        size = np.ones_like(frequency)
        output = vdd / 2 if out_of is None else out_of(level)
        leaks = [np.asarray(leak(frequency), dtype=complex) * size for leak in leaks_of(level)]
        responses = {"dm_gain": sign * one_pole(frequency, gain_db, ugf_hz), **dict(zip(("vdd_gain", "vss_gain", "cm_gain"), leaks))}
        for name, value in responses.items():
            if (level, name) in left_out:
                continue
            blocks.append({"frequency": frequency, name: value, "cm": level * size, "out_dc": output * size,
                           "iref": iref * size, "vdd_v": vdd * size})
    write(path, blocks)


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
OP_EXTRA_V = 0.405


def op(path, vdd, levels=None, **columns):
    """op.txt; columns maps out_follower, out_open, iref_follower, iref_open or vdd_v to a function of the level."""
    levels = np.append(grid.openloop_grid(vdd), OP_EXTRA_V) if levels is None else np.asarray(levels, dtype=float)
    makers = {"out_follower": lambda level: level, "out_open": lambda level: vdd / 2,
              "iref_follower": lambda level: 2e-6, "iref_open": lambda level: 2e-6, "vdd_v": lambda level: vdd}
    makers.update(columns)
    write(path, [[("level", levels)] + [(name, np.array([make(level) for level in levels])) for name, make in makers.items()]])


def transition_levels(vdd):
    """0 V to VDD in 10 mV steps, VDD the last."""
    return np.append(0.01 * np.arange(int(round(vdd / 0.01))), vdd)


def transition(path, vdd, share_of, levels=None, tail_of=None, out_of=None, tops=(21e-6, 21e-6), sink_of=None):
    """transition.txt: the n pair carries share_of(level) of a 12 uA tail, out sits at mid-supply.

    tail_of and out_of replace the tail current and out as functions of the level. Each top source
    carries its entry of tops, and each sink half the p pair's share unless sink_of(level, side) says.
    """
    levels = transition_levels(vdd) if levels is None else np.asarray(levels, dtype=float)
    tail = np.array([12e-6 if tail_of is None else tail_of(level) for level in levels])
    output = np.array([vdd / 2 if out_of is None else out_of(level) for level in levels])
    share = np.array([share_of(level) for level in levels])
    sinks = [np.array([(1 - min(shared, 1.0)) * current / 2 if sink_of is None else sink_of(level, side)
                       for level, shared, current in zip(levels, share, tail)]) for side in (1, 2)]
    write(path, [[("cm", levels), ("out", output), ("i_n", share * tail), ("i_tail", tail),
                  ("i_bias", tail / 4), ("i_top1", np.full_like(levels, tops[0])),
                  ("i_top2", np.full_like(levels, tops[1])), ("i_sink1", sinks[0]), ("i_sink2", sinks[1]),
                  ("vdd_v", np.full_like(levels, vdd))]])


def headroom(path, vdd, devices, order=(0, 1, 2), levels=None, out_of=None, iref_of=None, loop=(2.3e-6, 2.2e-6)):
    """headroom.txt, one block a level, at 0 V, VDD / 2 and VDD unless levels are given.

    devices is {name: (type, [(id, vds, vdsat) at each level])}, type +1 for NMOS and -1 for PMOS,
    values in the netlist's frame. The blocks are written in the given order of the levels.
    """
    levels = (0.0, vdd / 2, vdd) if levels is None else levels
    blocks = []
    for index in order:
        level = levels[index]
        block = [("cm", [level]), ("out", [vdd / 2 if out_of is None else out_of(level)]),
                 ("iref", [2e-6 if iref_of is None else iref_of(level)]), ("loop_p", [loop[0]]),
                 ("loop_n", [loop[1]]), ("vdd_v", [vdd])]
        for name, (kind, points) in devices.items():
            current, vds, vdsat = points[index]
            block += [(f"{name}_id", [current]), (f"{name}_vds", [vds]), (f"{name}_vdsat", [vdsat]),
                      (f"{name}_type", [kind])]
        blocks.append(block)
    write(path, blocks)


def iq_cm(path, vdd, supply_of, levels=None, out_of=None, iref_of=None):
    """iq_cm.txt: supply current supply_of(level) with out at mid-supply and a 2 uA reference, in the deck's order.

    out_of and iref_of replace out and the reference current as functions of the level.
    """
    levels = iq_cm_levels(vdd) if levels is None else np.asarray(levels, dtype=float)
    columns = {"idd": supply_of, "out": out_of or (lambda level: vdd / 2), "iref": iref_of or (lambda level: 2e-6),
               "vdd_v": lambda level: vdd}
    write(path, [[("cm", levels)] + [(name, np.array([make(level) for level in levels])) for name, make in columns.items()]])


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

    # Round to 1 fs so that a corner on a grid point is written once, not twice.
    return np.unique(np.round(np.concatenate([np.arange(0, stop + step / 2, step), corners]), 15))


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


WAKE_EDGE_S = 30e-6


def wake(path, vdd, mid, low, enable=None, offsets=None, iref=None, ripple=None, start=20e-6, stop=70e-6, step_s=10e-9):
    """wake.txt: en rises at 30 us and each follower (mid, low) settles as (initial, constant) onto its input.

    offsets and iref are per follower, ripple is (volts, hertz) added to both outputs.
    """
    levels = {"mid": vdd / 2, "low": grid.EDGE_V}
    settles = {"mid": mid, "low": low}
    offsets = {} if offsets is None else offsets
    iref = {} if iref is None else iref
    time = sample_times(stop, step_s, (WAKE_EDGE_S,))
    time = time[time >= start]
    enable = [(0, 0), (WAKE_EDGE_S, 0), (WAKE_EDGE_S + EDGE_S, vdd)] if enable is None else enable
    edge = WAKE_EDGE_S + EDGE_S / 2
    block = {"time": time, "enable": pwl(time, enable)}
    for name, level in levels.items():
        source = pwl(time, [(0, 0), (10e-6, level), (1, level)])
        initial, constant = settles[name]
        output = exponential(time, edge, initial, level + offsets.get(name, 0.0), constant)
        if ripple is not None:
            output = output + ripple[0] * np.cos(2 * np.pi * ripple[1] * time)
        block.update({f"in_{name}": source, f"out_{name}": output,
                      f"iref_{name}": np.where(time < edge, 0.0, iref.get(name, 2e-6))})
    write(path, [block])


def mode_cases(vdd):
    """(en corners, input level, last rising edge) of each follower of modes.sp."""
    toggled = [(0, 0), (EDGE_S, vdd), (30e-6, vdd), (30e-6 + EDGE_S, 0), (45e-6, 0), (45e-6 + EDGE_S, vdd)]
    rise = 45e-6 + EDGE_S / 2

    # The ramp case's en steps to VDD / 2, half its final level, so it crosses at the top of the step.
    return {"toggle_low": (toggled, grid.EDGE_V, rise),
            "toggle_high": (toggled, vdd - grid.EDGE_V, rise),
            "late": ([(0, 0), (45e-6, 0), (45e-6 + EDGE_S, vdd)], vdd / 2, rise),
            "ramp": ([(0, 0), (5e-6, 0), (5e-6 + EDGE_S, vdd / 2), (10e-6, vdd)], vdd / 2, 5e-6 + EDGE_S)}


def modes(path, vdd, settles, enables=None, offsets=None, iref=None, stop=80e-6, step_s=20e-9):
    """modes.txt: after its last rising en edge each case settles as (initial, constant) onto its input.

    Before that edge out follows the input while en is high and sits at mid-supply, where the load holds it,
    while en is low. enables replaces a case's en corners, offsets and iref are per case.
    """
    enables = {} if enables is None else enables
    offsets = {} if offsets is None else offsets
    iref = {} if iref is None else iref
    time = sample_times(stop, step_s, (0.0, 5e-6, 30e-6, 45e-6))
    supply = ramp_supply(time, vdd)
    columns = [("time", time), ("supply", supply)]
    for name, (corners, level, edge) in mode_cases(vdd).items():
        enable = pwl(time, enables.get(name, corners))
        source = pwl(time, [(0, 0), (10e-6, level), (1, level)])
        before = np.where(pwl(time, corners) > supply / 2, source, supply / 2)
        initial, constant = settles[name]
        output = np.where(time < edge, before, exponential(time, edge, initial, level + offsets.get(name, 0.0), constant))
        columns += [(f"en_{name}", enable), (f"in_{name}", source), (f"out_{name}", output),
                    (f"iref_{name}", np.full_like(time, iref.get(name, 2e-6)))]
    write(path, [columns])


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


def offset_levels(vdd):
    """0.1 V, mid-supply - 0.2 V, mid-supply, mid-supply + 0.2 V and VDD - 0.1 V, as offset.sp holds them."""
    return [0.1, vdd / 2 - 0.2, vdd / 2, vdd / 2 + 0.2, vdd - 0.1]


def offset(path, vdd, offsets, levels=None, **options):
    """offset.txt with one offset for each level, the first held to 30 us and each later one for 10 us."""
    levels = offset_levels(vdd) if levels is None else levels
    changes = tuple(30e-6 + 10e-6 * index for index in range(len(levels) - 1))
    held(path, vdd, levels, offsets, changes, changes[-1] + 10e-6, **options)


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
def noise_block(level, referred, sources, vdd=1.8, gain=1.0, frequency=None, iref=2e-6, out=None):
    """One input level's block of noise.txt as `wrdata all` writes it: the scale, then every vector sorted by name.

    referred and each part's density are numbers or functions of frequency. As in ngspice, a MOSFET (m.) is named
    onoise.M with parts onoise.M.PART, others onoise_R with onoise_R_PART.
    """
    frequency = np.logspace(-1, 7, 81) if frequency is None else np.asarray(frequency, dtype=float)

    def spread(value):
        return value(frequency) if callable(value) else value * np.ones_like(frequency)

    vectors = {"frequency": frequency, "inoise_spectrum": spread(referred), "onoise_spectrum": spread(referred) * gain,
               "cm": spread(level), "iref": spread(iref), "vdd_v": spread(vdd)}
    if out is not None:
        vectors["out_dc"] = spread(out)
    for device, parts in sources.items():
        joint = "." if device.startswith("m.") else "_"
        vectors[f"onoise{joint}{device}"] = np.sqrt(sum(spread(value) ** 2 for value in parts.values()))
        vectors.update({f"onoise{joint}{device}{joint}{part}": spread(value) for part, value in parts.items()})
    return [("frequency", frequency)] + sorted(vectors.items())


def noise(path, referred, sources, vdd=1.8, levels=None, **options):
    """noise.txt at each level, by default VDD / 2, 0.1 V and VDD - 0.1 V in the bench's order.

    Each later level's spectrum is 1% above the one before, since the post refuses two levels with one spectrum.
    """
    levels = (vdd / 2, grid.EDGE_V, vdd - grid.EDGE_V) if levels is None else levels

    def scaled(index):
        factor = 1 + index / 100
        return (lambda frequency: factor * referred(frequency)) if callable(referred) else factor * referred

    write(path, [noise_block(level, scaled(index), sources, vdd, **options) for index, level in enumerate(levels)])


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------
def model_block(path, vdd, gm_of, offset_of, r1=20e6, gm_low_share=0.6, itail=8e-6, levels=None, out_of=None,
                iref=2e-6, pins=(0.3, 0.2, 1.3, 0.5, 1.2)):
    """block.txt of the model bench: gm at 100 kHz, a lower one at 1 Hz, the gates' gain at 1 Hz."""
    levels = grid.openloop_grid(vdd) if levels is None else levels
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5])
    blocks = []
    for level in levels:
        size = np.ones_like(frequency)
        gm = gm_of(level)
        share = np.where(frequency < 1e3, gm_low_share, 1.0)
        output = vdd / 2 if out_of is None else out_of(level)
        fp, fn, gp, gn, iab = pins
        blocks.append([("frequency", frequency), ("gm", gm * share + 0j), ("av1", -gm * r1 * size + 0.01j),
                       ("cm", level * size), ("offset", offset_of(level) * size), ("out_dc", output * size),
                       ("in_dc", itail * level / vdd * size), ("ip_dc", itail * (1 - level / vdd) * size),
                       ("iref", iref * size), ("vdd_v", vdd * size), ("fp_dc", fp * size), ("fn_dc", fn * size),
                       ("gp_dc", gp * size), ("gn_dc", gn * size), ("iab_dc", iab * size)])
    write(path, blocks)


def miller(out_path, gate_path, rz, cc, c1, gm2, ro):
    """miller_out.txt and miller_gate.txt of a series Rz Cc branch, a gate load c1 and an output stage."""
    frequency = np.logspace(3, 7, 41)
    s = 2j * np.pi * frequency
    branch = s * cc / (1 + s * rz * cc)
    output = 1 / ro + branch
    write(out_path, [[("frequency", frequency), ("branch", branch), ("output", output)]])
    gate = s * c1 + branch
    write(gate_path, [[("frequency", frequency), ("gate", gate), ("drive", gm2 + s * 1e-15)]])


def overdriven(path, vdd, high, low, step_s=100e-9, stop=80e-6, constant=2e-6):
    """swing.txt of the model bench: out settles at high until 40 us, then at low."""
    time = np.arange(0, stop + step_s / 2, step_s)
    out = np.where(time < 40e-6, high - (high - vdd / 2) * np.exp(-time / constant),
                   low + (high - low) * np.exp(-(time - 40e-6) / constant))
    write(path, [{"time": time, "out": out, "vdd": np.full_like(time, vdd)}])


def follower_sine(path, amplitude, harmonics, fundamental=1e3, step_s=0.5e-6, stop=10e-3, offset=0.9):
    """thd.txt: a sine with the given harmonic amplitudes {order: volts}, uniformly sampled."""
    time = np.arange(0, stop + step_s / 2, step_s)
    out = offset + amplitude * np.sin(2 * np.pi * fundamental * time)
    for order, level in harmonics.items():
        out = out + level * np.sin(2 * np.pi * order * fundamental * time + 0.3 * order)
    write(path, [{"time": time, "out": out}])
