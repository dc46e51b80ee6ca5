# ----------------------------------------------------------------------------
# test_datasheet.py  Datasheet runs, figures and record readers
# ----------------------------------------------------------------------------
import importlib.util
import json
import os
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
    assert len({(one.bench, one.corner) for one in planned}) == len(planned) == 1 + 8 * 3 + 2
    assert all(one.cores <= 2 for one in planned)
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
