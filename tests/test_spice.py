# ----------------------------------------------------------------------------
# test_spice.py  Deck assembly and ngspice log checks
# ----------------------------------------------------------------------------
import pytest

from meas import spice
from meas.wrdata import MeasureError


def test_includes_are_inlined_beside_the_deck_then_in_the_run_folder(tmp_path):
    decks, run = tmp_path / "decks", tmp_path / "run"
    decks.mkdir()
    run.mkdir()
    (decks / "deck.sp").write_text("title\n.include part.inc\n.include made.inc\n.end\n")
    (decks / "part.inc").write_text("r1 a b 1k\n.include inner.inc\n")
    (decks / "inner.inc").write_text("c1 a 0 1p\n")
    (run / "made.inc").write_text(".param level = 1\n")
    lines = spice.inline(decks / "deck.sp", local=run)
    assert lines == ["title", "r1 a b 1k", "c1 a 0 1p", ".param level = 1", ".end"]


def test_absolute_includes_are_left_to_ngspice(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include /opt/models.lib\n")
    assert spice.inline(tmp_path / "deck.sp")[1] == ".include /opt/models.lib"


def test_missing_include_is_refused(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.inc\n")
    with pytest.raises(MeasureError, match="gone.inc"):
        spice.inline(tmp_path / "deck.sp")


def test_include_loop_is_refused(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include deck.sp\n")
    with pytest.raises(MeasureError, match="itself"):
        spice.inline(tmp_path / "deck.sp")


def test_assembled_deck_keeps_its_title_first_and_loads_the_model_before_the_circuit(tmp_path):
    (tmp_path / "deck.sp").write_text("my title\nr1 a 0 1k\n.end\n")
    for name in ("header.spice", "cells.spice", "model.osdi"):
        (tmp_path / name).write_text("")
    target = spice.assemble(tmp_path / "deck.sp", tmp_path / "run" / "run.sp", header=tmp_path / "header.spice",
                            netlist=tmp_path / "cells.spice", osdi=tmp_path / "model.osdi")
    lines = target.read_text().splitlines()
    assert lines[0] == "my title"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[3:6] == [".control", f"pre_osdi {tmp_path / 'model.osdi'}", ".endc"]
    assert lines.index("r1 a 0 1k") > 5


def test_deck_without_a_title_is_refused(tmp_path):
    (tmp_path / "deck.sp").write_text(".include x.inc\n")
    with pytest.raises(MeasureError, match="title"):
        spice.assemble(tmp_path / "deck.sp", tmp_path / "run.sp")


def test_missing_header_or_model_is_refused(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(MeasureError, match="header"):
        spice.assemble(tmp_path / "deck.sp", tmp_path / "run.sp", header=tmp_path / "none.spice")
    with pytest.raises(MeasureError, match="compiled model"):
        spice.assemble(tmp_path / "deck.sp", tmp_path / "run.sp", osdi=tmp_path / "none.osdi")


@pytest.mark.parametrize("line", [
    "Error: no such vector gm",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "Warning: singular matrix:  check node xdut.gp",
    "Error on line 12 : could not find a valid modelname",
    "ERROR: (external) unknown parameter gm_21",
])
def test_log_with_trouble_is_refused(line):
    with pytest.raises(MeasureError):
        spice.check_log(f"Circuit: title\n{line}\nNo. of Data Rows : 1\n", "run.log")


def test_clean_log_passes():
    spice.check_log("Circuit: title\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 61\n", "run.log")
