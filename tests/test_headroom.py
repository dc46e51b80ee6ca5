# ----------------------------------------------------------------------------
# test_headroom.py  Signal-path headroom at three input levels
# ----------------------------------------------------------------------------
import itertools

import pytest

from cases import generate
from meas import headroom
from meas.wrdata import MeasureError

VDD = 1.8
NMOS, PMOS = 1, -1


def device(kind, currents, margins, vdsat):
    """(type, points) of a device with the given |id| and margin at each level, in the netlist's frame."""
    points = [(kind * abs(current), kind * (margin + vdsat), kind * vdsat) for current, margin in zip(currents, margins)]
    return kind, points


# Levels in order 0 V, VDD / 2, VDD. The n tail carries pA at 0 V with its
# Vds under its Vdsat, and the least margin is the mirror's at 0 V.
KNOWN = {
    "xm1p": device(PMOS, (7.1e-6, 2e-11, 2e-11), (0.2954, -0.02, -0.02), 0.050),
    "xmb5": device(NMOS, (2e-11, 14.1e-6, 14.3e-6), (-0.0305, 0.2898, 1.0695), 0.039),
    "xmcp2": device(PMOS, (14.3e-6, 13.1e-6, 13.0e-6), (0.2434, 0.3073, 0.3126), 0.098),
    "xmmn2": device(NMOS, (21.4e-6, 14.2e-6, 14.1e-6), (0.0553, 0.1247, 0.1280), 0.123),
    "xmp": device(PMOS, (29.6e-6, 45.5e-6, 46.7e-6), (0.7301, 0.6956, 0.6933), 0.170),
    "xmabp": device(PMOS, (5.26e-6, 2.71e-6, 2.60e-6), (0.5199, 0.4575, 0.4531), 0.077),
    "xmabn": device(NMOS, (9.08e-6, 4.65e-6, 4.41e-6), (0.4783, 0.4226, 0.4188), 0.119),
}


def write(folder, devices=KNOWN, **options):
    generate.headroom(folder / headroom.DATA, VDD, devices, **options)


def with_device(name, kind, currents, margins, vdsat=0.1):
    devices = dict(KNOWN)
    devices[name] = device(kind, currents, margins, vdsat)
    return devices


def assert_refused(run_post, folder, words):
    code, found, _, err = run_post(headroom, folder)
    assert code == 1 and not found, err
    assert words in err


# ----------------------------------------------------------------------------
# Known tables
# ----------------------------------------------------------------------------
def test_known_table(tmp_path, run_post):
    write(tmp_path)
    code, found, out, _ = run_post(headroom, tmp_path)
    assert code == 0
    assert found["headroom_v"] == pytest.approx(0.0553, abs=1e-9)
    assert found["headroom_low_v"] == pytest.approx(0.0553, abs=1e-9)
    assert found["headroom_mid_v"] == pytest.approx(0.1247, abs=1e-9)
    assert found["headroom_high_v"] == pytest.approx(0.1280, abs=1e-9)
    assert "least margin 55.3 mV: xmmn2 at 0 V" in out
    assert "skipped at 0 V: xmb5\n" in out
    assert "skipped at 0.9 V: xm1p\n" in out
    assert "skipped at 1.8 V: xm1p\n" in out


def test_currents_at_each_level(tmp_path):
    write(tmp_path, loop=(2.34e-6, -2.28e-6))
    found = headroom.measure(tmp_path)
    assert [found[f"idle_{level}_ua"] for level in ("cm0", "mid", "vdd")] == pytest.approx([29.6, 45.5, 46.7])
    assert [found[f"control_{level}_ua"] for level in ("cm0", "mid", "vdd")] == pytest.approx([14.34, 7.36, 7.01])
    assert [found[f"loop_p_{level}_ua"] for level in ("cm0", "mid", "vdd")] == pytest.approx([2.34] * 3)
    assert [found[f"loop_n_{level}_ua"] for level in ("cm0", "mid", "vdd")] == pytest.approx([2.28] * 3)


