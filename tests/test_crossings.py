# ----------------------------------------------------------------------------
# test_crossings.py  Tests of the range-crossing record
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from crossings import record
from crossings.record import (CONFIG, SCHEMATIC_CONFIG, OutputError, RecordError, Run, ViewError, bench_section,
                              benches, check_view, compose, configuration, find_part, head, parse, part, placeholder,
                              sim_command)

CASES = Path(__file__).parent / "cases"
BUFFER = ["bias_ref", "class_ab", "input_stage", "summing"]


def read(case):
    return (CASES / case).read_text()


# ---- good runs ----------------------------------------------------------------
def test_good_output_gives_printed_figures():
    run = parse("openloop", "ff_0c_1v98", read("crossings_openloop_good.txt"))
    assert run.failure == ""
    assert run.figures == {"ugf_min_mhz": "4.1474", "ugf_max_mhz": "4.5923", "ugf_spread": "0.10728",
                           "gain_min_db": "80.339", "gain_low_db": "80.339", "gain_high_db": "90.166",
                           "cm_ugf_min_v": "0", "cm_ugf_max_v": "1.98"}
    assert run.rows == ["row dc_gain, met on the schematic: 80.3392 dB (at least 65) at ff_0c_1v98",
                        "row ugf, met on the schematic: 4.1474 MHz (at least 1.5) at ff_0c_1v98",
                        "row ugf_spread, met on the schematic: 0.107284 (at most 0.4) at ff_0c_1v98"]
    assert run.schematic == ["bias_ref", "input_stage", "summing", "class_ab"]


def test_row_settings_are_kept():
    run = parse("swing", "ff_0c_1v98", read("crossings_swing_good.txt"))
    assert run.conditions == "vdd=1.62"
    assert run.figures["rail_gap_mv"] == "21.056"


def test_missed_row_is_no_failed_run():
    run = parse("iq", "ff_85c_1v98", read("crossings_iq_missed.txt"), code=1)
    assert run.failure == ""
    assert run.figures == {"idd_ua": "145.94", "iref_ua": "2.7099"}
    assert run.rows == ["row supply_current, missed on the schematic: 145.942 uA (at most 130) at ff_85c_1v98"]


# ---- failed runs --------------------------------------------------------------
@pytest.mark.parametrize("case, bench, crossing, code, reason", [
    ("crossings_input_block_layout_error.txt", "input_block", "ss_0c_1v62", 1,
     'ngspice: Error: RHS "1000 * (v(xin.tp) - v(pd1))" invalid, '
     'Error: RHS "1000 * (v(nd1) - v(xin.tn))" invalid and 8 more'),
    ("crossings_no_figure.txt", "nofig", "fs_0c_1v62", 0, "no line 'name = number' was printed"),
    ("crossings_follow_unjudged.txt", "follow", "ss_0c_1v62_rclow", 1,
     "row function_tt, not measured: error_max_mv is 0.3027 against at most 10 mV, so it seems not to be "
     'printed in mV; if it is right, give the [[bench]] as_printed = ["error_max_mv"]'),
    ("crossings_unknown_crossing.txt", "step", "ss_0c_1v26", 2,
     "SIGNOFF ERROR: there is no corner ss_0c_1v26; there are tt, ss_cold, ff_hot, ss_0c_1v62, ss_85c_1v62, "
     "ff_85c_1v62, ff_0c_1v98, ff_85c_1v98, sf_0c_1v62, fs_0c_1v62, sf_85c_1v98, fs_85c_1v98 and 2 more"),
])
def test_failed_run_keeps_its_reason(case, bench, crossing, code, reason):
    run = parse(bench, crossing, read(case), code=code)
    assert run.failure == reason
    assert run.figures == {}


@pytest.mark.parametrize("code", [1, 2, -9])
def test_exit_code_alone_fails_the_run(code):
    run = parse("openloop", "ff_0c_1v98", read("crossings_openloop_good.txt"), code=code)
    assert run.failure == f"signoff sim exited with {code}"
    assert run.figures == {}


