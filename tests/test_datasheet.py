# ----------------------------------------------------------------------------
# test_datasheet.py  Datasheet runs, figures and record readers
# ----------------------------------------------------------------------------
import importlib.util
import json
import os
import re
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from meas import datasheet as runs
from meas.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("datasheet_doc", ROOT / "doc" / "datasheet.py")
sheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheet)


def read(case):
    return (CASES / case).read_text()


def job(bench, corner, samples=0):
    return runs.Job(bench, corner, samples=samples)


# ---- what signoff sim printed ---------------------------------------------------
def test_good_run_gives_every_figure():
    found = runs.parse(job("step", "ff_hot"), read("datasheet_step_good.txt"), 0)
    assert found.figures == {"settle_us": 0.38911, "settle_rise_us": 0.34703, "settle_fall_us": 0.38911,
                             "slew_rise_vus": 2.6794, "slew_fall_vus": 3.0801, "overshoot_pct": 0.056534}
    assert found.schematic == ["bias_ref", "summing", "class_ab"]


def test_row_settings_are_read_past():
    found = runs.parse(job("swing", "ss_cold"), read("datasheet_swing_good.txt"), 0)
    assert found.figures["gap_low_mv"] == 14.619 and found.figures["rail_gap_mv"] == 25.347


def test_mismatch_run_gives_least_greatest_and_sigma():
    found = runs.parse(job("offset", "ss_cold", 200), read("datasheet_offset_mismatch.txt"), 0)
    assert found.figures["offset_01_mv.least"] == -7.5057
    assert found.figures["offset_01_mv.greatest"] == 5.6391
    assert found.figures["offset_01_mv.sigma"] == 2.35
    assert (found.figures["held.least"], found.figures["held.greatest"], found.figures["held.sigma"]) == (1, 1, 0)


def test_missed_row_is_no_failed_run():
    text = read("datasheet_step_good.txt").replace("met on the schematic", "missed on the schematic")
    assert runs.parse(job("step", "ff_hot"), text, 1).figures["slew_fall_vus"] == 3.0801


def test_bench_without_a_row_is_read():
    text = "rejection tt: cmrr_1k_db_low=92.5, cmrr_1k_db_min=-3.5e+01\nNot a sign-off. Schematic of bias_ref; runs in x\n"
    assert runs.parse(job("rejection", "tt"), text, 0).figures == {"cmrr_1k_db_low": 92.5, "cmrr_1k_db_min": -35.0}


@pytest.mark.parametrize("case, code, words", [
    ("datasheet_offset_failed.txt", 1, "run failed: 3 of 200 runs failed"),
    ("datasheet_rejection_cut.txt", 0, "is no figure"),
])
def test_failed_or_cut_runs_fail(case, code, words):
    bench, corner = read(case).replace(":", " ").split()[:2]
    with pytest.raises(MeasureError, match=words):
        runs.parse(job(bench, corner, 200 if bench == "offset" else 0), read(case), code)


@pytest.mark.parametrize("text, code, words", [
    ("", 2, "printed nothing"),
    ("SIGNOFF ERROR: there is no bench rejection; there are: openloop\n", 2, "no bench rejection"),
    ("step tt: settle_us=0.6\nNot a sign-off. Schematic of a; runs in x\n", 0, "not this run"),
    ("step ff_hot: settle_us=none\nNot a sign-off. Schematic of a; runs in x\n", 0, "run failed"),
    ("step ff_hot: settle_us=0.6, slew_rise_vus=none\nNot a sign-off. Schematic of a; runs in x\n", 0, "no figure"),
    ("step ff_hot: settle_us=0.6..0.7\nNot a sign-off. Schematic of a; runs in x\n", 0, "several values"),
    ("step ff_hot: settle_us=0.6, settle_us=0.7\nNot a sign-off. Schematic of a; runs in x\n", 0, "twice"),
    ("step ff_hot: settle_us=0.6\nrow settling, met: 0.6 us\n", 0, "closing line"),
    ("step ff_hot: settle_us=0.6\nwarning: odd\nNot a sign-off. Schematic of a; runs in x\n", 0, "unexpected line"),
    ("step ff_hot: settle_us=0.6\nrow settling, met: 0.6 us\nNot a sign-off. Schematic of a; runs in x\n", 1, "exited with 1"),
    ("step ff_hot: settle_us=0.6\nNot a sign-off. Schematic of a; runs in x\n", 3, "exited with 3"),
    ("step ff_hot mismatch: settle_us=0.6\nNot a sign-off. Schematic of a; runs in x\n", 0, "a mismatch run"),
])
def test_broken_output_fails(text, code, words):
    with pytest.raises(MeasureError, match=words):
        runs.parse(job("step", "ff_hot"), text, code)


def test_plain_figures_in_a_mismatch_run_fail():
    text = "offset ss_cold: offset_max_mv=3.1\nNot a sign-off. Schematic of a; runs in x\n"
    with pytest.raises(MeasureError, match="not a mismatch run"):
        runs.parse(job("offset", "ss_cold", 200), text, 0)


def test_every_run_is_planned_once_within_the_cores():
    planned = runs.jobs(cores=2)
    assert len({(one.key, one.corner) for one in planned}) == len(planned) == 1 + 15 * 3 + 2 * 3 + 4 + 2 + 10 * 3
    assert all(one.cores <= 2 for one in planned)
    steering = [one for one in planned if one.key == "transition_schematic"]
    assert [one.corner for one in steering] == ["tt", "ss_cold", "ff_hot", "fs_cold"]
    assert all(one.command()[2] == "signoff/drago_rail_schematic.toml" and not one.samples for one in steering)
    for bench in ("op", "op_schematic", "pd_current", "out_leakage", "wake", "modes"):
        assert sorted(one.corner for one in planned if one.key == bench) == sorted(runs.CORNERS)
        assert all(not one.samples for one in planned if one.key == bench)
    offset = planned[0]
    assert offset.command()[-4:] == ["--samples", "200", "-j", "2"]
    assert "--out" in offset.command() and offset.command()[offset.command().index("--out") + 1] == "build/datasheet/offset_ss_cold"


# ---- cores -------------------------------------------------------------------------
def test_wide_job_is_not_overtaken():
    cores, order = runs.Cores(2), []

    def work(name, count):
        with cores.take(count):
            order.append(name)

    with cores.take(1):
        wide = threading.Thread(target=work, args=("wide", 2))
        wide.start()
        while len(cores.queue) < 1:
            time.sleep(0.001)
        narrow = threading.Thread(target=work, args=("narrow", 1))
        narrow.start()
        while len(cores.queue) < 2:
            time.sleep(0.001)
        time.sleep(0.05)
        assert order == []
    wide.join(5)
    narrow.join(5)
    assert order == ["wide", "narrow"]


# ---- tables --------------------------------------------------------------------------
def test_figures_are_written_and_read_back(tmp_path):
    made = [runs.Run(job("step", "tt"), 0, {"slew_rise_vus": 1.5, "slew_fall_vus": 2.25}, ["bias_ref"]),
            runs.Run(job("step", "ss_cold"), 0, {"slew_rise_vus": 1.0}, ["bias_ref"])]
    runs.write_figures(tmp_path / "figures.csv", made)
    runs.write_runs(tmp_path / "runs.csv", made)
    figures, commands = runs.read_figures(tmp_path / "figures.csv")
    assert figures[("step", "tt")] == {"slew_rise_vus": 1.5, "slew_fall_vus": 2.25}
    assert commands[("step", "ss_cold")].startswith("signoff sim signoff/drago_rail.toml step --corner ss_cold")
    assert runs.need(figures, "step", "ss_cold", "slew_rise_vus") == 1.0
    with pytest.raises(MeasureError, match="printed no slew_fall_vus"):
        runs.need(figures, "step", "ss_cold", "slew_fall_vus")
    with pytest.raises(MeasureError, match="no run of step at ff_hot"):
        runs.need(figures, "step", "ff_hot", "slew_rise_vus")
    listed = runs.read_runs(tmp_path / "runs.csv")
    assert listed[("step", "tt")].schematic == ["bias_ref"] and listed[("step", "tt")].out == ROOT / "build/datasheet/step_tt"


@pytest.mark.parametrize("text, words", [
    ("a,b\n1,2\n", "header"),
    ("x,y\n", "no rows"),
    ("x,y\n1\n", "1 values under 2"),
    ("x,y\n1,abc\n", "not a number"),
    ("x,y\n1,nan\n", "not finite"),
])
def test_garbled_csv_fails(tmp_path, text, words):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(MeasureError, match=words):
        runs.read_csv(tmp_path / "t.csv", ["x", "y"])


def test_missing_csv_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        runs.read_csv(tmp_path / "none.csv", ["x"])


def test_twice_listed_figure_fails(tmp_path):
    line = "step,tt,slew_rise_vus,1.5,signoff sim\n"
    (tmp_path / "figures.csv").write_text("bench,corner,name,value,command\n" + line + line)
    with pytest.raises(MeasureError, match="twice"):
        runs.read_figures(tmp_path / "figures.csv")


# ---- numbers and rows -------------------------------------------------------------
@pytest.mark.parametrize("value, text", [
    (79.8734, "79.9"), (103.554, "104"), (0.083318, "0.0833"), (1.0, "1.00"), (-65.27, "-65.3"),
    (2317.44, "2317"), (0.00034, "0.000340"), (0.0, "0"), (4.3177, "4.32"),
])
def test_numbers_keep_three_significant_digits(value, text):
    assert sheet.number(value) == text


@pytest.mark.parametrize("where, corner", [
    ("tt", "tt"), ("tt vdd=1.62", "tt"), ("ss_cold, mean of 200 samples", "ss_cold"), ("fs_cold", "fs_cold"),
])
def test_corner_of_a_sign_off_place(where, corner):
    assert sheet.corner_of(where) == corner


