# ----------------------------------------------------------------------------
# noise.py  Input-referred noise spectrum and its largest sources
# ----------------------------------------------------------------------------
import numpy as np

from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

DATA = "noise.txt"
PLOT = "noise_spectrum.csv"
LISTING_HZ = 1e4
FIGURES = {"en_10k_nv": 1e4, "en_1k_nv": 1e3}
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


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    frequency = column(table, "frequency" if "frequency" in table else "frequency.re", path)
    referred = column(table, "inoise_spectrum", path)
    total = column(table, "onoise_spectrum", path)
    iref = column(table, "iref", path)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency axis is not positive and rising")
    check_band(float(np.median(iref)), path)
    if not np.all(referred > 0) or not np.all(total > 0):
        raise MeasureError(f"{path}: the noise density is not positive at every point")
    listing = point(frequency, LISTING_HZ, path)
    parts = sources(table, listing)
    if not parts:
        raise MeasureError(f"{path}: no device noise is listed")
    figures = {name: 1e9 * float(referred[point(frequency, target, path)]) for name, target in FIGURES.items()}

    with open(folder / PLOT, "w") as plot:
        plot.write("frequency_hz,en_nv\n")
        for hertz, density in zip(frequency, referred):
            plot.write(f"{hertz:.6g},{1e9 * density:.6g}\n")

    # largest sources, referred to the input
    gain = total[listing] / referred[listing]
    print(f"Largest noise sources at {LISTING_HZ / 1e3:g} kHz, referred to the input:")
    for device, density in sorted(parts.items(), key=lambda item: -item[1])[:LISTED]:
        print(f"  {device:<60s} {1e9 * density / gain:9.3f} nV/rtHz {100 * (density / total[listing]) ** 2:6.1f} %")
    return figures


if __name__ == "__main__":
    main(measure)
