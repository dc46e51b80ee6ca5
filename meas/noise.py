# ----------------------------------------------------------------------------
# noise.py  Input-referred noise at three input levels
# ----------------------------------------------------------------------------
import numpy as np

from meas import grid
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_blocks

DATA = "noise.txt"
PLOT = "noise_spectrum.csv"
LISTING_HZ = 1e4
FIGURES = {"en_10k": 1e4, "en_1k": 1e3}
BAND_HZ = (0.5, 150.0)
LEVELS = ("low", "mid", "high")
FREQUENCY_TOLERANCE = 1e-6
LISTED = 10


def sources(table, index=0):
    """{device: output noise density at row index} for each device total, leaving out its parts.

    ngspice names a resistor's noise onoise_R and its parts onoise_R_thermal,
    but a BSIM4 device's onoise.M and onoise.M.id.
    """
    names = [name for name in table if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"]
    return {name[7:]: float(table[name][index]) for name in names
            if not any(other != name and name[len(other):len(other) + 1] in "_." and name.startswith(other) for other in names)}


def point(frequency, target, path):
    hits = np.nonzero(np.abs(frequency / target - 1) <= FREQUENCY_TOLERANCE)[0]
    if hits.size != 1:
        raise MeasureError(f"{path}: the noise sweep has no single point at {target:g} Hz")
    return int(hits[0])


def band_power(frequency, density, low, high):
    """Integral of density squared from low to high, in V^2.

    The power between two points is taken as a power law of frequency, a
    straight line in log-log, which integrates in closed form. A band edge
    between two points lies on that line.
    """
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover "
                           f"{low:g} Hz to {high:g} Hz")
    power = np.square(density)
    total = 0.0
    for index in range(frequency.size - 1):
        start, stop = max(frequency[index], low), min(frequency[index + 1], high)
        if start >= stop:
            continue
        base = frequency[index]
        slope = np.log(power[index + 1] / power[index]) / np.log(frequency[index + 1] / base)

        # ((stop/base)^u - (start/base)^u) / u with u = slope + 1, written to stay exact near 1/f
        exponent = slope + 1
        span = np.log(stop / start)
        growth = span if exponent == 0 else np.expm1(exponent * span) / exponent
        total += power[index] * base * np.exp(exponent * np.log(start / base)) * growth
    return float(total)


def spectrum(block, path):
    """(input level, VDD, frequency, input-referred density, output density) of one level's block."""
    frequency = column(block, "frequency" if "frequency" in block else "frequency.re", path)
    referred = column(block, "inoise_spectrum", path)
    total = column(block, "onoise_spectrum", path)
    level, vdd, iref = (float(np.median(column(block, name, path))) for name in ("cm", "vdd_v", "iref"))
    where = f"{path} at {level:.4g} V"
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{where}: the frequency axis is not positive and rising")
    check_band(iref, where)
    if not np.all(referred > 0) or not np.all(total > 0):
        raise MeasureError(f"{where}: the noise density is not positive at every point")
    return level, vdd, frequency, referred, total


def name_levels(levels, vdd, path):
    """{'low', 'mid', 'high'}: block index, for levels of exactly 0.1 V, VDD / 2 and VDD - 0.1 V."""
    targets = {"low": grid.EDGE_V, "mid": vdd / 2, "high": vdd - grid.EDGE_V}
    named = {}
    for name, target in targets.items():
        hits = [index for index, level in enumerate(levels) if abs(level - target) <= grid.TOLERANCE_V]
        if len(hits) != 1:
            raise MeasureError(f"{path}: {len(hits)} noise runs at {target:.4g} V, where one was expected")
        named[name] = hits[0]
    if len(levels) != len(named):
        raise MeasureError(f"{path}: {len(levels)} noise runs, where three were expected")
    return named


def measure(folder):
    path = folder / DATA
    blocks = read_blocks(path)
    runs = [spectrum(block, path) for block in blocks]
    supplies = np.array([run[1] for run in runs])
    if np.ptp(supplies) > grid.TOLERANCE_V:
        raise MeasureError(f"{path}: the runs disagree on VDD")
    named = name_levels([run[0] for run in runs], supplies[0], path)
    for first in range(len(runs)):
        for second in range(first + 1, len(runs)):
            if np.array_equal(runs[first][3], runs[second][3]):
                raise MeasureError(f"{path}: the runs at {runs[first][0]:.4g} V and {runs[second][0]:.4g} V hold the same "
                                   f"spectrum, so one of them is not its own")

    # each figure at each level, and the worst level
    figures = {}
    for stem, target in FIGURES.items():
        density = {name: 1e9 * float(runs[index][3][point(runs[index][2], target, path)])
                   for name, index in named.items()}
        worst = max(LEVELS, key=lambda name: density[name])
        figures[f"{stem}_nv"] = density[worst]
        figures.update({f"{stem}_{name}_nv": density[name] for name in LEVELS})
        figures[f"cm_{stem}_worst_v"] = runs[named[worst]][0]

    # integrated over the ECG band at each level, and the worst level
    band = {}
    for name, index in named.items():
        try:
            band[name] = 1e6 * np.sqrt(band_power(runs[index][2], runs[index][3], *BAND_HZ))
        except MeasureError as error:
            raise MeasureError(f"{path} at {runs[index][0]:.4g} V: {error}") from None
    figures.update({f"en_band_{name}_uv": band[name] for name in LEVELS})
    figures["en_band_uv"] = max(band.values())

    # largest sources at the worst level, referred to the input
    worst = max(named.values(), key=lambda index: runs[index][3][point(runs[index][2], LISTING_HZ, path)])
    level, _, frequency, referred, total = runs[worst]
    listing = point(frequency, LISTING_HZ, path)
    parts = sources(blocks[worst], listing)
    if not parts:
        raise MeasureError(f"{path}: no device noise is listed")

    # datasheet curve at mid-supply
    _, _, curve_frequency, curve, _ = runs[named["mid"]]
    with open(folder / PLOT, "w") as plot:
        plot.write("frequency_hz,en_nv\n")
        for hertz, density in zip(curve_frequency, curve):
            plot.write(f"{hertz:.6g},{1e9 * density:.6g}\n")

    gain = total[listing] / referred[listing]
    print(f"Largest noise sources at {LISTING_HZ / 1e3:g} kHz and {level:.4g} V, referred to the input:")
    for device, density in sorted(parts.items(), key=lambda item: -item[1])[:LISTED]:
        print(f"  {device:<60s} {1e9 * density / gain:9.3f} nV/rtHz {100 * (density / total[listing]) ** 2:6.1f} %")
    return figures


if __name__ == "__main__":
    main(measure)