@pytest.mark.parametrize("values", [(70.0, 80.0, 90.0), (90.0, 80.0, 70.0)])
def test_least_and_greatest_corner_either_way(values):
    found = dict(zip(("ss_cold", "tt", "ff_hot"), values))
    least, typical, greatest = sheet.spread(found)
    low, high = ("ss_cold", "ff_hot") if values[0] < values[2] else ("ff_hot", "ss_cold")
    assert (least, typical, greatest) == (f"70.0 ({low})", "80.0", f"90.0 ({high})")


def test_row_at_one_corner_names_it():
    assert sheet.spread({"ss_cold": 1.0}) == ("-", "1.00 at ss_cold", "-")
    assert sheet.spread({"tt": 103.554}) == ("-", "104", "-")


def test_locked_corners_leave_the_project_corner_out():
    values = {"ugf": [("tt", 3.1), ("ss_cold", 2.2), ("ff_hot", 4.3), ("fs_cold", 2.8)],
              "supply_current": [("tt", 103.5)], "swing": [("tt vdd=1.62", 24.5), ("ss_cold vdd=1.62", 25.3)]}
    assert sheet.locked(values, {"name": "ugf"}) == {"tt": 3.1, "ss_cold": 2.2, "ff_hot": 4.3}
    assert sheet.locked(values, {"name": "supply_current", "corners": ["tt"]}) == {"tt": 103.5}
    with pytest.raises(MeasureError, match="not at tt, ss_cold, ff_hot"):
        sheet.locked(values, {"name": "swing"})
    with pytest.raises(MeasureError, match="no figure for row noise"):
        sheet.locked(values, {"name": "noise"})


def test_limits_and_status():
    row = {"name": "dc_gain", "min": 65, "unit": "dB"}
    assert sheet.limit_words(row) == "at least 65 dB"
    assert sheet.within(row, 65.0) and not sheet.within(row, 64.9)
    assert sheet.limit_words({"max": 0.4}) == "at most 0.4"
    assert not sheet.within({"max": -60}, -59.0)


# ---- crossings record ------------------------------------------------------------
def test_crossings_record_gives_commit_and_tables():
    commit, tables = sheet.read_crossings(CASES / "datasheet_crossings.rst")
    assert commit == "5e18f39 with uncommitted changes to the cells, benches, measurements or sign-off"
    assert tables["iq"]["ff_85c_1v98"] == {"idd_ua": "146.18", "iref_ua": "2.7099"}
    assert tables["swing"]["ss_0c_1v62"] == {"Run at": "vdd=1.62", "rail_gap_mv": "25.347", "gap_low_mv": "14.619"}


def test_crossing_range_names_failed_crossings():
    _, tables = sheet.read_crossings(CASES / "datasheet_crossings.rst")
    assert sheet.crossing_range(tables, "iq", "idd_ua") == "74.7 to 146, none at fs_0c_1v62"
    assert sheet.crossing_range(tables, "swing", "rail_gap_mv") == "21.0 to 25.3"
    assert sheet.crossing_range(tables, "swing", "no_such") is None
    assert sheet.crossing_range(tables, "model", "ugf_error_pct") is None


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".. begin part extracted\n", ""), "no single part"),
    (lambda text: text + ".. begin part extracted\n.. end part extracted\n", "no single part"),
    (lambda text: text.replace("were made on commit 5e18f39", "were made"), "on which commit"),
    (lambda text: text.replace("ss_0c_1v62          74.663  1.6167", "ss_0c_1v62          74.663"), "empty"),
])
def test_broken_crossings_record_fails(tmp_path, change, words):
    (tmp_path / "crossings.rst").write_text(change(read("datasheet_crossings.rst")))
    with pytest.raises(MeasureError, match=words):
        sheet.read_crossings(tmp_path / "crossings.rst")


def test_missing_crossings_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        sheet.read_crossings(tmp_path / "crossings.rst")


# ---- other inputs ----------------------------------------------------------------------
def test_bbox_gives_width_and_height(tmp_path):
    (tmp_path / "magic.log").write_text("Loading\ninput_stage bbox um: -21.3 0.0 21.3 54.4\nDone\n")
    width, height = sheet.read_bbox(tmp_path / "magic.log")
    assert width == pytest.approx(42.6) and height == pytest.approx(54.4)


@pytest.mark.parametrize("text, words", [
    ("nothing\n", "0 input_stage bbox lines"),
    ("input_stage bbox um: 1 0 1 5\n", "empty"),
    ("input_stage bbox um: a 0 1 5\n", "four numbers"),
])
def test_broken_bbox_fails(tmp_path, text, words):
    (tmp_path / "magic.log").write_text(text)
    with pytest.raises(MeasureError, match=words):
        sheet.read_bbox(tmp_path / "magic.log")


def test_diagram_and_ports(tmp_path):
    (tmp_path / "README.md").write_text("# x\n\n## 1. Block diagram\n\nText.\n\n```\n  a --| b |\n```\n\n## 2. Results\n")
    assert sheet.read_diagram(tmp_path / "README.md") == "  a --| b |"
    (tmp_path / "cell.spice").write_text("* cell\n.subckt drago_rail inp inn\n+ out vdd vss w=1\nm1 a b c d e\n.ends\n")
    assert sheet.read_ports(tmp_path / "cell.spice") == ("drago_rail", ["inp", "inn", "out", "vdd", "vss"])
    (tmp_path / "README.md").write_text("# x\n\n## 1. Results\n")
    with pytest.raises(MeasureError, match="no block diagram"):
        sheet.read_diagram(tmp_path / "README.md")


def test_model_parameters_twice_listed_fail(tmp_path):
    (tmp_path / "p.csv").write_text("name,value,unit\ngm_max,80e-6,S\ncc,4.2e-12,F\n")
    assert sheet.read_model_params(tmp_path / "p.csv") == {"gm_max": (80e-6, "S"), "cc": (4.2e-12, "F")}
    (tmp_path / "p.csv").write_text("name,value,unit\ncc,4e-12,F\ncc,4.2e-12,F\n")
    with pytest.raises(MeasureError, match="twice"):
        sheet.read_model_params(tmp_path / "p.csv")


def test_sign_off_view_and_verdict(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "input_stage.spice").write_text("")
    (tmp_path / "netlists" / "summing.schematic.spice").write_text("")
    sheet.check_signoff_view(tmp_path)
    (tmp_path / "netlists" / "input_stage.schematic.spice").write_text("")
    with pytest.raises(MeasureError, match="did not simulate the extracted"):
        sheet.check_signoff_view(tmp_path)

    report = {"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "ugf", "status": "pass"},
                                                             {"name": "model_agreement", "status": "fail",
                                                              "pending": "not built"}]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    assert sheet.read_verdict(tmp_path) == ("OPEN", {"model_agreement": "not built"})
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(MeasureError, match="no verdict"):
        sheet.read_verdict(tmp_path)


