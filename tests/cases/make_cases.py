# ----------------------------------------------------------------------------
# make_cases.py  Writes the wrdata cases of the measurement tests
# ----------------------------------------------------------------------------
from pathlib import Path

HERE = Path(__file__).parent
US = 1e-6
UA = 1e-6
NA = 1e-9


def piecewise(points, time):
    """Linear interpolation through (time, value) points, flat outside."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def grid(start, stop, step):
    count = round((stop - start) / step)
    return [start + k * step for k in range(count + 1)]


def write(name, names, rows):
    lines = [" " + " ".join(f"{word:<17}" for word in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# ---- startup ----------------------------------------------------------------

def startup(name, iref_points, istart_points, stop=40 * US):
    times = grid(0.0, stop, 0.1 * US)
    rows = [(t, piecewise(iref_points, t), piecewise(istart_points, t)) for t in times]
    write(name, ["time", "iref", "istart"], rows)


RELEASED = [(0, 0), (4 * US, 3 * UA), (9 * US, 3 * UA), (10 * US, 0.5 * NA)]

# Rises from 5 us to 15.05 us, so it enters the 2% band at 14.849 us,
# between two samples.
startup("startup_ramp.txt", [(5 * US, 0), (15.05 * US, 2 * UA)], RELEASED)

# Passes through the band at 3 us, leaves it, and enters for good at 16.8 us.
startup("startup_early_crossing.txt",
        [(2 * US, 0), (3 * US, 2 * UA), (6 * US, 2 * UA), (7 * US, 1 * UA),
         (12 * US, 1 * UA), (17 * US, 2 * UA)], RELEASED)

# Overshoots to 3 uA and falls back, entering the band from above at 17.6 us.
startup("startup_overshoot.txt", [(5 * US, 0), (8 * US, 3 * UA), (18 * US, 2 * UA)], RELEASED)

startup("startup_dead.txt", [(0, 1e-12)], [(0, 1e-15)])
startup("startup_stuck.txt", [(5 * US, 0), (15 * US, 3.2 * UA)], [(4 * US, 0), (9 * US, 1.6 * UA)])
startup("startup_high.txt", [(5 * US, 0), (15 * US, 4.5 * UA)], RELEASED)
startup("startup_negative.txt", [(5 * US, 0), (15 * US, -2 * UA)], RELEASED)
startup("startup_short.txt", [(5 * US, 0), (15 * US, 2 * UA)], RELEASED, stop=20 * US)

# Start-up device at 0.95% and 1.05% of a 2 uA reference.
startup("startup_leak_under.txt", [(5 * US, 0), (15 * US, 2 * UA)], [(9 * US, 3 * UA), (10 * US, 19 * NA)])
startup("startup_leak_over.txt", [(5 * US, 0), (15 * US, 2 * UA)], [(9 * US, 3 * UA), (10 * US, 21 * NA)])


# ---- iq ---------------------------------------------------------------------

def iq(name, times, idd, iref):
    write(name, ["time", "idd", "iref"], [(t, idd(t), iref(t)) for t in times])


WINDOW = grid(30 * US, 50 * US, 0.5 * US)

# 90 uA densely sampled up to 35 us, 110 uA sparsely sampled from 36 us on.
# The time average is 104.5 uA, the plain sample mean about 92.6 uA.
UNEQUAL = grid(30 * US, 35 * US, 0.05 * US) + grid(36 * US, 50 * US, 1 * US)
iq("iq_known.txt", UNEQUAL, lambda t: 90 * UA if t < 35.5 * US else 110 * UA, lambda t: 2 * UA)

iq("iq_low.txt", WINDOW, lambda t: 95 * UA, lambda t: 0.8 * UA)
iq("iq_high.txt", WINDOW, lambda t: 95 * UA, lambda t: 4.5 * UA)
iq("iq_dip_first.txt", WINDOW, lambda t: 95 * UA, lambda t: 0.9 * UA if t < 31 * US else 2 * UA)
iq("iq_dip_last.txt", WINDOW, lambda t: 95 * UA, lambda t: 0.9 * UA if t > 49 * US else 2 * UA)
iq("iq_negative.txt", WINDOW, lambda t: -95 * UA, lambda t: 2 * UA)
iq("iq_short.txt", grid(30 * US, 35 * US, 0.5 * US), lambda t: 95 * UA, lambda t: 2 * UA)
iq("iq_early.txt", grid(5 * US, 50 * US, 0.5 * US), lambda t: 95 * UA, lambda t: 2 * UA)


# ---- bias_block -------------------------------------------------------------

def block(name, columns, stop=40 * US):
    times = grid(0.0, stop, 0.1 * US)
    names = ["time"] + [column for column, _ in columns]
    write(name, names, [[t] + [piecewise(points, t) for _, points in columns] for t in times])


def settled(value):
    return [(5 * US, 0), (15 * US, value)]


FINALS = [("iref", settled(2.0 * UA)), ("istart", [(9 * US, 3 * UA), (10 * US, 5 * NA)]),
          ("ibt", settled(2.1 * UA)), ("ibs", settled(2.2 * UA)), ("iab", settled(2.3 * UA)),
          ("idd", settled(10.4 * UA))]
block("bias_block_known.txt", FINALS)
block("bias_block_no_idd.txt", FINALS[:-1])
block("bias_block_short.txt", FINALS, stop=20 * US)


# ---- pd_current -------------------------------------------------------------

def pd_current(name, times, idd, iref=lambda t: 0.0, enable=lambda t: 0.0):
    write(name, ["time", "idd", "iref", "enable"], [(t, idd(t), iref(t), enable(t)) for t in times])


PD_WINDOW = grid(50 * US, 80 * US, 0.5 * US)
pd_current("pd_current_flat.txt", PD_WINDOW, lambda t: 5 * NA)
pd_current("pd_current_negative.txt", PD_WINDOW, lambda t: -4 * NA)

# Rises from 0 to 10 nA across the window, sampled every 50 ns up to 55 us and
# every 1 us after. The time average is 5 nA, the plain sample mean about 1.9 nA.
PD_UNEQUAL = grid(50 * US, 55 * US, 0.05 * US) + grid(56 * US, 80 * US, 1 * US)
pd_current("pd_current_ramp.txt", PD_UNEQUAL, lambda t: piecewise([(50 * US, 0), (80 * US, 10 * NA)], t))

pd_current("pd_current_en_high.txt", PD_WINDOW, lambda t: 5 * NA, enable=lambda t: 60e-3)
pd_current("pd_current_reference_on.txt", PD_WINDOW, lambda t: 5 * NA, iref=lambda t: 2 * UA)
pd_current("pd_current_early.txt", grid(40 * US, 80 * US, 0.5 * US), lambda t: 5 * NA)
pd_current("pd_current_short.txt", grid(50 * US, 65 * US, 0.5 * US), lambda t: 5 * NA)


# ---- out_leakage ------------------------------------------------------------

FAR = [(60 * US, 0.1), (60.01 * US, 1.7)]


def out_leakage(name, low, high, far=FAR, gap=lambda t: 0.0, enable=lambda t: 0.0, start=38 * US, stop=100 * US):
    """The far end's step at 60 us kicks 1.6 mA through the load's capacitor, and
    the current settles from 50 nA before 40 us and from 40 nA at 62 us."""
    current = [(38 * US, 50 * NA), (40 * US, low), (60 * US, low), (60.01 * US, 1.6e-3), (62 * US, 40 * NA),
               (80 * US, high)]
    rows = []
    for t in grid(start, stop, 0.5 * US):
        held = piecewise(far, t)
        leak = low if t <= 60 * US else high
        rows.append((t, piecewise(current, t), held + 10e3 * leak + gap(t), held, enable(t)))
    write(name, ["time", "iout", "out", "far", "enable"], rows)


out_leakage("out_leakage_known.txt", 3 * NA, -7 * NA)
out_leakage("out_leakage_swapped.txt", -7 * NA, 3 * NA)
out_leakage("out_leakage_not_held.txt", 3 * NA, -7 * NA, gap=lambda t: -30e-3 if t > 60 * US else 0.0)
out_leakage("out_leakage_far_off.txt", 3 * NA, -7 * NA, far=[(60 * US, 0.2), (60.01 * US, 1.7)])
out_leakage("out_leakage_far_stuck.txt", 3 * NA, -7 * NA, far=[(0, 0.1)])
out_leakage("out_leakage_en_high.txt", 3 * NA, -7 * NA, enable=lambda t: 1.8 if t >= 90 * US else 0.0)
out_leakage("out_leakage_short.txt", 3 * NA, -7 * NA, stop=90 * US)
out_leakage("out_leakage_late.txt", 3 * NA, -7 * NA, start=45 * US)


# ---- garbled ----------------------------------------------------------------

text = (HERE / "startup_ramp.txt").read_text().splitlines()
text[200] = " 2.0000000000e-05  overflow"
(HERE / "startup_garbled.txt").write_text("\n".join(text) + "\n")

text = (HERE / "iq_known.txt").read_text().splitlines()
(HERE / "iq_garbled.txt").write_text("\n".join(text[:40]) + "\n 3.2e-05  9.5e-05\n")

text = (HERE / "pd_current_flat.txt").read_text().splitlines()
(HERE / "pd_current_garbled.txt").write_text("\n".join(text[:30]) + "\n 6.45e-05  5.0e-09  0.0\n")

text = (HERE / "out_leakage_known.txt").read_text().splitlines()
(HERE / "out_leakage_garbled.txt").write_text("\n".join(text[:90]) + "\n 8.25e-05  -7.0e-09  1.7\n")
