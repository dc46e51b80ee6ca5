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
    assert len({(one.key, one.corner) for one in planned}) == len(planned) == 1 + 13 * 3 + 3 + 2
    assert all(one.cores <= 2 for one in planned)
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


# ---- sign-off rows of the project -----------------------------------------------------------
def project_values():
    return {"op": [(corner, 0.0) for corner in ("tt", "ss_cold", "ff_hot", "fs_cold")],
            "op_false": [(corner, 0.0) for corner in ("tt", "ss_cold", "ff_hot", "fs_cold")],
            "pd_current_tt": [("tt", 5.3947)],
            "pd_current": [("tt", 5.3947), ("ss_cold", 4.2134), ("ff_hot", 372.74), ("fs_cold", 14.771)],
            "out_leakage": [("tt", 0.077502)],
            "out_leakage_corners": [("tt", 0.077502), ("ss_cold", 0.056366), ("ff_hot", 48.708), ("fs_cold", 1.4374)],
            "wake": [("tt", 3.6036), ("ss_cold", 5.273), ("ff_hot", 2.4697), ("fs_cold", 4.3531)],
            "model_ugf": [("tt", 3.2), ("ss_cold", 2.2), ("ff_hot", 4.5), ("fs_cold", 3.0)],
            "model_ugf_spread": [("tt", 0.091), ("ss_cold", 0.090), ("ff_hot", 0.105), ("fs_cold", 0.099)]}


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

    words = " ".join(text.split())
    assert "The project holds pd_current_tt at tt alone, because the power-down current" in words
    assert "The project holds out_leakage at tt alone, because the output" in words
    assert ("op, op_false, pd_current_tt, pd_current, out_leakage, out_leakage_corners and wake, because the record "
            "has no run of the op, pd_current, out_leakage and wake benches") in words
    assert "model_ugf and model_ugf_spread, because the model benches are not run at the crossings" in words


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