def test_layout_cells_of_a_run(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("input_stage.spice", "summing.schematic.spice", "bias_ref.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert runs.layout_cells(tmp_path) == ["input_stage"]


def test_views_of_runs():
    def listed(schematic, layout):
        return runs.Listed(0, schematic, layout, ROOT, "")

    made = {("step", corner): listed(["bias_ref", "summing", "class_ab"], ["input_stage"]) for corner in runs.CORNERS}
    assert sheet.source_of(made, "step") == "extracted input stage"
    made[("step", "tt")] = listed(["bias_ref", "input_stage"], [])
    assert sheet.source_of(made, "step") == ("schematic at tt, extracted input stage at ss_cold, "
                                             "extracted input stage at ff_hot")
    made[("step", "tt")] = listed(["bias_ref"], [])
    with pytest.raises(MeasureError, match="names no netlist of input_stage"):
        sheet.source_of(made, "step")
    with pytest.raises(MeasureError, match="no datasheet run of iq"):
        sheet.source_of(made, "iq")


def test_results_older_than_the_layout_fail(tmp_path):
    result, layout = tmp_path / "values.csv", tmp_path / "input_stage.gds"
    result.write_text("")
    layout.write_text("")
    os.utime(result, (1000, 1000))
    os.utime(layout, (2000, 2000))
    with pytest.raises(MeasureError, match="older than"):
        sheet.check_fresh([result], layout)
    os.utime(result, (3000, 3000))
    sheet.check_fresh([result], layout)
    with pytest.raises(MeasureError, match="no such file"):
        sheet.check_fresh([result], tmp_path / "none.gds")


@pytest.mark.parametrize("value, unit, text", [
    (1.1667e-4, "S", "117 uS"), (16127238.9, "Ohm", "16.1 MOhm"), (3.6641e-12, "F", "3.66 pF"),
    (-1.07e-4, "V", "-107 uV"), (3.72e-13, "F", "372 fF"), (0.0249605, "V", "25.0 mV"), (2475.39, "Ohm", "2.48 kOhm"), (1.5, "", "1.50"),
])
def test_engineering_prefixes(value, unit, text):
    assert sheet.engineering(value, unit) == text


def test_row_sources():
    assert sheet.row_source({"figure": "openloop.ugf_min_mhz"}) == "extracted input stage"
    assert sheet.row_source({"figure": "model.ugf_min_mhz"}) == "model"
    assert sheet.row_source({"figure": "thd.thd_dbc"}) == "model"
    assert sheet.row_source({"figure": "model.ugf_error_pct"}) == "model against extracted input stage"


def test_commit_state_is_one_line(tmp_path):
    (tmp_path / "commit.txt").write_text("5630c55 with uncommitted changes under cells\n")
    assert runs.read_state(tmp_path / "commit.txt") == "5630c55 with uncommitted changes under cells"
    for text in ("", "no commit here\n", "5630c55\n5630c55\n"):
        (tmp_path / "commit.txt").write_text(text)
        with pytest.raises(MeasureError, match="not one line"):
            runs.read_state(tmp_path / "commit.txt")
    with pytest.raises(MeasureError, match="no such file"):
        runs.read_state(tmp_path / "none.txt")


def test_stage_area_from_the_input_stage_sign_off(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "SIGNOFF PASS", "figures": {"input_stage.area_um2": 2336.4}}')
    assert sheet.read_stage_area(tmp_path) == (pytest.approx(2336.4), "SIGNOFF PASS")


@pytest.mark.parametrize("text, words", [
    ('{"verdict": "SIGNOFF PASS", "figures": {}}', "no input_stage.area_um2"),
    ('{"verdict": "SIGNOFF PASS", "figures": {"input_stage.area_um2": -1}}', "area"),
    ('{"verdict": ', "no input_stage.area_um2"),
])
def test_broken_stage_report_fails(tmp_path, text, words):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(MeasureError, match=words):
        sheet.read_stage_area(tmp_path)


def test_missing_stage_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        sheet.read_stage_area(tmp_path)


# ---- power-down and operating-point runs ---------------------------------------------
def test_schematic_op_runs_on_its_own_configuration(tmp_path):
    one = runs.Job("op", "tt", config=runs.SCHEMATIC_CONFIG)
    assert one.key == "op_schematic" and one.name == "op_schematic_tt"
    assert one.command()[:4] == ["signoff", "sim", "signoff/drago_rail_schematic.toml", "op"]
    assert one.command()[one.command().index("--out") + 1] == "build/datasheet/op_schematic_tt"
    assert one.run_folder() == ROOT / "build/datasheet/op_schematic_tt/spec/op/tt"
    assert job("op", "tt").key == "op" and job("op", "tt").command()[2] == "signoff/drago_rail.toml"

    found = runs.parse(one, read("datasheet_op_schematic_good.txt"), 0)
    assert found.figures["levels"] == 88 and found.figures["false_levels"] == 0
    assert found.schematic == ["bias_ref", "input_stage", "summing", "class_ab"]
    plain = runs.Run(job("op", "tt"), 0, {"levels": 87.0}, ["bias_ref"])
    runs.write_figures(tmp_path / "figures.csv", [found, plain])
    runs.write_runs(tmp_path / "runs.csv", [found, plain])
    figures, commands = runs.read_figures(tmp_path / "figures.csv")
    assert figures[("op_schematic", "tt")]["levels"] == 88 and figures[("op", "tt")] == {"levels": 87.0}
    assert commands[("op_schematic", "tt")].startswith("signoff sim signoff/drago_rail_schematic.toml op --corner tt")
    listed = runs.read_runs(tmp_path / "runs.csv")
    assert sheet.view_of(listed, "op_schematic", "tt") == "schematic"
    assert listed[("op_schematic", "tt")].out == ROOT / "build/datasheet/op_schematic_tt"


def test_missed_power_down_rows_are_no_failed_run():
    found = runs.parse(job("out_leakage", "ff_hot"), read("datasheet_out_leakage_missed.txt"), 1)
    assert found.figures == {"leak_low_na": 48.708, "leak_high_na": 18.33, "leak_na": 48.708}


def test_mode_run_gives_every_case():
    found = runs.parse(job("modes", "ss_cold"), read("datasheet_modes_good.txt"), 0)
    assert len(found.figures) == 12
    assert found.figures["late_error_mv"] == 0.0030265 and found.figures["ramp_settle_us"] == 8.2986


def test_failed_mode_run_fails():
    with pytest.raises(MeasureError, match="run failed: the post of bench modes"):
        runs.parse(job("modes", "tt"), read("datasheet_modes_failed.txt"), 1)


# ---- datasheet sections ------------------------------------------------------------------
CONFIG = sheet.read_toml(ROOT / runs.CONFIG)
EXTRACTED = ["bias_ref", "summing", "class_ab"], ["input_stage"]
SCHEMATIC = ["bias_ref", "input_stage", "summing", "class_ab"], []

# power-down and op figures, unequal at every corner
MEASURED = {
    "pd_current": {"tt": {"idd_na": 5.3947}, "ss_cold": {"idd_na": 4.2134}, "ff_hot": {"idd_na": 372.74}},
    "out_leakage": {"tt": {"leak_low_na": 0.077502, "leak_high_na": 0.058009, "leak_na": 0.077502},
                    "ss_cold": {"leak_low_na": -0.056366, "leak_high_na": -0.0044769, "leak_na": 0.056366},
                    "ff_hot": {"leak_low_na": 48.708, "leak_high_na": 18.33, "leak_na": 48.708}},
    "wake": {"tt": {"wake_mid_us": 3.095, "wake_low_us": 3.6036, "wake_us": 3.6036},
             "ss_cold": {"wake_mid_us": 4.6713, "wake_low_us": 5.273, "wake_us": 5.273},
             "ff_hot": {"wake_mid_us": 2.0671, "wake_low_us": 2.4697, "wake_us": 2.4697}},
    "op": {corner: {"levels": levels, "iref_outside": 0.0, "false_levels": 0.0}
           for corner, levels in (("tt", 88.0), ("ss_cold", 79.0), ("ff_hot", 97.0))},
    "op_schematic": {corner: {"levels": levels, "iref_outside": 0.0, "false_levels": 0.0}
                     for corner, levels in (("tt", 88.0), ("ss_cold", 79.0), ("ff_hot", 97.0))},
    "iq": {"tt": {"idd_ua": 109.0}, "ss_cold": {"idd_ua": 76.5}, "ff_hot": {"idd_ua": 159.0}},
}


def measured():
    figures = {(bench, corner): dict(found) for bench, by_corner in MEASURED.items() for corner, found in by_corner.items()}
    for index, corner in enumerate(runs.CORNERS):
        figures[("modes", corner)] = {f"{case}_{part}": 10 * number + index + offset
                                      for number, case in enumerate(("toggle_low", "toggle_high", "late", "ramp"), 1)
                                      for part, offset in (("settle_us", 0.1), ("error_mv", 0.2), ("iref_ua", 0.3))}
    return figures


def listed_runs(figures):
    return {(bench, corner): runs.Listed(0, *(SCHEMATIC if bench == "op_schematic" else EXTRACTED), ROOT, "")
            for bench, corner in figures}


def tables(text):
    """Rows of cells of every simple table in text, the header first."""
    lines, found, index = text.splitlines(), [], 0
    while index < len(lines):
        rule = lines[index]
        if not re.fullmatch(r"=+(  +=+)*", rule) or lines[index + 2:index + 3] != [rule]:
            index += 1
            continue
        spans = [match.span() for match in re.finditer(r"=+", rule)]
        end = lines.index(rule, index + 3)
        found.append([[line[start:stop if number + 1 < len(spans) else None].strip()
                       for number, (start, stop) in enumerate(spans)]
                      for line in lines[index + 1:end] if line != rule])
        index = end + 1
    return found


def cell(table, row, column):
    """The cell of table under header column in the row whose first cells are row."""
    header = table[0]
    matches = [line for line in table[1:] if line[:len(row)] == list(row)]
    assert len(matches) == 1, f"{len(matches)} rows {row}"
    return matches[0][header.index(column)]


def test_pins_follow_the_spice_ports():
    _, ports = sheet.read_ports(ROOT / "cells" / "drago_rail.spice")
    assert ports == list(sheet.PINS) and ports[-1] == "en"
    assert sheet.PINS["en"][0] == "input" and "active high" in sheet.PINS["en"][1]


def test_pin_table_and_power_down_current():
    figures = measured()
    values = {"supply_current": [("tt", 116.28)], "pd_current_tt": [("tt", 5.3947)]}
    limits = {"spec": [{"name": "supply_current", "figure": "iq.idd_ua", "max": 130, "unit": "uA", "corners": ["tt"]}]}
    text = sheet.pins_and_supply(list(sheet.PINS), values, limits, CONFIG, figures, listed_runs(figures))
    pins, supply = tables(text)
    assert cell(pins, ["en"], "Direction") == "input" and "high impedance" in cell(pins, ["en"], "Function")
    assert [cell(supply, ["Supply current, en low"], column) for column in ("Min", "Typ", "Max", "Unit")] == \
        ["4.21", "5.39", "373", "nA"]
    with pytest.raises(MeasureError, match="not inp inn out vdd vss en"):
        sheet.pins_and_supply(["inp", "inn", "out", "vdd", "vss"], values, limits, CONFIG, figures, listed_runs(figures))
    del values["pd_current_tt"]
    with pytest.raises(MeasureError, match="no figure for row pd_current_tt"):
        sheet.pins_and_supply(list(sheet.PINS), values, limits, CONFIG, figures, listed_runs(figures))


def test_power_down_figures_land_in_their_cells():
    figures = measured()
    text = sheet.power_down(CONFIG, figures, listed_runs(figures))
    current, leakage, waking, changes = tables(text)
    assert [cell(current, ["Supply current, en low"], corner) for corner in runs.CORNERS] == ["5.39", "4.21", "373"]
    assert cell(leakage, ["Output current, out at 0.1 V"], "ss_cold") == "-0.0564"
    assert cell(leakage, ["Output current, out at VDD - 0.1 V"], "ff_hot") == "18.3"
    assert cell(leakage, ["Output leakage, greater magnitude"], "tt") == "0.0775"
    assert cell(waking, ["Wake time, input at mid-supply"], "ss_cold") == "4.67"
    assert cell(waking, ["Wake time, input at 0.1 V"], "ff_hot") == "2.47"
    assert len(changes) == 1 + 4 * 3
    assert cell(changes, ["late", "ss_cold"], "Settling (us)") == "31.1"
    assert cell(changes, ["toggle_high", "ff_hot"], "Final error (mV)") == "22.2"
    assert cell(changes, ["ramp", "tt"], "Reference current (uA)") == "40.3"

    words = " ".join(text.split())
    for command in ("pd_current", "out_leakage", "wake", "modes"):
        assert f"``signoff sim signoff/drago_rail.toml {command} --corner C`` on the extracted input stage" in words
    assert "the pd_current_tt row (at most 10 nA at tt alone)" in words
    assert "the out_leakage_corners row (a stretch goal, at most 10 nA at every corner)" in words
    assert "the wake row (at most 20 us at every corner)" in words
    assert "Every case ended following its input with its reference current within 1 to 4 uA" in words


@pytest.mark.parametrize("bench, corner, name", [
    ("pd_current", "ff_hot", "idd_na"), ("out_leakage", "ss_cold", "leak_high_na"), ("wake", "tt", "wake_low_us"),
    ("modes", "ff_hot", "ramp_iref_ua"), ("modes", "tt", "toggle_low_settle_us"),
])
def test_missing_power_down_figure_fails(bench, corner, name):
    figures = measured()
    del figures[(bench, corner)][name]
    with pytest.raises(MeasureError, match=f"{bench} at {corner} printed no {name}"):
        sheet.power_down(CONFIG, figures, listed_runs(figures))


@pytest.mark.parametrize("bench", ["pd_current", "out_leakage", "wake", "modes"])
def test_missing_power_down_run_fails(bench):
    figures = measured()
    made = listed_runs(figures)
    del figures[(bench, "ss_cold")]
    with pytest.raises(MeasureError, match=f"no run of {bench} at ss_cold"):
        sheet.power_down(CONFIG, figures, made)
    del made[(bench, "ss_cold")]
    with pytest.raises(MeasureError, match=f"no datasheet run of {bench} at ss_cold"):
        sheet.power_down(CONFIG, measured(), made)


def test_operating_point_counts_on_both_views():
    figures = measured()
    text = sheet.operating_point(figures, listed_runs(figures))
    counts, = tables(text)
    assert [cell(counts, ["Levels solved", "extracted input stage"], corner) for corner in runs.CORNERS] == \
        ["88", "79", "97"]
    assert cell(counts, ["False levels", "schematic"], "ff_hot") == "0"
    words = " ".join(text.split())
    assert "``signoff sim signoff/drago_rail.toml op --corner C`` on the extracted input stage" in words
    assert "``signoff sim signoff/drago_rail_schematic.toml op --corner C`` on the schematic" in words
    assert "no nodeset and no transient fallback" in words
    assert "finds the true state with no hints at every level and corner, on both views" in words


def test_false_operating_point_is_named():
    figures = measured()
    figures[("op_schematic", "ss_cold")].update(false_levels=2.0, iref_outside=1.0)
    words = " ".join(sheet.operating_point(figures, listed_runs(figures)).split())
    assert "does not find the true state everywhere" in words and "true state with no hints" not in words
    assert "2 false levels at ss_cold on the schematic" in words
    assert "1 levels with the reference out of band at ss_cold on the schematic" in words


@pytest.mark.parametrize("change, words", [
    (lambda figures: figures[("op", "tt")].update(levels=87.5), "87.5 is no count"),
    (lambda figures: figures[("op_schematic", "ff_hot")].pop("iref_outside"), "op_schematic at ff_hot printed no iref_outside"),
    (lambda figures: figures.pop(("op_schematic", "tt")), "no run of op_schematic at tt"),
])
def test_broken_operating_point_fails(change, words):
    figures = measured()
    made = listed_runs(figures)
    change(figures)
    with pytest.raises(MeasureError, match=words):
        sheet.operating_point(figures, made)


# ---- steering transition ----------------------------------------------------------------------
SCHEMATIC_CONFIG = sheet.read_toml(ROOT / runs.SCHEMATIC_CONFIG)

# edges of the four transition runs, and the clearance at each corner's VDD
EDGES = {"tt": (0.38329, 0.57344, 1.8), "ss_cold": (0.41414, 0.59096, 1.62), "ff_hot": (0.33526, 0.55565, 1.98),
         "fs_cold": (0.43051, 0.61621, 1.62)}


def steering_figures(steps):
    figures = {("transition_schematic", corner): {"transition_low_v": low, "transition_high_v": high,
                                                  "midband_clearance_v": vdd / 2 - 0.15 - high,
                                                  "ibt_ua": 2.99, "tail_low_ua": 12.39, "tail_high_ua": 12.13,
                                                  "top1_ua": 21.94, "top2_ua": 21.94, "sink_low_ua": 12.13,
                                                  "fold_margin": 0.281}
               for corner, (low, high, vdd) in EDGES.items()}
    figures[("offset", "ss_cold")] = {"midband_step_mv.least": float(np.min(steps)),
                                      "midband_step_mv.greatest": float(np.max(steps)), "midband_step_mv.sigma": 0.1}
    return figures


def steering_runs(figures):
    return {(bench, corner): runs.Listed(0, *(SCHEMATIC if bench == "transition_schematic" else EXTRACTED), ROOT, "")
            for bench, corner in figures}


def steps(outlier=None):
    """200 mid-band steps of +-0.25 mV, with one outlier in place of the 18th."""
    found = np.array([0.25, -0.25] * 100)
    if outlier is not None:
        found[17] = outlier
    return found


def test_transition_run_is_read():
    one = runs.Job("transition", "fs_cold", config=runs.SCHEMATIC_CONFIG)
    assert one.key == "transition_schematic" and one.run_folder() == ROOT / \
        "build/datasheet/transition_schematic_fs_cold/spec/transition/fs_cold"
    found = runs.parse(one, read("datasheet_transition_fs_cold.txt"), 0)
    assert (found.figures["transition_low_v"], found.figures["transition_high_v"]) == (0.43051, 0.61621)
    assert found.figures["midband_clearance_v"] == 0.043785
    assert found.schematic == ["bias_ref", "input_stage", "summing", "class_ab"]


def test_transition_corners_of_the_schematic_configuration(tmp_path):
    assert runs.transition_corners() == ("tt", "ss_cold", "ff_hot", "fs_cold")
    text = (ROOT / runs.SCHEMATIC_CONFIG).read_text()
    (tmp_path / "s.toml").write_text(text.replace('name = "transition"', 'name = "steer"'))
    with pytest.raises(MeasureError, match="has no bench transition"):
        runs.transition_corners(tmp_path / "s.toml")
    (tmp_path / "s.toml").write_text(text.replace('name    = "ss_cold"', 'name    = "ss_hot"'))
    with pytest.raises(MeasureError, match="lacks a locked corner"):
        runs.transition_corners(tmp_path / "s.toml")
    with pytest.raises(MeasureError, match="no such file"):
        runs.transition_corners(tmp_path / "none.toml")


def test_steering_edges_land_in_their_cells():
    figures = steering_figures(steps())
    text = sheet.steering(CONFIG, SCHEMATIC_CONFIG, figures, steering_runs(figures), steps())
    edges, fold, step = tables(text)
    assert edges[0] == ["Parameter", "tt", "ss_cold", "ff_hot", "fs_cold", "Unit"]
    assert [cell(fold, ["fold_margin"], corner) for corner in EDGES] == ["0.281"] * 4
    assert [cell(fold, ["Top source, input side, VDD/2"], corner) for corner in EDGES] == ["21.9"] * 4
    assert [cell(edges, ["Lower edge, n pair at 10% of the tail"], corner) for corner in EDGES] == \
        ["0.383", "0.414", "0.335", "0.431"]
    assert [cell(edges, ["Upper edge, n pair at 90% of the tail"], corner) for corner in EDGES] == \
        ["0.573", "0.591", "0.556", "0.616"]
    assert [cell(edges, ["Clearance below mid-supply - 0.15 V"], corner) for corner in EDGES] == \
        ["0.177", "0.0690", "0.284", "0.0438"]
    assert step[1] == ["Offset step, mid-supply - 0.2 V to + 0.2 V", "-0.250", "0.250", "0.251"]

    words = " ".join(text.split())
    assert words.startswith("5.8 Steering transition")
    assert "The ECG signal idles at mid-supply, so the upper edge is held below mid-supply - 0.15 V" in words
    assert ("``signoff sim signoff/drago_rail_schematic.toml transition --corner C`` on the schematic of every "
            "block") in words
    assert ("held by the midband_clearance row (at least 0 V at every corner) of signoff/drago_rail_schematic.toml, "
            "and every corner of the table meets it") in words
    assert ("``signoff sim signoff/drago_rail.toml offset --corner ss_cold --samples 200`` on the extracted input "
            "stage") in words
    assert "The greatest step in magnitude is 0.250 mV, and 200 of the 200 samples are within the 0.5 mV" in words
    assert "the midband_yield row (at least 0.99 at ss_cold alone) counts" in words


@pytest.mark.parametrize("outlier, least, greatest", [(-0.75, "-0.750", "0.250"), (0.75, "-0.250", "0.750")])
def test_greatest_step_in_magnitude_either_sign(outlier, least, greatest):
    found = steps(outlier)
    figures = steering_figures(found)
    text = sheet.steering(CONFIG, SCHEMATIC_CONFIG, figures, steering_runs(figures), found)
    _, _, step = tables(text)
    assert step[1][1:3] == [least, greatest]
    words = " ".join(text.split())
    assert "The greatest step in magnitude is 0.750 mV, and 199 of the 200 samples are within the 0.5 mV" in words


def test_missed_clearance_is_named():
    figures = steering_figures(steps())
    figures[("transition_schematic", "fs_cold")].update(transition_high_v=0.70, midband_clearance_v=0.81 - 0.15 - 0.70)
    words = " ".join(sheet.steering(CONFIG, SCHEMATIC_CONFIG, figures, steering_runs(figures), steps()).split())
    assert "and the table misses it at fs_cold." in words and "meets it" not in words


@pytest.mark.parametrize("change, words", [
    (lambda figures: figures.pop(("transition_schematic", "fs_cold")), "no run of transition_schematic at fs_cold"),
    (lambda figures: figures[("transition_schematic", "ss_cold")].pop("transition_high_v"),
     "transition_schematic at ss_cold printed no transition_high_v"),
    (lambda figures: figures[("transition_schematic", "tt")].update(midband_clearance_v=0.81 - 0.15 - 0.57344),
     "do not agree at VDD = 1.8 V"),
    (lambda figures: figures[("transition_schematic", "ff_hot")].update(transition_low_v=0.55565,
                                                                        transition_high_v=0.33526),
     "transition_schematic at ff_hot gives edges"),
    (lambda figures: figures[("offset", "ss_cold")].update({"midband_step_mv.greatest": 0.5}),
     "the greatest of the 200 sample logs of midband_step_mv is 0.25 mV, but the offset run printed 0.5 mV"),
    (lambda figures: figures[("offset", "ss_cold")].pop("midband_step_mv.least"),
     "offset at ss_cold printed no midband_step_mv.least"),
])
def test_broken_steering_figures_fail(change, words):
    figures = steering_figures(steps())
    made = steering_runs(figures)
    change(figures)
    with pytest.raises(MeasureError, match=words):
        sheet.steering(CONFIG, SCHEMATIC_CONFIG, figures, made, steps())


def test_steering_needs_every_sample():
    figures = steering_figures(steps())
    with pytest.raises(MeasureError, match="199 mid-band offset steps, not 200"):
        sheet.steering(CONFIG, SCHEMATIC_CONFIG, figures, steering_runs(figures), steps()[:199])


# ---- sign-off rows of the project -----------------------------------------------------------
# mismatch samples of the per-sample rows, the worst neither first nor last
THD_SAMPLES = [-84.1, -80.6, -88.2, -79.9, -86.4, -83.3, -72.4, -85.0, -81.7, -87.5,
               -82.2, -78.8, -89.1, -84.9, -80.2, -86.6, -83.9, -85.7, -79.4, -82.8]
CMRR_SAMPLES = [88.1, 92.4, 79.5, 95.0, 84.3, 90.7, 86.2, 99.8, 81.6, 93.3,
                87.9, 91.2, 68.9, 94.6, 83.7, 96.1, 85.4, 89.9, 82.5, 97.3]


def samples(corner, figures):
    return [(f"{corner} sample {number}", value) for number, value in enumerate(figures, 1)]


def project_values():
    return {"midband_yield": [("ss_cold, mean of 200 samples", 1.0)],
            "thd_midband": samples("tt", THD_SAMPLES),
            "cmrr_midband": samples("tt", CMRR_SAMPLES),
            "op": [(corner, 0.0) for corner in ("tt", "ss_cold", "ff_hot", "fs_cold")],
            "op_false": [(corner, 0.0) for corner in ("tt", "ss_cold", "ff_hot", "fs_cold")],
            "iq_cm_ratio": [("tt", 1.1678), ("ss_cold", 1.16998), ("ff_hot", 1.15434), ("fs_cold", 1.17332)],
            "pd_current_tt": [("tt", 5.3947)],
            "pd_current": [("tt", 5.3947), ("ss_cold", 4.2134), ("ff_hot", 372.74), ("fs_cold", 14.771)],
            "out_leakage": [("tt", 0.077502)],
            "out_leakage_corners": [("tt", 0.077502), ("ss_cold", 0.056366), ("ff_hot", 48.708), ("fs_cold", 1.4374)],
            "wake": [("tt", 3.6036), ("ss_cold", 5.273), ("ff_hot", 2.4697), ("fs_cold", 4.3531)],
            "model_ugf": [("tt", 3.2), ("ss_cold", 2.2), ("ff_hot", 4.5), ("fs_cold", 3.0)],
            "model_ugf_spread": [("tt", 0.091), ("ss_cold", 0.090), ("ff_hot", 0.105), ("fs_cold", 0.099)],
            "model_pm_error": [("tt", 0.84), ("ss_cold", 0.81), ("ff_hot", 0.90), ("fs_cold", 0.78)]}


def test_project_rows_are_listed_with_their_corners():
    _, crossings = sheet.read_crossings(CASES / "datasheet_crossings.rst")
    text = sheet.signoff_rows({"spec": []}, CONFIG, project_values(), "PASS", {}, ("5e18f39", crossings))
    rows, = tables(text)
    assert [line[0] for line in rows[1:]] == [f"{row['name']} (project)" for row in CONFIG["spec"]]
    assert [cell(rows, ["pd_current_tt (project)"], column) for column in ("Limit", "Min", "Typ", "Max", "Status")] == \
        ["at most 10 nA", "-", "5.39", "-", "met"]
    assert [cell(rows, ["pd_current (project)"], column) for column in ("Min", "Max", "Status")] == \
        ["4.21 (ss_cold)", "373 (ff_hot)", "met"]
    assert [cell(rows, ["out_leakage (project)"], column) for column in ("Typ", "Status")] == ["0.0775", "met"]
    assert cell(rows, ["out_leakage_corners (project)"], "Status") == "stretch, unmet"
    assert [cell(rows, ["op (project)"], column) for column in ("Limit", "Min", "Max")] == ["at most 0", "0 (all)", "0 (all)"]
    assert cell(rows, ["wake (project)"], "Source") == "extracted input stage"
    assert cell(rows, ["model_ugf (project)"], "Source") == "model"
    assert cell(rows, ["model_pm_error (project)"], "Source") == "model against extracted input stage"
    assert [cell(rows, ["model_pm_error (project)"], column) for column in ("Min", "Max")] == \
        ["0.810 (ss_cold)", "0.900 (ff_hot)"]
    assert [cell(rows, ["midband_yield (project)"], column) for column in ("Limit", "Min", "Typ", "Max", "Status")] == \
        ["at least 0.99", "-", "1.00 at ss_cold", "-", "met"]
    assert [cell(rows, ["thd_midband (project)"], column) for column in ("Limit", "Typ", "Source", "Status")] == \
        ["at most -70 dBc", "-72.4", "extracted input stage", "stretch, met"]
    assert [cell(rows, ["cmrr_midband (project)"], column) for column in ("Limit", "Typ", "Status")] == \
        ["at least 60 dB", "68.9", "stretch, met"]

    words = " ".join(text.split())
    assert "The midband_yield row is the mean of a 0/1 figure over 200 mismatch samples at ss_cold." in words
    assert ("The thd_midband row judges each of its 20 mismatch samples at tt on its own, and its figure is the "
            "worst sample, the greatest.") in words
    assert ("The cmrr_midband row judges each of its 20 mismatch samples at tt on its own, and its figure is the "
            "worst sample, the least.") in words
    assert words.count("mean of a 0/1 figure") == 1
    assert ("midband_yield, thd_midband and cmrr_midband, because the offset, thd_mid and cmrr_mid benches are "
            "mismatch runs") in words
    assert "The project holds pd_current_tt at tt alone, because the power-down current" in words
    assert "The project holds out_leakage at tt alone, because the output" in words
    assert ("iq_cm_ratio, op, op_false, pd_current_tt, pd_current, out_leakage, out_leakage_corners and wake, because "
            "the record has no run of the iq_cm, op, pd_current, out_leakage and wake benches") in words
    assert "model_ugf, model_ugf_spread and model_pm_error, because the model benches are not run at the crossings" in words


OPEN_LOOP_ROWS = [{"name": "dc_gain", "figure": "openloop.gain_min_db", "min": 65, "unit": "dB"},
                  {"name": "ugf", "figure": "openloop.ugf_min_mhz", "min": 1.5, "unit": "MHz"},
                  {"name": "settling", "figure": "step.settle_us", "max": 4, "unit": "us"},
                  {"name": "ugf_spread", "figure": "openloop.ugf_spread", "max": 0.40}]


def test_open_loop_rows_name_the_servo_first():
    values = project_values()
    for row, figures in zip(OPEN_LOOP_ROWS, ([75.4, 74.7, 70.8, 74.6], [2.66, 1.88, 3.67, 2.60],
                                             [0.75, 1.06, 0.47, 0.78], [0.165, 0.150, 0.178, 0.145])):
        values[row["name"]] = list(zip(("tt", "ss_cold", "ff_hot", "fs_cold"), figures))
    _, crossings = sheet.read_crossings(CASES / "datasheet_crossings.rst")
    text = sheet.signoff_rows({"spec": OPEN_LOOP_ROWS}, CONFIG, values, "PASS", {}, ("5e18f39", crossings))
    notes = " ".join(text.split("\n\n")[-1].split())
    assert notes.startswith("dc_gain, ugf and ugf_spread are taken open loop, with out held at mid-supply by a "
                            "bench-only DC servo, so the load carries no current. ")
    assert notes.count("open loop") == 1

    text = sheet.signoff_rows({"spec": []}, CONFIG, project_values(), "PASS", {}, ("5e18f39", crossings))
    assert "open loop" not in text


def test_a_missed_project_row_is_missed_at_the_project_corner():
    values = project_values()
    values["wake"][-1] = ("fs_cold", 25.0)
    _, crossings = sheet.read_crossings(CASES / "datasheet_crossings.rst")
    rows, = tables(sheet.signoff_rows({"spec": []}, CONFIG, values, "FAIL", {}, ("5e18f39", crossings)))
    assert cell(rows, ["wake (project)"], "Status") == "missed"
    assert cell(rows, ["wake (project)"], "Max") == "5.27 (ss_cold)"


@pytest.mark.parametrize("change, words", [
    (lambda values: values.pop("out_leakage_corners"), "no figure for row out_leakage_corners"),
    (lambda values: values["pd_current_tt"].append(("ss_cold", 4.2)), "pd_current_tt has figures at tt, ss_cold, not at tt"),
    (lambda values: values["wake"].pop(1), "wake has figures at tt, ff_hot, not at tt, ss_cold, ff_hot"),
])
def test_broken_project_rows_fail(change, words):
    values = project_values()
    change(values)
    _, crossings = sheet.read_crossings(CASES / "datasheet_crossings.rst")
    with pytest.raises(MeasureError, match=words):
        sheet.signoff_rows({"spec": []}, CONFIG, values, "PASS", {}, ("5e18f39", crossings))


# ---- rows judged on each mismatch sample ----------------------------------------------------
THD_ROW = {"name": "thd_midband", "figure": "thd_mid.thd_dbc", "max": -70, "samples": 3, "corners": ["tt"]}
CMRR_ROW = {"name": "cmrr_midband", "figure": "cmrr_mid.cmrr_db", "min": 60, "samples": 3, "corners": ["tt"]}


@pytest.mark.parametrize("figures", [[-81.5, -72.25, -90.0], [-90.0, -81.5, -72.25], [-72.25, -90.0, -81.5]])
def test_per_sample_max_row_is_its_greatest_sample(figures):
    assert sheet.locked({"thd_midband": samples("tt", figures)}, THD_ROW) == {"tt": -72.25}


@pytest.mark.parametrize("figures", [[97.2589, 77.3124, 91.7712], [77.3124, 91.7712, 97.2589],
                                     [91.7712, 97.2589, 77.3124]])
def test_per_sample_min_row_is_its_least_sample(figures):
    assert sheet.locked({"cmrr_midband": samples("tt", figures)}, CMRR_ROW) == {"tt": 77.3124}


def test_per_sample_row_as_the_sign_off_writes_it():
    values = sheet.read_values(CASES / "datasheet_cmrr_mid_values.csv")
    assert sheet.locked(values, CMRR_ROW) == {"tt": 77.3124}
    swapped = {key: value for key, value in CMRR_ROW.items() if key != "min"} | {"max": 100}
    assert sheet.locked(values, swapped) == {"tt": 97.2589}
    assert sheet.status_of(CMRR_ROW, values, {}) == "met"
    assert sheet.status_of({**CMRR_ROW, "min": 80}, values, {}) == "missed"


def test_per_sample_row_at_several_corners():
    row = {**THD_ROW, "samples": 2, "corners": ["tt", "ss_cold"]}
    values = {"thd_midband": samples("tt", [-75.0, -80.0]) + samples("ss_cold", [-85.0, -71.5])}
    assert sheet.locked(values, row) == {"tt": -75.0, "ss_cold": -71.5}


def test_one_sample_beyond_the_limit_fails_a_stretch_row():
    row = {**THD_ROW, "stretch": True}
    values = {"thd_midband": samples("tt", [-81.5, -69.5, -90.0])}
    assert sheet.locked(values, row) == {"tt": -69.5}
    assert sheet.status_of(row, values, {}) == "stretch, unmet"


@pytest.mark.parametrize("change, words", [
    (lambda lines: [], "no figure for row thd_midband"),
    (lambda lines: lines[:2], "has 2 figures at tt, not samples 1 to 3 once each"),
    (lambda lines: lines + lines[:1], "has 4 figures at tt, not samples 1 to 3"),
    (lambda lines: [lines[0], lines[0], lines[2]], "has 3 figures at tt, not samples 1 to 3 once each"),
    (lambda lines: [("tt", -80.0)] + lines[1:], "figure at 'tt' names none"),
    (lambda lines: [("ss_cold sample 1", -80.0)] + lines[1:], "has figures at ss_cold, tt, not at tt"),
])
def test_broken_per_sample_row_fails(change, words):
    lines = change(samples("tt", [-81.5, -72.25, -90.0]))
    values = {"thd_midband": lines} if lines else {}
    with pytest.raises(MeasureError, match=words):
        sheet.locked(values, THD_ROW)


def test_per_sample_row_with_two_limits_has_no_worst():
    with pytest.raises(MeasureError, match="both a min and a max"):
        sheet.locked({"thd_midband": samples("tt", [-81.5, -72.25, -90.0])}, {**THD_ROW, "min": -100})


def test_statistic_row_has_one_figure_a_corner():
    row = {"name": "midband_yield", "min": 0.99, "samples": 200, "statistic": "mean", "corners": ["ss_cold"]}
    assert sheet.locked({"midband_yield": [("ss_cold, mean of 200 samples", 0.995)]}, row) == {"ss_cold": 0.995}
    with pytest.raises(MeasureError, match="2 figures at ss_cold, not one"):
        sheet.locked({"midband_yield": [("ss_cold, mean of 200 samples", 0.995)] * 2}, row)


@pytest.mark.parametrize("row, words", [
    ({"name": "y", "min": 0.99, "samples": 200, "statistic": "mean", "corners": ["ss_cold"]},
     "The y row is the mean of a 0/1 figure over 200 mismatch samples at ss_cold."),
    ({"name": "s", "max": 2, "samples": 30, "statistic": "sigma"},
     "The s row is the sigma of its figure over 30 mismatch samples at tt, ss_cold and ff_hot."),
    ({**THD_ROW, "samples": 20}, "The thd_midband row judges each of its 20 mismatch samples at tt on its own, and "
                                 "its figure is the worst sample, the greatest."),
    ({**CMRR_ROW, "samples": 20}, "The cmrr_midband row judges each of its 20 mismatch samples at tt on its own, "
                                  "and its figure is the worst sample, the least."),
    ({"name": "plain", "max": 1}, None),
])
def test_sample_words_follow_the_statistic(row, words):
    assert sheet.sample_words(row) == words


@pytest.mark.parametrize("values, least, greatest", [
    ((0.0, 0.0, 0.0), "0 (all)", "0 (all)"),
    ((1.0, 2.0, 1.0), "1.00 (ss_cold, ff_hot)", "2.00 (tt)"),
    ((2.0, 1.0, 1.0), "1.00 (tt, ff_hot)", "2.00 (ss_cold)"),
])
def test_tied_corners_are_all_named(values, least, greatest):
    found = dict(zip(("ss_cold", "tt", "ff_hot"), values))
    assert sheet.spread(found)[0] == least and sheet.spread(found)[2] == greatest


def test_row_words_and_project_row_lookup():
    assert sheet.row_words(sheet.spec_row(CONFIG, "out_leakage", "c")) == "the out_leakage row (at most 10 nA at tt alone)"
    assert sheet.row_words(sheet.spec_row(CONFIG, "wake", "c")) == "the wake row (at most 20 us at every corner)"
    with pytest.raises(MeasureError, match="signoff/drago_rail.toml has no row pd_current_ss"):
        sheet.spec_row(CONFIG, "pd_current_ss", "signoff/drago_rail.toml")


# ---- gain-of-two runs ------------------------------------------------------------------
def g2_job(bench, corner="tt"):
    return runs.Job(bench, corner, config=runs.G2_CONFIG, no_samples=bench == "g2_gain")


def test_g2_runs_give_their_figures():
    gain = runs.parse(g2_job("g2_gain"), read("datasheet_g2_gain_tt.txt"), 0)
    assert gain.figures["gain"] == 1.9994 and gain.figures["offset_change_mv"] == 0.19731
    assert gain.schematic == ["bias_ref", "summing", "class_ab"]
    swing = runs.parse(g2_job("g2_swing"), read("datasheet_g2_swing_tt.txt"), 0)
    assert swing.figures == {"rail_gap_mv": 29.162, "gap_low_mv": 18.596, "gap_high_mv": 29.162}
    current = runs.parse(g2_job("g2_iq"), read("datasheet_g2_iq_tt.txt"), 0)
    assert current.figures == {"idd_ref_ua": 116.28, "idd_low_ua": 88.565, "idd_high_ua": 212.17}
    noise = runs.parse(g2_job("g2_noise"), read("datasheet_g2_noise_tt.txt"), 0)
    assert (noise.figures["en_10k_low_nv"], noise.figures["en_10k_high_nv"]) == (42.018, 36.89)
    loaded = runs.parse(g2_job("g2_pm_load"), read("datasheet_g2_pm_load_tt.txt"), 0)
    follower = runs.parse(job("pm_load", "tt"), read("datasheet_pm_load_tt.txt"), 0)
    assert (loaded.figures["pm_47p_deg"], follower.figures["pm_47p_deg"]) == (63.396, 51.59)


def test_g2_gain_with_samples_fails():
    text = read("datasheet_g2_gain_tt.txt").replace("g2_gain tt:", "g2_gain tt mismatch:")
    with pytest.raises(MeasureError, match="is a mismatch run"):
        runs.parse(g2_job("g2_gain"), text, 0)
    with pytest.raises(MeasureError, match="not this run"):
        runs.parse(g2_job("g2_gain"), read("datasheet_g2_iq_tt.txt"), 0)


def test_g2_runs_are_planned_at_the_locked_corners():
    planned = runs.jobs(cores=2)
    g2 = [one for one in planned if one.config == runs.G2_CONFIG]
    assert sorted({one.bench for one in g2}) == sorted(runs.G2_BENCHES + (runs.G2_MODEL,))
    assert len(g2) == 3 * (len(runs.G2_BENCHES) + 1) and len(runs.G2_BENCHES) == 9
    for one in g2:
        words = one.command()
        assert words[:4] == ["signoff", "sim", "signoff/drago_rail_g2.toml", one.bench]
        assert ("--samples" in words) == (one.bench == "g2_gain") and not one.samples
        if one.bench == "g2_gain":
            assert words[words.index("--samples") + 1] == "0"
        assert words[words.index("--out") + 1] == f"build/datasheet/{one.bench}_{one.corner}"
    follower = [one for one in planned if one.bench == "pm_load"]
    assert sorted(one.corner for one in follower) == sorted(runs.CORNERS)
    assert all(one.config == runs.CONFIG for one in follower)


def test_g2_model_is_run_when_configured(tmp_path):
    text = (ROOT / runs.G2_CONFIG).read_text()
    (tmp_path / "g2.toml").write_text(text.replace('name    = "g2_model"', 'name    = "g2_other"'))
    assert runs.G2_MODEL not in {one.bench for one in runs.jobs(g2_config=tmp_path / "g2.toml")}
    (tmp_path / "g2.toml").write_text(text)
    planned = [one for one in runs.jobs(g2_config=tmp_path / "g2.toml") if one.bench == runs.G2_MODEL]
    assert sorted(one.corner for one in planned) == sorted(runs.CORNERS)
    assert all("--samples" not in one.command() for one in planned)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('name = "g2_noise"', 'name = "g2_hum"'), "has no bench g2_noise"),
    (lambda text: text.replace("[[bench]]", "[[bench]", 1), "no bench names"),
])
def test_broken_g2_configuration_fails(tmp_path, change, words):
    (tmp_path / "g2.toml").write_text(change((ROOT / runs.G2_CONFIG).read_text()))
    with pytest.raises(MeasureError, match=words):
        runs.jobs(g2_config=tmp_path / "g2.toml")
    with pytest.raises(MeasureError, match="no such file"):
        runs.jobs(g2_config=tmp_path / "none.toml")


