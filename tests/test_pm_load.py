# ----------------------------------------------------------------------------
# test_pm_load.py  Phase margin against load capacitance
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import generate
from meas import pm_load
from meas.wrdata import MeasureError


def write(folder, second_of, loads=pm_load.LOADS_PF, iref=2e-6, out=0.9):
    """One loop block a load; the second pole at second_of(load in pF)."""
    frequency = generate.frequencies()
    blocks = []
    for load in loads:
        loop = generate.many_pole(frequency, 90.0, (95.0, second_of(load), 60e6))
        blocks.append([("frequency", frequency), ("loop", loop), ("cload_f", np.full(frequency.size, load * 1e-12)),
                       ("out_dc", np.full(frequency.size, out)),
                       ("iref", np.full(frequency.size, iref)), ("vdd_v", np.full(frequency.size, 1.8))])
    generate.write(folder / pm_load.DATA, blocks)


def falling(load):
    return 6e6 * 10 / load


def rising(load):
    return 6e6 * load / 1000


@pytest.mark.parametrize("second_of, worst", [(falling, 1000), (rising, 10)])
def test_margin_each_load_and_least_either_end(tmp_path, second_of, worst):
    write(tmp_path, second_of)
    found = pm_load.measure(tmp_path)
    for load in pm_load.LOADS_PF:
        expected = generate.margins(90.0, (95.0, second_of(load), 60e6))[1]
        assert found[f"pm_{load}p_deg"] == pytest.approx(expected, abs=0.2)
    assert found["cload_pm_min_pf"] == pytest.approx(worst)
    assert found["pm_min_deg"] == pytest.approx(min(found[f"pm_{load}p_deg"] for load in pm_load.LOADS_PF))


@pytest.mark.parametrize("change, reason", [
    ({"loads": (10, 22, 47, 100, 220, 470)}, "not 10"),
    ({"loads": (10, 22, 47, 100, 220, 1000, 470)}, "not 10"),
    ({"iref": 0.1e-6}, "outside"),
    ({"out": 0.88}, "not at mid-supply"),
    ({"out": 0.1}, "not at mid-supply"),
])
def test_refused(tmp_path, change, reason):
    write(tmp_path, falling, **change)
    with pytest.raises(MeasureError, match=reason):
        pm_load.measure(tmp_path)


def test_missing_and_garbled(tmp_path, run_post):
    with pytest.raises(MeasureError, match="no such file"):
        pm_load.measure(tmp_path)
    (tmp_path / pm_load.DATA).write_text(" frequency loop loop cload_f\n 1 2\n")
    code, found, out, _ = run_post(pm_load, tmp_path)
    assert code == 1 and out == ""
