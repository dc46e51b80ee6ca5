# ----------------------------------------------------------------------------
# test_wake.py  Wake from power-down measurement
# ----------------------------------------------------------------------------
import math

import pytest

from cases import generate
from meas import wake
from meas.wrdata import MeasureError

VDD = 1.8
DATA = "wake.txt"

# The mid follower is kicked 50 mV at wake, the low one starts from mid-supply,
# where the load holds it.
MID = (VDD / 2 - 0.05, 0.4e-6)
LOW = (VDD / 2, 0.25e-6)


def settle_us(initial, final, constant):
    return 1e6 * constant * math.log(abs(initial - final) / 1e-3)


def test_exponential_settling_from_the_en_edge(tmp_path):
    generate.wake(tmp_path / DATA, VDD, MID, LOW)
    found = wake.measure(tmp_path)
    assert found["wake_mid_us"] == pytest.approx(settle_us(0.85, 0.9, 0.4e-6), rel=2e-3)
    assert found["wake_low_us"] == pytest.approx(settle_us(0.9, 0.1, 0.25e-6), rel=2e-3)
    assert found["wake_us"] == pytest.approx(found["wake_low_us"])


@pytest.mark.parametrize("mid, low", [(0.6e-6, 0.2e-6), (0.2e-6, 0.6e-6)])
def test_worse_follower_either_way(tmp_path, mid, low):
    generate.wake(tmp_path / DATA, VDD, (0.85, mid), (0.9, low))
    found = wake.measure(tmp_path)
    assert found["wake_mid_us"] == pytest.approx(settle_us(0.85, 0.9, mid), rel=2e-3)
    assert found["wake_low_us"] == pytest.approx(settle_us(0.9, 0.1, low), rel=2e-3)
    assert found["wake_us"] == pytest.approx(max(found["wake_mid_us"], found["wake_low_us"]))


def test_settling_is_to_the_final_output_not_the_input(tmp_path):
    generate.wake(tmp_path / DATA, VDD, MID, LOW, offsets={"low": 0.008})
    found = wake.measure(tmp_path)
    assert found["wake_low_us"] == pytest.approx(settle_us(0.9, 0.108, 0.25e-6), rel=2e-3)


@pytest.mark.parametrize("options, reason", [
    ({"enable": [(0, 0), (30e-6, 0), (30.01e-6, VDD), (50e-6, VDD), (50.01e-6, 0)]}, "falls again"),
    ({"enable": [(0, 0)]}, "never rises"),
    ({"offsets": {"mid": -0.012}}, "mid follower ends"),
    ({"offsets": {"low": 0.012}}, "low follower ends"),
    ({"iref": {"mid": 0.8e-6}}, "outside"),
    ({"iref": {"low": 4.5e-6}}, "outside"),
    ({"ripple": (3e-3, 1e6)}, "still"),  # a 3 mV limit cycle never settles
])
def test_refused(tmp_path, options, reason):
    generate.wake(tmp_path / DATA, VDD, MID, LOW, **options)
    with pytest.raises(MeasureError, match=reason):
        wake.measure(tmp_path)


def test_missing_file_fails_and_prints_no_figure(tmp_path, run_post):
    code, found, out, err = run_post(wake, tmp_path)
    assert code == 1 and out == "" and "no such file" in err


def test_reference_out_of_band_prints_no_figure(tmp_path, run_post):
    generate.wake(tmp_path / DATA, VDD, MID, LOW, iref={"low": 0.8e-6})
    code, found, out, _ = run_post(wake, tmp_path)
    assert code == 1 and out == ""


def test_truncated_row_fails_and_prints_no_figure(tmp_path, run_post):
    path = tmp_path / DATA
    generate.wake(path, VDD, MID, LOW)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    code, found, out, _ = run_post(wake, tmp_path)
    assert code == 1 and out == ""


def test_good_table_prints_every_figure(tmp_path, run_post):
    generate.wake(tmp_path / DATA, VDD, MID, LOW)
    code, found, out, _ = run_post(wake, tmp_path)
    assert code == 0 and set(found) == {"wake_mid_us", "wake_low_us", "wake_us"}