def test_idle_ratio_and_control_split(tmp_path):
    found = headroom.measure(write(tmp_path) or tmp_path)
    assert [found[f"control_p_{level}_ua"] for level in ("cm0", "mid", "vdd")] == pytest.approx([5.26, 2.71, 2.60])
    assert [found[f"control_n_{level}_ua"] for level in ("cm0", "mid", "vdd")] == pytest.approx([9.08, 4.65, 4.41])
    assert found["idle_ratio"] == pytest.approx(46.7 / 29.6)
    assert found["control_split"] == pytest.approx(9.08 / 5.26)


@pytest.mark.parametrize("larger", ["xmabp", "xmabn"])
def test_control_split_takes_either_half_as_the_larger(tmp_path, larger):
    smaller = "xmabn" if larger == "xmabp" else "xmabp"
    devices = dict(KNOWN)
    devices[larger] = device(PMOS if larger == "xmabp" else NMOS, (9e-6, 6e-6, 6e-6), (0.4, 0.4, 0.4), 0.1)
    devices[smaller] = device(PMOS if smaller == "xmabp" else NMOS, (3e-6, 5e-6, 6e-6), (0.4, 0.4, 0.4), 0.1)
    write(tmp_path, devices)
    assert headroom.measure(tmp_path)["control_split"] == pytest.approx(3.0)


def test_every_figure_is_printed(tmp_path, run_post):
    write(tmp_path)
    code, found, _, _ = run_post(headroom, tmp_path)
    levels = ("cm0", "mid", "vdd")
    expected = {"headroom_v", "headroom_low_v", "headroom_mid_v", "headroom_high_v"}
    expected |= {f"{stem}_{level}_ua" for stem in ("idle", "loop_p", "loop_n", "control", "control_p", "control_n")
                 for level in levels}
    expected |= {"idle_ratio", "control_split"}
    assert code == 0 and set(found) == expected


@pytest.mark.parametrize("vds, vdsat, expected", [(-0.20, -0.15, 0.05), (-0.16, 0.12, 0.04), (0.02, -0.04, -0.06)],
                         ids=["negative vds and vdsat", "positive vdsat", "drain above source"])
def test_pmos_margin_takes_signs(tmp_path, vds, vdsat, expected):
    devices = dict(KNOWN)
    devices["xmcp2"] = (PMOS, [(-14e-6, vds, vdsat)] * 3)
    write(tmp_path, devices)
    found = headroom.measure(tmp_path)
    assert found["headroom_v"] == pytest.approx(expected, abs=1e-9)
    assert found["headroom_mid_v"] == pytest.approx(expected, abs=1e-9)


def test_nmos_margin(tmp_path):
    devices = dict(KNOWN)
    devices["xmcn2"] = (NMOS, [(14e-6, 0.11, 0.08)] * 3)
    write(tmp_path, devices)
    assert headroom.measure(tmp_path)["headroom_v"] == pytest.approx(0.03, abs=1e-9)


# ----------------------------------------------------------------------------
# Devices that carry little current
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("share, judged", [(0.09, False), (0.11, True)])
def test_device_under_a_tenth_of_its_current_is_skipped(tmp_path, run_post, share, judged):
    devices = with_device("xmb5", NMOS, (share * 14.3e-6, 14.1e-6, 14.3e-6), (-0.0305, 0.2898, 1.0695), 0.039)
    write(tmp_path, devices)
    code, found, out, _ = run_post(headroom, tmp_path)
    assert code == 0
    if judged:
        assert found["headroom_v"] == pytest.approx(-0.0305, abs=1e-9)
        assert "least margin -30.5 mV: xmb5 at 0 V" in out
        assert "skipped at 0 V: none" in out
    else:
        assert found["headroom_v"] == pytest.approx(0.0553, abs=1e-9)
        assert "skipped at 0 V: xmb5\n" in out