def test_g2_figures_are_written_and_read_back(tmp_path):
    made = [runs.parse(g2_job("g2_gain"), read("datasheet_g2_gain_tt.txt"), 0),
            runs.parse(job("pm_load", "tt"), read("datasheet_pm_load_tt.txt"), 0)]
    runs.write_figures(tmp_path / "figures.csv", made)
    runs.write_runs(tmp_path / "runs.csv", made)
    figures, commands = runs.read_figures(tmp_path / "figures.csv")
    assert figures[("g2_gain", "tt")]["offset_change_mv"] == pytest.approx(0.19731)
    assert figures[("pm_load", "tt")]["pm_1000p_deg"] == pytest.approx(12.757)
    assert commands[("g2_gain", "tt")].startswith("signoff sim signoff/drago_rail_g2.toml g2_gain --corner tt "
                                                  "--out build/datasheet/g2_gain_tt --samples 0")
    listed = runs.read_runs(tmp_path / "runs.csv")
    assert listed[("g2_gain", "tt")].out == ROOT / "build/datasheet/g2_gain_tt"


# ---- gain-of-two sections ------------------------------------------------------------------
G2_CONFIG = sheet.read_toml(ROOT / runs.G2_CONFIG)
G2_EXTRACTED = ["bias_ref", "summing", "class_ab"], ["divider", "input_stage"]

