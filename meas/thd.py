# ----------------------------------------------------------------------------
# thd.py  Follower THD of the model, by FFT
# ----------------------------------------------------------------------------
import math

import numpy as np

from meas import model
from meas.wrdata import MeasureError, column, read_table

DATA = "thd.txt"
SPECTRUM = "thd_spectrum.csv"
FUNDAMENTAL_HZ = 1e3
AMPLITUDE_V = 0.7
PERIODS = 8
HARMONICS = 10
SPECTRUM_TOP_HZ = 20e3


def record(time, value, fundamental=FUNDAMENTAL_HZ, periods=PERIODS):
    """The last whole periods of a uniformly sampled record."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 16:
        raise MeasureError(f"the record holds {time.size} points")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise MeasureError("the record is not uniformly sampled")
    count = int(round(periods / fundamental / step[0]))
    if count > time.size:
        raise MeasureError(f"the record is shorter than {periods} periods of {fundamental:g} Hz")
    return value[-count:], step[0]


def spectrum(value, step):
    """Frequencies and single-sided amplitudes of a record of whole periods."""
    amplitude = np.abs(np.fft.rfft(value)) * 2 / value.size
    amplitude[0] /= 2
    return np.fft.rfftfreq(value.size, step), amplitude


def thd_dbc(frequency, amplitude, fundamental=FUNDAMENTAL_HZ, harmonics=HARMONICS):
    """THD in dBc over harmonics 2 to harmonics, from the bins that hold them."""
    bin_width = frequency[1] - frequency[0]

    def at(harmonic):
        index = int(round(harmonic * fundamental / bin_width))
        if index >= frequency.size or abs(frequency[index] - harmonic * fundamental) > 1e-6 * fundamental:
            raise MeasureError(f"harmonic {harmonic} of {fundamental:g} Hz falls on no bin")
        return amplitude[index]

    base = at(1)
    if base <= 0:
        raise MeasureError("the fundamental is absent")
    power = sum(at(harmonic) ** 2 for harmonic in range(2, harmonics + 1))
    if power <= 0:
        raise MeasureError("no harmonic power at all, so the record is not a simulated waveform")
    return 10 * math.log10(power / base**2), base


def measure_record(path, folder):
    table = read_table(path)
    value, step = record(column(table, "time", path), column(table, "out", path))
    frequency, amplitude = spectrum(value, step)
    distortion, base = thd_dbc(frequency, amplitude)
    if abs(base / AMPLITUDE_V - 1) > 0.05:
        raise MeasureError(f"{path}: the fundamental at out is {base:.4g} V, not near {AMPLITUDE_V:g} V")
    with open(folder / SPECTRUM, "w") as stream:
        stream.write("frequency_hz,level_dbc\n")
        for f, a in zip(frequency, amplitude):
            if 0 < f <= SPECTRUM_TOP_HZ:
                stream.write(f"{f:.6g},{20 * math.log10(max(a, 1e-300) / base):.6g}\n")
    return {"thd_dbc": distortion, "fundamental_v": base}


def bench(folder, header, netlist):
    parameters, osdi = model.characterise(folder, header, netlist)
    run = folder / "follower"
    run.mkdir(exist_ok=True)
    (run / "model.inc").write_text(model.model_card(parameters))
    model.run_deck(model.DECKS / "thd.sp", run, header=header, osdi=osdi)
    return measure_record(run / DATA, folder)


def main():
    model.command_main(bench, "thd")


if __name__ == "__main__":
    main()
