# ----------------------------------------------------------------------------
# g2_model.py  Gain-of-two bandwidth of the model against transistors
# ----------------------------------------------------------------------------
import numpy as np

from meas import g2_bandwidth, model
from meas.startup import check_band
from meas.wrdata import MeasureError, column, read_table

MODEL_DECK = model.DECKS / "g2_bandwidth.sp"
TRANSISTOR_DECK = model.ROOT / "benches" / "g2" / "bandwidth.sp"


def bandwidth(path, reference=True):
    """(-3 dB frequency in Hz, low-frequency gain) of a bandwidth.txt, out at mid-supply.

    reference=False takes a table with no reference current, as the
    behavioural model writes.
    """
    table = read_table(path)
    frequency = column(table, "frequency", path)
    gain = column(table, "gain.re", path) + 1j * column(table, "gain.im", path)
    vdd, output = (float(np.median(column(table, name, path))) for name in ("vdd_v", "out_dc"))
    if reference:
        check_band(float(np.median(column(table, "iref", path))), str(path))
    if abs(output - vdd / 2) > g2_bandwidth.SERVO_TOLERANCE_V:
        raise MeasureError(f"{path}: out sits at {output:.4g} V, not at mid-supply")
    try:
        corner, low, _ = g2_bandwidth.corner_frequency(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return corner, low


def bandwidth_error(model_hz, transistors_hz):
    """|BW_model / BW_transistors - 1| in percent."""
    if not model_hz > 0 or not transistors_hz > 0:
        raise MeasureError(f"bandwidths of {model_hz:.4g} Hz and {transistors_hz:.4g} Hz cannot be compared")
    return abs(model_hz / transistors_hz - 1) * 100


def bench(folder, header, netlist):
    parameters, osdi = model.characterise(folder, header, netlist)

    run = folder / "model_g2"
    run.mkdir(exist_ok=True)
    (run / "model.inc").write_text(model.model_card(parameters))
    model.run_deck(MODEL_DECK, run, header=header, netlist=netlist, osdi=osdi)
    model_hz, model_gain = bandwidth(run / g2_bandwidth.DATA, reference=False)

    model.run_deck(TRANSISTOR_DECK, folder / "transistors_g2", header=header, netlist=netlist)
    transistors_hz, transistors_gain = bandwidth(folder / "transistors_g2" / g2_bandwidth.DATA)

    return {
        "bw_error_pct": bandwidth_error(model_hz, transistors_hz),
        "bw_model_mhz": model_hz / 1e6,
        "bw_transistors_mhz": transistors_hz / 1e6,
        "gain_model": model_gain,
        "gain_transistors": transistors_gain,
    }


def main():
    model.command_main(bench, "g2_model")


if __name__ == "__main__":
    main()