# figures unequal at every corner and between neighbouring names
G2_MEASURED = {
    "g2_noise": {"en_10k_low_nv": (42.018, 51.2, 37.7), "en_10k_mid_nv": (36.088, 44.1, 33.3),
                 "en_10k_high_nv": (36.89, 45.6, 34.4)},
    "g2_gain": {"offset_change_mv": (0.19731, 0.311, 0.152)},
    "g2_iq": {"idd_ref_ua": (116.28, 82.4, 161.0), "idd_low_ua": (88.565, 61.3, 127.0),
              "idd_high_ua": (212.17, 171.0, 268.0)},
    "g2_pd_current": {"idd_na": (5.3926, 4.2, 371.0)},
    "pm_load": {f"pm_{load}p_deg": (tt, tt + 3, tt - 4) for load, tt in
                zip((10, 22, 47, 100, 220, 470, 1000), (77.783, 66.168, 51.59, 37.822, 26.421, 18.403, 12.757))},
    "g2_pm_load": {f"pm_{load}p_deg": (tt, tt + 2, tt - 5) for load, tt in
                   zip((10, 22, 47, 100, 220, 470, 1000), (81.14, 74.561, 63.396, 49.068, 35.045, 24.578, 17.093))},
    "g2_model": {"bw_model_mhz": (2.05, 1.41, 2.72), "bw_transistors_mhz": (1.9784, 1.38, 2.61),
                 "bw_error_pct": (3.6, 2.2, 4.2)},
}


