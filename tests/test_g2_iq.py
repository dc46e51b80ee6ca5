# ----------------------------------------------------------------------------
# test_g2_iq.py  Gain-of-two supply current at three output levels
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import generate
from meas import g2_iq
from meas.wrdata import MeasureError

VDD = 1.8
LEVELS = {"ref": VDD / 2, "low": 0.1, "high": VDD - 0.1}
CURRENTS = {"ref": 116e-6, "low": 89e-6, "high": 212e-6}


def write(folder, currents=CURRENTS, levels=LEVELS, start=20e-6, stop=70e-6, iref=2e-6, wobble=0.0):
    time = np.round(np.arange(start, stop + 25e-9, 50e-9), 15)
    ends = list(g2_iq.HOLD_ENDS_S.values())
    names = list(g2_iq.HOLD_ENDS_S)
    index = np.searchsorted(ends, time, side="left").clip(max=2)
    idd = np.array([currents[names[k]] for k in index])
    output = np.array([levels[names[k]] for k in index]) + wobble * np.sin(2 * np.pi * time / 1e-6)
    generate.write(folder / "iq.txt", [{"time": time, "idd": idd, "iref": np.full(time.size, iref),
                                        "out_v": output, "vdd_v": np.full(time.size, VDD)}])


def test_each_level(tmp_path):
    write(tmp_path)
    found = g2_iq.measure(tmp_path)
    for name, current in CURRENTS.items():
        assert found[f"idd_{name}_ua"] == pytest.approx(current * 1e6, rel=1e-6)


def test_levels_not_swapped(tmp_path):
    write(tmp_path, currents={"ref": 100e-6, "low": 50e-6, "high": 200e-6})
    found = g2_iq.measure(tmp_path)
    assert (found["idd_low_ua"], found["idd_ref_ua"], found["idd_high_ua"]) == pytest.approx((50, 100, 200))


@pytest.mark.parametrize("change, reason", [
    ({"levels": {"ref": VDD / 2, "low": 0.2, "high": VDD - 0.1}}, "not held"),
    ({"levels": {"ref": VDD / 2, "low": 0.1, "high": VDD / 2}}, "not held"),
    ({"wobble": 2e-3}, "not held"),
    ({"stop": 60e-6}, "not"),
    ({"start": 27e-6}, "not"),
    ({"iref": 5e-6}, "outside"),
])
def test_refused(tmp_path, change, reason):
    write(tmp_path, **change)
    with pytest.raises(MeasureError, match=reason):
        g2_iq.measure(tmp_path)


def test_missing_and_garbled(tmp_path, run_post):
    with pytest.raises(MeasureError, match="no such file"):
        g2_iq.measure(tmp_path)
    (tmp_path / "iq.txt").write_text(" time idd iref out_v vdd_v\n 2e-5 1e-4 2e-6\n")
    code, found, out, _ = run_post(g2_iq, tmp_path)
    assert code == 1 and out == ""