def test_crash_with_no_output_is_failed():
    run = parse("step", "ss_0c_1v62", "", "Traceback (most recent call last):\n  ...\n", code=1)
    assert run.failure == "signoff sim exited with 1: Traceback (most recent call last):"


def test_failed_run_is_shown_as_failed():
    good = parse("iq", "ff_85c_1v98", read("crossings_iq_missed.txt"), code=1)
    bad = Run("iq", "fs_0c_1v62", failure="ngspice: Error: no convergence")
    text = bench_section("2.7", "iq", [good, bad])
    line = next(line for line in text.splitlines() if line.startswith("fs_0c_1v62"))
    assert line.split() == ["fs_0c_1v62", "failed", "failed"]
    assert "   fs_0c_1v62  ngspice: Error: no convergence" in text
    assert "145.94" in text


# ---- unreadable output --------------------------------------------------------
@pytest.mark.parametrize("case, bench, crossing", [
    ("crossings_openloop_truncated.txt", "openloop", "ff_0c_1v98"),
    ("crossings_openloop_garbled.txt", "openloop", "ff_0c_1v98"),
    ("crossings_openloop_stray_line.txt", "openloop", "ff_0c_1v98"),
    ("crossings_openloop_good.txt", "openloop", "ss_0c_1v62"),
    ("crossings_openloop_good.txt", "loopgain", "ff_0c_1v98"),
])
def test_unreadable_output_fails(case, bench, crossing):
    with pytest.raises(OutputError):
        parse(bench, crossing, read(case))


def test_silent_success_fails():
    with pytest.raises(OutputError):
        parse("openloop", "ff_0c_1v98", "\n", code=0)


# ---- view check ---------------------------------------------------------------
def test_schematic_view_takes_schematic_runs():
    run = parse("openloop", "ff_0c_1v98", read("crossings_openloop_good.txt"))
    run.used = BUFFER
    check_view("schematic", [run])
    with pytest.raises(ViewError):
        check_view("extracted", [run])


def test_schematic_view_refuses_a_layout():
    run = parse("input_block", "ss_0c_1v62", read("crossings_input_block_layout_error.txt"), code=1)
    run.used = ["class_ab", "input_stage", "summing"]
    check_view("extracted", [run])
    with pytest.raises(ViewError, match="layout of input_stage"):
        check_view("schematic", [run])


def transition_run():
    run = parse("transition", "fs_0c_1v62", read("crossings_transition_good.txt"))
    run.used = BUFFER
    return run


def extracted_run():
    run = parse("input_block", "ss_0c_1v62", read("crossings_input_block_layout_error.txt"), code=1)
    run.used = ["class_ab", "input_stage", "summing"]
    return run


def test_schematic_only_bench_is_taken_in_either_part():
    run = transition_run()
    assert run.figures["midband_clearance_v"] == "0.043785"
    check_view("schematic", [run])
    check_view("extracted", [run, extracted_run()])


def test_other_bench_on_the_schematic_is_refused_beside_it():
    openloop = parse("openloop", "ff_0c_1v98", read("crossings_openloop_good.txt"))
    openloop.used = BUFFER
    with pytest.raises(ViewError, match="openloop at ff_0c_1v98: ran on the schematic of input_stage"):
        check_view("extracted", [transition_run(), openloop, extracted_run()])


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_schematic_only_bench_on_a_layout_is_refused(view):
    run = Run("transition", "fs_0c_1v62", schematic=["bias_ref", "summing", "class_ab"], used=BUFFER)
    with pytest.raises(ViewError, match="transition at fs_0c_1v62: ran on the layout of input_stage"):
        check_view(view, [run, extracted_run()])


def test_schematic_only_bench_alone_is_no_extracted_part():
    with pytest.raises(ViewError, match="no run used the layout of input_stage"):
        check_view("extracted", [transition_run()])


def test_view_needs_the_netlists():
    run = parse("openloop", "ff_0c_1v98", read("crossings_openloop_good.txt"))
    with pytest.raises(ViewError):
        check_view("schematic", [run])