def test_share_is_taken_against_the_largest_level(tmp_path):
    # 1.5 uA is 10.7% of 14 uA at mid-supply but 3% of 50 uA at VDD
    devices = with_device("xmb5", NMOS, (1.5e-6, 14e-6, 50e-6), (-0.04, 0.29, 1.07), 0.039)
    write(tmp_path, devices)
    assert headroom.measure(tmp_path)["headroom_low_v"] == pytest.approx(0.0553, abs=1e-9)


# ----------------------------------------------------------------------------
# Worst over devices and levels, in any order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
@pytest.mark.parametrize("reverse", [False, True], ids=["deck order", "reversed devices"])
def test_worst_does_not_depend_on_order(tmp_path, run_post, order, reverse):
    devices = dict(reversed(KNOWN.items())) if reverse else KNOWN
    write(tmp_path, devices, order=order)
    code, found, out, _ = run_post(headroom, tmp_path)
    assert code == 0
    assert found["headroom_v"] == pytest.approx(0.0553, abs=1e-9)
    assert found["headroom_mid_v"] == pytest.approx(0.1247, abs=1e-9)
    assert found["idle_vdd_ua"] == pytest.approx(46.7)
    assert "least margin 55.3 mV: xmmn2 at 0 V" in out


@pytest.mark.parametrize("reverse", [False, True], ids=["deck order", "reversed devices"])
@pytest.mark.parametrize("mirror, cascode, worst", [(0.041, 0.043, "xmmn2"), (0.043, 0.041, "xmcp2")])
def test_worst_of_two_close_devices(tmp_path, run_post, reverse, mirror, cascode, worst):
    devices = dict(KNOWN)
    devices["xmmn2"] = device(NMOS, (21.4e-6, 14.2e-6, 14.1e-6), (0.30, 0.31, mirror), 0.123)
    devices["xmcp2"] = device(PMOS, (14.3e-6, 13.1e-6, 13.0e-6), (0.30, cascode, 0.31), 0.098)
    if reverse:
        devices = dict(reversed(devices.items()))
    write(tmp_path, devices)
    code, found, out, _ = run_post(headroom, tmp_path)
    assert code == 0
    assert found["headroom_v"] == pytest.approx(0.041, abs=1e-9)
    level = "1.8 V" if worst == "xmmn2" else "0.9 V"
    assert f"least margin 41.0 mV: {worst} at {level}" in out
    assert found["headroom_mid_v"] == pytest.approx(cascode, abs=1e-9)
    assert found["headroom_high_v"] == pytest.approx(mirror, abs=1e-9)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_missing_file_is_refused(tmp_path, run_post):
    assert_refused(run_post, tmp_path, "no such file")


@pytest.mark.parametrize("column, words", [("xmcp2_vdsat", "no column xmcp2_vdsat"), ("iref", "no column iref"),
                                           ("xmp_id", "no column xmp_id"), ("vdd_v", "no column vdd_v")])
def test_missing_column_is_refused(tmp_path, run_post, column, words):
    path = tmp_path / headroom.DATA
    write(tmp_path)
    lines = path.read_text().splitlines()
    place = lines[0].split().index(column)
    lines = [" ".join(word for index, word in enumerate(line.split()) if index != place) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_post, tmp_path, words)


@pytest.mark.parametrize("missing", ["xmp", "xmabn"])
def test_missing_current_device_is_refused(tmp_path, run_post, missing):
    write(tmp_path, {name: value for name, value in KNOWN.items() if name != missing})
    assert_refused(run_post, tmp_path, f"no device {missing}")


@pytest.mark.parametrize("levels, order, words", [
    ((0.0, 0.9, 1.8), (0, 1), "0 operating points at 1.8 V"),
    ((0.0, 0.9, 0.9), (0, 1, 2), "2 operating points at 0.9 V"),
    ((0.0, 0.9, 1.7), (0, 1, 2), "0 operating points at 1.8 V"),
    ((0.1, 0.9, 1.8), (0, 1, 2), "0 operating points at 0 V"),
], ids=["missing", "doubled", "another top", "another bottom"])
def test_wrong_levels_are_refused(tmp_path, run_post, levels, order, words):
    write(tmp_path, order=order, levels=levels)
    assert_refused(run_post, tmp_path, words)


