# ----------------------------------------------------------------------------
# signals.py  Crossings, settling and held levels of sampled signals
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas.wrdata import MeasureError


def crossing(x, y, level, start=None, rising=None):
    """First x at or after start where y passes level, linearly interpolated.

    rising=True takes upward passes only, False downward ones, None either.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    first = 0 if start is None else int(np.searchsorted(x, start))
    above = y[first:] >= level
    for k in range(len(above) - 1):
        if above[k] == above[k + 1]:
            continue
        if rising is not None and above[k + 1] != rising:
            continue
        i = first + k
        share = (level - y[i]) / (y[i + 1] - y[i])
        return x[i] + share * (x[i + 1] - x[i])
    return None


def _log_axes(frequency, response):
    """log10 of frequency and of |response|, and the unwrapped phase in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency axis is not positive and rising")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("the response is exactly zero at some frequency")
    return np.log10(frequency), np.log10(magnitude), np.degrees(np.unwrap(np.angle(response)))


def unity_crossings(frequency, response):
    """Frequencies where |response| passes 1, interpolated on log scales, with the unwrapped phase there in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    log_f, log_m, phase = _log_axes(frequency, response)
    found = []
    for i in range(frequency.size - 1):
        if (log_m[i] >= 0) != (log_m[i + 1] >= 0):
            share = -log_m[i] / (log_m[i + 1] - log_m[i])
            found.append((10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i])), phase[i] + share * (phase[i + 1] - phase[i])))
    return found


def phase_crossings(frequency, response):
    """Frequencies where the unwrapped phase passes an odd multiple of 180 degrees, with |response| there.

    Phase is interpolated on a log frequency scale and magnitude on log scales.
    """
    log_f, log_m, phase = _log_axes(frequency, response)
    turns = (phase + 180) / 360
    found = []
    for i in range(turns.size - 1):
        low, high = sorted((turns[i], turns[i + 1]))
        for whole in range(math.floor(low) + 1, math.floor(high) + 1):
            share = (whole - turns[i]) / (turns[i + 1] - turns[i])
            found.append((10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i])), 10 ** (log_m[i] + share * (log_m[i + 1] - log_m[i]))))
    return found


def held_levels(time, value, least_duration, tolerance=1e-6):
    """(start, end, level) of each stretch where value stays within tolerance for least_duration or longer."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    found, begin = [], 0
    for i in range(1, time.size + 1):
        if i < time.size and abs(value[i] - value[begin]) <= tolerance:
            continue
        if time[i - 1] - time[begin] >= least_duration:
            found.append((time[begin], time[i - 1], float(np.mean(value[begin:i]))))
        begin = i
    return found


def check_rising(time, path):
    """Refuse a time axis with fewer than two samples or one that does not rise."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")


def window(time, value, start, end):
    """The samples of value with start <= time <= end; refused if there are fewer than two."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:.6g} s to {end:.6g} s")
    return time[inside], value[inside]


def mean_over(time, value, start, end):
    """Time-weighted mean of value from start to end."""
    time, value = window(time, value, start, end)
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def settling_time(time, value, final, tolerance, start, end):
    """Time from start until value stays within tolerance of final up to end."""
    time, value = window(time, value, start, end)
    error = np.abs(value - final) - tolerance
    if error[-1] > 0:
        raise MeasureError(f"the signal is still {error[-1] + tolerance:.3g} from its final value at {end:.6g} s")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    share = error[i] / (error[i] - error[i + 1])
    return float(time[i] + share * (time[i + 1] - time[i]) - start)