def g2_measured():
    return {(bench, corner): {name: values[index] for name, values in names.items()}
            for bench, names in G2_MEASURED.items() for index, corner in enumerate(runs.CORNERS)}


def g2_listed(figures):
    return {(bench, corner): runs.Listed(0, *(G2_EXTRACTED if bench.startswith("g2_") else EXTRACTED), ROOT, "")
            for bench, corner in figures}


def test_g2_views_and_commands():
    made = g2_listed(g2_measured())
    assert sheet.source_of(made, "g2_noise") == "extracted input stage and divider"
    assert sheet.source_of(made, "pm_load") == "extracted input stage"
    made[("g2_iq", "ss_cold")] = runs.Listed(0, ["bias_ref", "divider"], ["input_stage"], ROOT, "")
    assert sheet.view_of(made, "g2_iq", "ss_cold") == "extracted input stage and schematic divider"
    made[("g2_iq", "tt")] = runs.Listed(0, ["bias_ref"], ["input_stage"], ROOT, "")
    with pytest.raises(MeasureError, match="g2_iq at tt names no netlist of divider"):
        sheet.source_of(made, "g2_iq")
    assert sheet.sim_command("g2_gain", samples=0) == \
        "``signoff sim signoff/drago_rail_g2.toml g2_gain --corner C --samples 0``"
    assert sheet.sim_command("pm_load", "tt") == "``signoff sim signoff/drago_rail.toml pm_load --corner tt``"