def test_extra_level_is_refused(tmp_path, run_post):
    devices = {name: (kind, points + points[:1]) for name, (kind, points) in KNOWN.items()}
    write(tmp_path, devices, order=(0, 1, 2, 3), levels=(0.0, 0.9, 1.8, 0.5))
    assert_refused(run_post, tmp_path, "4 operating points, where three were expected")


@pytest.mark.parametrize("error, refused", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_out_off_mid_supply_is_refused(tmp_path, run_post, error, refused):
    write(tmp_path, out_of=lambda level: VDD / 2 + (error if level == VDD else 0))
    code, found, _, err = run_post(headroom, tmp_path)
    if refused:
        assert code == 1 and not found and "out sat at" in err
    else:
        assert code == 0 and found["headroom_v"] == pytest.approx(0.0553, abs=1e-9)


@pytest.mark.parametrize("current, refused", [(0.9e-6, True), (4.1e-6, True), (-2e-6, True), (1.1e-6, False)])
def test_reference_outside_its_band_is_refused(tmp_path, run_post, current, refused):
    write(tmp_path, iref_of=lambda level: current if level == VDD / 2 else 2e-6)
    code, found, _, err = run_post(headroom, tmp_path)
    if refused:
        assert code == 1 and not found and "reference current" in err
    else:
        assert code == 0


def test_device_without_current_is_refused(tmp_path, run_post):
    write(tmp_path, with_device("xmcn2", NMOS, (0.0, 0.0, 0.0), (0.3, 0.3, 0.3)))
    assert_refused(run_post, tmp_path, "device xmcn2 carries no current at any level")


def test_device_with_leakage_alone_is_refused(tmp_path, run_post):
    write(tmp_path, with_device("xmcn2", NMOS, (2e-12, 5e-9, 3e-11), (0.3, 0.3, 0.3)))
    assert_refused(run_post, tmp_path, "device xmcn2 carries no current at any level")


def test_device_written_twice_is_refused(tmp_path, run_post):
    path = tmp_path / headroom.DATA
    write(tmp_path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    extra = [names.index(f"xmcp2_{quantity}") for quantity in headroom.QUANTITIES]
    lines = [line + " " + " ".join(line.split()[index] for index in extra) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_post, tmp_path, "neither a device quantity nor a known column")


def test_type_other_than_one_is_refused(tmp_path, run_post):
    devices = dict(KNOWN)
    devices["xmcp2"] = (-2, KNOWN["xmcp2"][1])
    write(tmp_path, devices)
    assert_refused(run_post, tmp_path, "type other than +1 or -1")


def test_supplies_that_disagree_are_refused(tmp_path, run_post):
    path = tmp_path / headroom.DATA
    write(tmp_path)
    text = path.read_text().splitlines()
    text[-1] = text[-1].replace("1.8000000000e+00", "1.8100000000e+00")
    path.write_text("\n".join(text) + "\n")
    assert_refused(run_post, tmp_path, "disagree on VDD")


def _cut_half(lines):
    lines[-1] = lines[-1][: len(lines[-1]) // 2]
    return lines


DAMAGE = {
    "stray text": lambda lines: lines[:3] + ["Error: no such vector xmcp2_vds"] + lines[3:],
    "word in a row": lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[5], "nan(ind)")] + lines[4:],
    "short row": lambda lines: lines[:3] + [" ".join(lines[3].split()[:-2])] + lines[4:],
    "last row cut": _cut_half,
    "last block header alone": lambda lines: lines[:-1],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_garbled_or_truncated_file_is_refused(tmp_path, run_post, damage):
    path = tmp_path / headroom.DATA
    write(tmp_path)
    lines = DAMAGE[damage](path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    code, found, _, _ = run_post(headroom, tmp_path)
    assert code == 1 and not found
