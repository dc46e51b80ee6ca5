# ----------------------------------------------------------------------------
# noise.py  Input-referred noise at 10 kHz and its largest sources
# ----------------------------------------------------------------------------
from meas.startup import check_band
from meas.wrdata import MeasureError, column, main, read_table

DATA = "noise.txt"
FREQUENCY_HZ = 1e4
LISTED = 10


def sources(table):
    """{device: output noise density} for each device total, leaving out its parts.

    ngspice names a resistor's noise onoise_R and its parts onoise_R_thermal,
    but a BSIM4 device's onoise.M and onoise.M.id.
    """
    names = [name for name in table if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"]
    return {name[7:]: float(table[name][0]) for name in names
            if not any(other != name and name[len(other):len(other) + 1] in "_." and name.startswith(other) for other in names)}


def measure(folder):
    path = folder / DATA
    table = read_table(path)
    frequency = column(table, "frequency" if "frequency" in table else "frequency.re", path)
    if frequency.size != 1 or abs(frequency[0] / FREQUENCY_HZ - 1) > 1e-6:
        raise MeasureError(f"{path}: the noise run is not at {FREQUENCY_HZ:g} Hz alone")
    check_band(float(column(table, "iref", path)[0]), path)
    referred = float(column(table, "inoise_spectrum", path)[0])
    total = float(column(table, "onoise_spectrum", path)[0])
    if not referred > 0 or not total > 0:
        raise MeasureError(f"{path}: the noise density is not positive")
    parts = sources(table)
    if not parts:
        raise MeasureError(f"{path}: no device noise is listed")

    # largest sources, referred to the input
    gain = total / referred
    print(f"Largest noise sources at {FREQUENCY_HZ / 1e3:g} kHz, referred to the input:")
    for device, density in sorted(parts.items(), key=lambda item: -item[1])[:LISTED]:
        print(f"  {device:<60s} {1e9 * density / gain:9.3f} nV/rtHz {100 * (density / total) ** 2:6.1f} %")
    return {"en_10k_nv": 1e9 * referred}


if __name__ == "__main__":
    main(measure)