def test_g2_design_follows_the_spice_ports():
    name, ports = sheet.read_ports(ROOT / "cells" / "drago_rail_g2.spice")
    assert name == "drago_rail_g2" and ports == list(sheet.G2_PINS)
    text = sheet.g2_design(ports)
    pins, = tables(text)
    assert cell(pins, ["ref"], "Direction") == "input" and "low-impedance" in cell(pins, ["ref"], "Function")
    words = " ".join(text.split())
    assert "out = 2 inp - ref" in words and "from 0.5 V to 1.3 V at 1.8 V" in words
    assert "through 10 ohm, which lowers the gain by 0.025%" in words and "reaches 20 uA" in words
    with pytest.raises(MeasureError, match="not inp out ref vdd vss en"):
        sheet.g2_design(["inp", "ref", "out", "vdd", "vss", "en"])


def test_divider_units_from_the_cell():
    assert sheet.read_divider(ROOT / "cells" / "divider.spice") == \
        {"upper": 4, "lower": 4, "dummies": 2, "w": 2.85, "l": 42.5}


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"^xrb2 .*\n", "", text, flags=re.M), "no single string of units from tap to bottom"),
    (lambda text: text.replace("xra3  a2   a3   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5",
                               "xra3  a2   a3   vss  sky130_fd_pr__res_high_po w=1.41 l=42.5"), "not all one size"),
    (lambda text: text.replace(".ends", "xrx  q1 q2 vss sky130_fd_pr__res_high_po w=2.85 l=42.5\n.ends"),
     "1 units are in neither string"),
    (lambda text: text.replace(".subckt divider top tap bottom vss", ".subckt divider top tap bottom"), "ports"),
    (lambda text: text.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"), "no res_high_po units"),
])
def test_broken_divider_cell_fails(tmp_path, change, words):
    (tmp_path / "divider.spice").write_text(change((ROOT / "cells" / "divider.spice").read_text()))
    with pytest.raises(MeasureError, match=words):
        sheet.read_divider(tmp_path / "divider.spice")


DIVIDER_ROW = {"name": "gain_error", "figure": "divider.gain_error_pct", "max": 0.25, "samples": 2,
               "corners": ["tt", "ss_cold", "ff_hot"], "unit": "%"}


def divider_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


GOOD_SAMPLES = ["gain_error,tt sample 1,0.0881,%,layout", "gain_error,tt sample 2,0.0418,%,layout",
                "gain_error,ss_cold sample 1,0.1898,%,layout", "gain_error,ss_cold sample 2,0.0123,%,layout",
                "gain_error,ff_hot sample 1,0.0020,%,layout", "gain_error,ff_hot sample 2,0.1155,%,layout",
                "other,tt,5,%,schematic"]


def test_divider_samples_and_table(tmp_path):
    samples = sheet.read_samples(divider_values(tmp_path / "values.csv", GOOD_SAMPLES), DIVIDER_ROW)
    assert samples == {"tt": [0.0881, 0.0418], "ss_cold": [0.1898, 0.0123], "ff_hot": [0.0020, 0.1155]}
    (tmp_path / "magic.log").write_text("input_stage bbox um: -21.3 0.0 21.3 54.4\n"
                                        "divider bbox um: -17.51 -27.4 17.51 24.47\n")
    bbox = sheet.read_bbox(tmp_path / "magic.log", "divider")
    assert bbox == (pytest.approx(35.02), pytest.approx(51.87))
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "figures": {"divider.area_um2": 1838.2724}}')
    area = sheet.read_stage_area(tmp_path, "divider")
    text = sheet.g2_divider(sheet.read_divider(ROOT / "cells" / "divider.spice"), bbox, area, DIVIDER_ROW, samples)
    rows, = tables(text)
    assert [cell(rows, ["ss_cold"], column) for column in ("Samples", "Least", "Greatest", "Status")] == \
        ["2", "0.0123", "0.190", "met"]
    assert cell(rows, ["ff_hot"], "Greatest") == "0.116" and cell(rows, ["tt"], "Least") == "0.0418"
    words = " ".join(text.split())
    assert "4 res_high_po units in series, every unit 2.85 um wide and 42.5 um long, and 2 dummy units" in words
    assert "area of 1838 um2" in words and "35.0 um by 51.9 um" in words and "ended in PASS" in words
    assert "held by the gain_error row (at most 0.25 % at tt, ss_cold and ff_hot alone) of the same" in words


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:-2], "not 2 samples at ff_hot"),
    (lambda lines: [line for line in lines if not line.startswith("gain_error,ss_cold")], "not at tt, ss_cold, ff_hot"),
    (lambda lines: [lines[0].replace("layout", "schematic")] + lines[1:], "on the schematic, not the layout"),
    (lambda lines: [lines[0].replace("0.0881", "x")] + lines[1:], "not a number"),
])
def test_broken_divider_samples_fail(tmp_path, change, words):
    with pytest.raises(MeasureError, match=words):
        sheet.read_samples(divider_values(tmp_path / "values.csv", change(list(GOOD_SAMPLES))), DIVIDER_ROW)


def test_missing_divider_sign_off_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file; run signoff run signoff/divider.toml"):
        sheet.read_stage_area(tmp_path, "divider")
    (tmp_path / "magic.log").write_text("input_stage bbox um: -21.3 0.0 21.3 54.4\n")
    with pytest.raises(MeasureError, match="0 divider bbox lines"):
        sheet.read_bbox(tmp_path / "magic.log", "divider")