# ---- record parts -------------------------------------------------------------
def test_rewrite_keeps_the_other_part():
    old = read("crossings_record.rst")
    new_part = ".. begin part schematic\n\n2. Schematic\n============\n\nNew runs.\n\n.. end part schematic\n"
    text = compose(old, "schematic", "head\n\n", new_part)
    assert find_part(text, "extracted") == find_part(old, "extracted")
    assert find_part(old, "extracted") in text
    assert find_part(text, "schematic") == new_part
    assert "An older schematic part." not in text


def test_first_record_gets_both_parts():
    text = compose(None, "extracted", "head\n\n", placeholder("extracted"))
    assert find_part(text, "schematic") == placeholder("schematic")


def test_broken_record_is_not_overwritten():
    with pytest.raises(RecordError):
        compose(read("crossings_record_broken.rst"), "schematic", "head\n\n", placeholder("schematic"))


# ---- commands of each view ----------------------------------------------------
def test_schematic_view_asks_for_the_schematics():
    assert sim_command("noise", "ss_0c_1v62", "schematic")[-1] == "--schematic"
    assert "--schematic" not in sim_command("noise", "ss_0c_1v62", "extracted")


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_schematic_only_bench_asks_for_the_schematics(view):
    command = sim_command("transition", "fs_0c_1v62", view)
    assert command[2] == SCHEMATIC_CONFIG
    assert command[-1] == "--schematic"
    assert sim_command("noise", "fs_0c_1v62", view)[2] == CONFIG


def test_section_names_the_command_of_its_view():
    run = parse("iq", "ff_85c_1v98", read("crossings_iq_missed.txt"), code=1)
    assert "--corner C --schematic``" in bench_section("2.7", "iq", [run], "schematic")
    assert "iq --corner C``" in bench_section("3.7", "iq", [run], "extracted")


# ---- schematic-only benches in the record -------------------------------------
@pytest.mark.parametrize("view, number", [("schematic", "2.19"), ("extracted", "3.19")])
def test_schematic_only_section_says_so(view, number):
    text = " ".join(bench_section(number, "transition", [transition_run()], view).split())
    assert text.startswith(f"{number} transition ---")
    assert ("The transition bench is run on the schematic views in both parts of this record, not on the "
            "extracted input stage, because it reads device currents by name") in text
    assert "simulated the schematic of bias_ref, input_stage, summing and class_ab" in text
    assert f"``signoff sim {SCHEMATIC_CONFIG} transition --corner C --schematic``" in text
    assert "0.043785" in text


def test_extracted_part_names_its_schematic_runs():
    results = {"input_block": [extracted_run()], "transition": [transition_run()]}
    text = " ".join(part("extracted", results, "abc1234", 2, 1.0).split())
    assert "Every run of the transition bench used the schematic views" in text
    assert "3.2 transition" in text
    assert "used the schematic views" not in " ".join(part("schematic", results, "abc1234", 2, 1.0).split())


def test_head_names_the_schematic_configuration():
    text = " ".join(head(configuration()["corner"]).split())
    assert ("The transition and headroom benches run on the schematic views in both parts of this record, "
            f"from {SCHEMATIC_CONFIG}.") in text


def test_schematic_configuration_holds_the_crossings():
    assert configuration(SCHEMATIC_CONFIG)["include"] == "signoff/drago_rail_schematic.toml"
    assert configuration(SCHEMATIC_CONFIG)["corner"] == configuration(CONFIG)["corner"]
    assert len(configuration(CONFIG)["corner"]) == 11
    assert benches()[-2:] == ["transition", "headroom"]


def test_corners_apart_stop_the_run(monkeypatch):
    corners = configuration()["corner"]

    def moved(config=CONFIG):
        return {"name": "x", "corner": corners[:-1] if config == SCHEMATIC_CONFIG else corners}

    monkeypatch.setattr(record, "configuration", moved)
    monkeypatch.setattr(record, "benches", lambda: pytest.fail("benches were read before the corners were checked"))
    with pytest.raises(SystemExit, match="does not hold exactly the corners"):
        record.main(["--view", "schematic"])