def g2_values():
    """Sign-off figures of every row of the gain-of-two configuration, unequal at every corner."""
    corners = ("tt", "ss_cold", "ff_hot", "fs_cold")
    return {"g2_gain_error": list(zip(corners, (0.0307, 0.0412, 0.0256, 0.0388))),
            "g2_gain_yield": [("ss_cold, mean of 200 samples", 1.0)],
            "g2_bandwidth": list(zip(corners, (1.9784, 1.38, 2.61, 1.62))),
            "g2_phase_margin": list(zip(corners, (80.957, 82.1, 77.4, 81.5))),
            "g2_settling": list(zip(corners, (0.8718, 1.21, 0.64, 1.05))),
            "g2_swing": [(f"{corner} vdd=1.62", value) for corner, value in zip(corners, (29.162, 31.4, 33.9, 27.5))],
            "g2_model_bandwidth": list(zip(corners, (0.74, 0.54, 0.63, 0.33)))}


def test_g2_rows_at_every_corner():
    text = sheet.g2_rows(G2_CONFIG, g2_values(), "PASS", {})
    rows, conditions = tables(text)
    assert rows[0] == ["Row", "Limit", "tt", "ss_cold", "ff_hot", "fs_cold", "Source", "Status"]
    assert [line[0] for line in rows[1:]] == [row["name"] for row in G2_CONFIG["spec"]]
    assert [cell(rows, ["g2_bandwidth"], corner) for corner in ("tt", "ss_cold", "ff_hot", "fs_cold")] == \
        ["1.98", "1.38", "2.61", "1.62"]
    assert [cell(rows, ["g2_gain_yield"], corner) for corner in ("tt", "ss_cold", "ff_hot", "fs_cold")] == \
        ["-", "1.00", "-", "-"]
    assert cell(rows, ["g2_swing"], "fs_cold") == "27.5" and cell(rows, ["g2_swing"], "Limit") == "at most 80 mV"
    assert cell(rows, ["g2_settling"], "Source") == "extracted input stage and divider"
    assert all(line[-1] == "met" for line in rows[1:])
    assert cell(conditions, ["g2_bandwidth"], "Conditions") == sheet.spec_row(G2_CONFIG, "g2_bandwidth")["about"]
    words = " ".join(text.split())
    assert "``signoff run signoff/drago_rail_g2.toml``, which ended in SIGNOFF PASS" in words
    assert "The g2_swing row runs at VDD = 1.62 V at every corner." in words
    assert "over 200 mismatch samples at ss_cold" in words


def test_g2_row_missed_at_the_project_corner():
    values = g2_values()
    values["g2_bandwidth"][-1] = ("fs_cold", 0.7)
    rows, _ = tables(sheet.g2_rows(G2_CONFIG, values, "FAIL", {"g2_bandwidth": "slow at fs"}))
    assert cell(rows, ["g2_bandwidth"], "Status") == "missed, pending"
    assert cell(rows, ["g2_bandwidth"], "fs_cold") == "0.700"


def test_g2_model_row_is_taken_when_configured():
    config = {**G2_CONFIG, "spec": [row for row in G2_CONFIG["spec"] if row["name"] != "g2_model_bandwidth"]}
    values = {name: found for name, found in g2_values().items() if name != "g2_model_bandwidth"}
    rows, _ = tables(sheet.g2_rows(config, values, "PASS", {}))
    assert "g2_model_bandwidth" not in [line[0] for line in rows]
    rows, _ = tables(sheet.g2_rows(G2_CONFIG, g2_values(), "PASS", {}))
    assert cell(rows, ["g2_model_bandwidth"], "Source") == "model against extracted input stage and divider"
    assert [cell(rows, ["g2_model_bandwidth"], corner) for corner in ("ss_cold", "fs_cold")] == ["0.540", "0.330"]


@pytest.mark.parametrize("change, words", [
    (lambda values: values.pop("g2_settling"), "no figure for row g2_settling"),
    (lambda values: values["g2_phase_margin"].pop(3), "g2_phase_margin has figures at tt, ss_cold, ff_hot, not at"),
    (lambda values: values["g2_gain_yield"].append(("tt, mean of 200 samples", 1.0)), "g2_gain_yield has figures"),
])
def test_broken_g2_rows_fail(change, words):
    values = g2_values()
    change(values)
    with pytest.raises(MeasureError, match=words):
        sheet.g2_rows(G2_CONFIG, values, "PASS", {})


def test_g2_figures_land_in_their_cells():
    figures = g2_measured()
    text = sheet.g2_figures(figures, g2_listed(figures), runs.G2_BENCHES)
    printed, = tables(text)
    assert [cell(printed, ["Noise at 10 kHz, out at 0.1 V"], corner) for corner in runs.CORNERS] == \
        ["42.0", "51.2", "37.7"]
    assert cell(printed, ["Noise at 10 kHz, out at VDD - 0.1 V"], "ss_cold") == "45.6"
    assert cell(printed, ["Input offset change over the swing"], "tt") == "0.197"
    assert [cell(printed, [label], "tt") for label in ("Supply current, out at ref", "Supply current, out at 0.1 V",
                                                        "Supply current, out at VDD - 0.1 V")] == \
        ["116", "88.6", "212"]
    assert cell(printed, ["Supply current, en low"], "ff_hot") == "371"
    words = " ".join(text.split())
    assert "on the extracted input stage and divider" in words
    assert "``signoff sim signoff/drago_rail_g2.toml g2_gain --corner C --samples 0``" in words
    assert "load and the divider, 100 uA at 1.8 V" in words
    assert "Verilog-A" not in words


def test_g2_model_figures_when_configured():
    figures = g2_measured()
    text = sheet.g2_figures(figures, g2_listed(figures), runs.G2_BENCHES + (runs.G2_MODEL,))
    _, model = tables(text)
    assert cell(model, ["Closed-loop bandwidth", "model"], "ss_cold") == "1.41"
    assert cell(model, ["Closed-loop bandwidth", "extracted input stage and divider"], "ff_hot") == "2.61"
    assert cell(model, ["Bandwidth error", "model against transistors"], "tt") == "3.60"
    del figures[(runs.G2_MODEL, "tt")]["bw_error_pct"]
    with pytest.raises(MeasureError, match="g2_model at tt printed no bw_error_pct"):
        sheet.g2_figures(figures, g2_listed(figures), runs.G2_BENCHES + (runs.G2_MODEL,))


@pytest.mark.parametrize("bench, corner, name", [
    ("g2_noise", "ff_hot", "en_10k_mid_nv"), ("g2_gain", "ss_cold", "offset_change_mv"),
    ("g2_iq", "tt", "idd_high_ua"), ("g2_pd_current", "ss_cold", "idd_na"),
])
def test_missing_g2_figure_fails(bench, corner, name):
    figures = g2_measured()
    del figures[(bench, corner)][name]
    with pytest.raises(MeasureError, match=f"{bench} at {corner} printed no {name}"):
        sheet.g2_figures(figures, g2_listed(figures), runs.G2_BENCHES)


def test_g2_figures_on_mixed_views_fail():
    figures = g2_measured()
    made = g2_listed(figures)
    made[("g2_iq", "tt")] = runs.Listed(0, ["bias_ref", "divider", "input_stage"], [], ROOT, "")
    with pytest.raises(MeasureError, match="do not share one view"):
        sheet.g2_figures(figures, made, runs.G2_BENCHES)


def test_phase_margin_against_load_for_both_versions():
    figures = g2_measured()
    text = sheet.capacitive_load(figures, g2_listed(figures))
    margins, = tables(text)
    assert margins[0] == ["Load (pF)", "Follower tt", "Follower ss_cold", "Follower ff_hot",
                          "Gain of two tt", "Gain of two ss_cold", "Gain of two ff_hot"]
    assert [line[0] for line in margins[1:]] == ["10", "22", "47", "100", "220", "470", "1000"]
    assert cell(margins, ["47"], "Follower tt") == "51.6" and cell(margins, ["47"], "Gain of two tt") == "63.4"
    assert cell(margins, ["1000"], "Follower ss_cold") == "15.8" and cell(margins, ["1000"], "Gain of two ff_hot") == "12.1"
    words = " ".join(text.split())
    assert "``signoff sim signoff/drago_rail.toml pm_load --corner C`` on the extracted input stage." in words
    assert "``signoff sim signoff/drago_rail_g2.toml g2_pm_load --corner C`` on the extracted input stage and " \
           "divider" in words
    assert "driven-right-leg output" in words and "outside the IP" in words
    del figures[("g2_pm_load", "ss_cold")]["pm_220p_deg"]
    with pytest.raises(MeasureError, match="g2_pm_load at ss_cold printed no pm_220p_deg"):
        sheet.capacitive_load(figures, g2_listed(figures))


def test_curves_list_the_gain_of_two_plots(tmp_path):
    figures = g2_measured() | {(bench, corner): {} for bench in ("openloop", "step", "noise", "model", "thd",
                                                                 "thd_transistors", "g2_bandwidth")
                               for corner in runs.CORNERS}
    figures[("offset", "ss_cold")] = {}
    made = g2_listed(figures)
    (tmp_path / "figures.csv").write_text("")
    os.utime(tmp_path / "figures.csv", (1000, 1000))
    names = ("ugf_vs_cm.png", "open_loop_bode.png", "step.png", "offset_histogram.png", "noise.png",
             "thd_spectrum.png", "g2_closed_loop.png", "pm_load.png")
    for name in names:
        (tmp_path / name).write_text("")
    words = " ".join(sheet.curves(made, tmp_path, tmp_path / "figures.csv").split())
    assert words.startswith("10. Curves")
    assert ".. figure:: plots/g2_closed_loop.png Closed-loop gain and phase of the gain-of-two version" in words
    assert "(``signoff sim signoff/drago_rail_g2.toml g2_bandwidth --corner C``)" in words
    assert ".. figure:: plots/pm_load.png Phase margin against load capacitance" in words
    (tmp_path / "pm_load.png").unlink()
    with pytest.raises(MeasureError, match="pm_load.png is missing"):
        sheet.curves(made, tmp_path, tmp_path / "figures.csv")
