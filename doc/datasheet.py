#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  Writes datasheet.rst from the datasheet runs
# ----------------------------------------------------------------------------
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import plots  # noqa: E402
from meas.datasheet import (CONFIG, CORNERS, DRAWN, FIGURES, FOLDER, G2_CONFIG, G2_DRAWN, G2_MODEL,  # noqa: E402
                            MODEL_BENCHES, OFFSET_SAMPLES, RUNS, SCHEMATIC_CONFIG, STATE, TRANSITION, config_benches,
                            need, read_csv, read_figures, read_runs, read_state, run_folder)
from meas import g2_iq, grid, modes, offset, op, out_leakage, pd_current, pm_load, rst, transition, wake  # noqa: E402
from meas.startup import BAND, DESIGN_A  # noqa: E402
from meas.rst import listing, wrap  # noqa: E402
from meas.wrdata import MeasureError  # noqa: E402

LIMITS = "signoff/drago_rail.limits.toml"
SIGNOFF = ROOT / "build" / "signoff" / "drago_rail"
CROSSINGS = ROOT / "doc" / "crossings.rst"
CROSSING_CONFIG = "crossings/crossings.toml"
CROSSING_VIEW = "extracted"
README = ROOT / "README.md"
MAGIC_LOG = ROOT / "build" / "layout" / "magic.log"
STAGE_SIGNOFF = ROOT / "build" / "signoff" / "input_stage"
G2_SIGNOFF = ROOT / "build" / "signoff" / "drago_rail_g2"
DIVIDER_SIGNOFF = ROOT / "build" / "signoff" / "divider"
DIVIDER_CONFIG = "signoff/divider.toml"
DIVIDER_CELL = "cells/divider.spice"
G2_CELL = "cells/drago_rail_g2.spice"
LAYOUT_PICTURES = {"input_stage": "input_stage_layout.png", "divider": "divider_layout.png"}
OUTPUT = ROOT / "doc" / "datasheet.rst"
RUN_COMMAND = "signoff run signoff/drago_rail.toml"
G2_RUN_COMMAND = f"signoff run {G2_CONFIG}"
PINS = {
    "inp": ("input",  "Non-inverting input, the signal to buffer, 0 V to VDD"),
    "inn": ("input",  "Inverting input, tied to out for the unity-gain buffer"),
    "out": ("output", "Buffer output, rail to rail into 10 pF and 10 kohm"),
    "vdd": ("supply", "Positive supply, 1.62 V to 1.98 V"),
    "vss": ("supply", "Ground"),
    "en":  ("input",  "Enable, active high at 1.8 V CMOS levels, low for power-down with out at high impedance"),
}
G2_PINS = {
    "inp": ("input",  "Signal input, out = 2 inp - ref"),
    "out": ("output", "Output, rail to rail into 10 pF and 10 kohm and the divider"),
    "ref": ("input",  "Reference of the gain, driven from a low-impedance mid-supply"),
    "vdd": ("supply", "Positive supply, 1.62 V to 1.98 V"),
    "vss": ("supply", "Ground"),
    "en":  ("input",  "Enable, active high at 1.8 V CMOS levels, low for power-down"),
}

# Divider string at tt and 27 C, from an op of cells/divider.spice on the
# kit's tt models. No bench prints it, and the gain depends on the ratio alone.
STRING_OHM = 19.9e3
REF_SOURCE_OHM = 10

AT_WORDS = {"vdd": "VDD = {value:g} V", "temp": "{value:g} C"}
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}
AGAINST = {"model.ugf_error_pct", "model.pm_error_deg"}
CM_KNOTS = ["gm", "share", "itailn", "vos"]
OUTPUT_KNOTS = ["abp", "abn", "gmp", "gmn", "go"]
OUTPUT_CM_KNOTS = [f"{family}_cm" for family in OUTPUT_KNOTS]
SAMPLE_WHERE = re.compile(r".*\bsample (\d+)")
STEP = "midband_step_mv"
CLEARANCE_TOLERANCE_V = 1e-4
STEP_TOLERANCE_MV = 1e-3

EXTRACTED = "extracted input stage"
G2_EXTRACTED = "extracted input stage and divider"
SCHEMATIC = "schematic"
MODEL = "model"
G2_AGAINST = {f"{G2_MODEL}.bw_error_pct"}

BLOCKS = {
    "bias_ref":    "Beta-multiplier reference with start-up, held off by en low",
    "input_stage": "Complementary lvt pairs, tail-current steering",
    "summing":     "Folded-cascode summing of both pairs",
    "class_ab":    "Floating source, class-AB output, Miller network, output off by en low",
}


# ----------------------------------------------------------------------------
# Numbers and rst
# ----------------------------------------------------------------------------
def number(value, digits=3):
    """value to digits significant figures, keeping every digit left of the point."""
    value = float(value)
    if value == 0:
        return "0"
    if abs(value) >= 10 ** (digits - 1):
        return f"{value:.0f}"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        return f"{value:.{digits - 1}e}"
    return text.rstrip(".")


def table(header, rows):
    for row in rows:
        if not str(row[0]).strip():
            raise MeasureError(f"table row {row} has no label")
    return rst.table(header, rows)


def heading(title, mark):
    return f"{title}\n{mark * len(title)}"


def sim_command(bench, corner="C", config=None, samples=None):
    """The command of a datasheet run, on the gain-of-two configuration for a g2_ bench."""
    config = config or config_of(bench)
    flag = f" --samples {samples}" if samples is not None else ""
    return f"``signoff sim {config} {bench} --corner {corner}{flag}``"


def config_of(bench):
    return G2_CONFIG if bench.startswith("g2_") else CONFIG


def drawn_of(bench):
    """The drawn cells that a bench simulates."""
    return G2_DRAWN if bench.startswith("g2_") else (DRAWN,)


def count(value):
    """A figure that counts levels, as a whole number."""
    if value != int(value) or value < 0:
        raise MeasureError(f"{value} is no count")
    return str(int(value))


def band_words():
    """The reference current's band, in words."""
    return f"{BAND[0] * DESIGN_A * 1e6:g} to {BAND[1] * DESIGN_A * 1e6:g} uA"


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_values(path):
    """{row: [(where, value)]} from the sign-off's values.csv."""
    table = read_csv(path, ["row", "where", "value", "unit", "netlist"], text=("row", "where", "unit", "netlist"))
    values = {}
    for row, where, value in zip(table["row"], table["where"], table["value"]):
        values.setdefault(row, []).append((where, value))
    return values


def corner_of(where):
    """The corner of a values.csv place such as 'tt vdd=1.62' or 'ss_cold, mean of 200 samples'."""
    return re.split(r"[\s,]", where.strip(), maxsplit=1)[0]


def read_report(folder, pick, what, hint=""):
    """pick(report) of a sign-off's report.json, where what names the parts that pick takes."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file{hint}")
    try:
        return pick(json.loads(path.read_text()))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: no {what} ({error})") from None


def read_verdict(folder, hint=""):
    """(verdict, {row: pending reason}) of the sign-off's report.json."""
    verdict, items = read_report(folder, lambda report: (report["verdict"], report["checks"]["spec"]["items"]),
                                 "verdict or spec items", hint)
    return verdict, {item["name"]: item["pending"] for item in items if item.get("pending")}


def check_signoff_view(folder, drawn=(DRAWN,)):
    """Refuse a sign-off run that did not simulate the extraction of every drawn block."""
    netlists = Path(folder) / "netlists"
    names = {path.name for path in netlists.glob("*.spice")}
    for cell in drawn:
        if f"{cell}.schematic.spice" in names or f"{cell}.spice" not in names:
            raise MeasureError(f"{netlists}: the sign-off did not simulate the extracted {cell}")


def check_fresh(paths, layout=ROOT / "build" / "layout" / "input_stage.gds"):
    """Refuse results older than the drawn block that they simulate."""
    if not Path(layout).is_file():
        raise MeasureError(f"{layout}: no such file; run make layout")
    for path in paths:
        if Path(path).stat().st_mtime < Path(layout).stat().st_mtime:
            raise MeasureError(f"{path} is older than {layout}; run make datasheet")


def view_of(runs, bench, corner):
    """The view of the drawn blocks in one datasheet run, such as 'extracted input stage'."""
    if (bench, corner) not in runs:
        raise MeasureError(f"no datasheet run of {bench} at {corner} in {RUNS}")
    run = runs[(bench, corner)]
    extracted, schematic = [], []
    for cell in drawn_of(bench):
        if cell in run.schematic:
            schematic.append(cell.replace("_", " "))
        elif cell in run.layout:
            extracted.append(cell.replace("_", " "))
        else:
            raise MeasureError(f"the run of {bench} at {corner} names no netlist of {cell}")
    if not extracted:
        return SCHEMATIC
    return f"extracted {listing(extracted)}" + (f" and schematic {listing(schematic)}" if schematic else "")


def source_of(runs, bench, corners=CORNERS):
    """The view of a bench's figures at the given corners, in words."""
    views = {corner: view_of(runs, bench, corner) for corner in corners}
    if len(set(views.values())) == 1:
        return next(iter(views.values()))
    return ", ".join(f"{view} at {corner}" for corner, view in views.items())


def read_crossings(path, view=CROSSING_VIEW):
    """(commit, {bench: {crossing: {column: cell}}}) of one part of the crossings record."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    begin, end = f".. begin part {view}\n", f".. end part {view}\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"{path}: no single part {view}")
    part = text[text.index(begin):text.index(end)]
    made = re.search(r"were made on commit (.+?)\. They took", " ".join(part.split()))
    if not made:
        raise MeasureError(f"{path}: the part {view} does not say on which commit it was made")

    tables = {}
    sections = list(re.finditer(r"^\d+\.\d+ (\w+)\n-+\n", part, re.M))
    for index, section in enumerate(sections):
        body = part[section.end():sections[index + 1].start() if index + 1 < len(sections) else len(part)]
        tables[section[1]] = simple_table(body.splitlines(), f"{path} {section[1]}")
    if not tables:
        raise MeasureError(f"{path}: the part {view} holds no bench")
    return made[1], tables


def simple_table(lines, where):
    """{first cell: {column: cell}} of the first rst simple table in lines."""
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+(  +=+)*", line)]
    if len(rules) < 3 or rules[1] != rules[0] + 2:
        raise MeasureError(f"{where}: no table")
    spans = [match.span() for match in re.finditer(r"=+", lines[rules[0]])]

    def cells(line):
        return [line[start:stop if index + 1 < len(spans) else None].strip()
                for index, (start, stop) in enumerate(spans)]

    header = cells(lines[rules[0] + 1])
    rows = {}
    for line in lines[rules[1] + 1:rules[2]]:
        row = cells(line)
        if not all(row):
            raise MeasureError(f"{where}: a cell is empty in {line!r}")
        rows[row[0]] = dict(zip(header[1:], row[1:]))
    if not rows:
        raise MeasureError(f"{where}: the table has no rows")
    return rows


def crossing_range(tables, bench, name, unit=""):
    """Least to greatest of a figure over the crossings, in words, or None where the record has no such figure."""
    if bench not in tables or not any(name in row for row in tables[bench].values()):
        return None
    values, lacking = [], []
    for crossing, row in tables[bench].items():
        try:
            values.append(float(row.get(name, "")))
        except ValueError:
            lacking.append(crossing)
    if not values:
        return f"no figure ({', '.join(lacking)})"
    text = f"{number(min(values))} to {number(max(values))}" + f" {unit}" * bool(unit)
    return text + (f", none at {', '.join(lacking)}" if lacking else "")


def read_diagram(path):
    """The block diagram of the README, the first fenced block under its block diagram heading."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.search(r"^## \d+\. Block diagram\n.*?^```\n(.*?)^```", path.read_text(), re.M | re.S)
    if not found:
        raise MeasureError(f"{path}: no block diagram")
    return found[1].rstrip("\n")


def read_ports(path):
    """(name, ports) of the first .subckt of a SPICE file, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(r"^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?!\S))*)", text, re.M | re.I)
    if not found:
        raise MeasureError(f"{path}: no .subckt line")
    return found[1], found[2].split()


def read_bbox(path, cell=DRAWN):
    """(width, height) in um of a drawn cell, from the bbox line that make layout prints."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run make layout")
    found = re.findall(rf"^{cell} bbox um: (\S+) (\S+) (\S+) (\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} {cell} bbox lines, not one")
    try:
        left, bottom, right, top = map(float, found[0])
    except ValueError:
        raise MeasureError(f"{path}: the bbox is not four numbers") from None
    if right <= left or top <= bottom:
        raise MeasureError(f"{path}: the bbox is empty")
    return right - left, top - bottom


def read_stage_area(folder, cell=DRAWN):
    """(area in um2, verdict) of a drawn cell's own sign-off, from its report.json."""
    name = f"{cell}.area_um2"
    area, verdict = read_report(folder, lambda report: (float(report["figures"][name]), report["verdict"]),
                                f"{name} or verdict", f"; run signoff run signoff/{cell}.toml")
    if not math.isfinite(area) or area <= 0:
        raise MeasureError(f"{folder}/report.json: the area of {cell} is {area}")
    return area, verdict


def read_divider(path):
    """Units of the divider cell: {'upper': count, 'lower': count, 'dummies': count, 'w': um, 'l': um}.

    The upper string runs from the first port to the second, the lower from
    the second to the third, and a dummy has both ends on the fourth.
    """
    path = Path(path)
    name, ports = read_ports(path)
    if len(ports) != 4:
        raise MeasureError(f"{path}: {name} has the ports {' '.join(ports)}, not top, tap, bottom and body")
    top, tap, bottom, body = ports
    text = re.sub(r"\n\+", " ", path.read_text())
    devices = re.findall(r"^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)", text,
                         re.M | re.I)
    if not devices:
        raise MeasureError(f"{path}: no res_high_po units")
    sizes = {(width, length) for _, _, width, length in devices}
    if len(sizes) != 1:
        raise MeasureError(f"{path}: the units are not all one size")
    units = [(first, second) for first, second, _, _ in devices if (first, second) != (body, body)]

    def string(start, end):
        node, length = start, 0
        while node != end:
            steps = [unit for unit in units if node in unit]
            if len(steps) != 1:
                raise MeasureError(f"{path}: no single string of units from {start} to {end}")
            units.remove(steps[0])
            node = steps[0][1] if steps[0][0] == node else steps[0][0]
            length += 1
        return length

    upper = string(top, tap)
    lower = string(tap, bottom)
    if units:
        raise MeasureError(f"{path}: {len(units)} units are in neither string")
    try:
        width, length = map(float, sizes.pop())
    except ValueError:
        raise MeasureError(f"{path}: the unit size is not two numbers in um") from None
    return {"upper": upper, "lower": lower, "dummies": len(devices) - upper - lower, "w": width, "l": length}


def read_samples(path, row):
    """{corner: [value]} of a mismatch row in a sign-off's values.csv, each from the extracted layout."""
    table = read_csv(path, ["row", "where", "value", "unit", "netlist"], text=("row", "where", "unit", "netlist"))
    found = {}
    for name, where, value, netlist in zip(table["row"], table["where"], table["value"], table["netlist"]):
        if name != row["name"]:
            continue
        if netlist != "layout":
            raise MeasureError(f"{path}: {name} at {where} was simulated on the {netlist}, not the layout")
        found.setdefault(corner_of(where), []).append(value)
    wanted = row.get("corners", list(CORNERS))
    if sorted(found) != sorted(wanted):
        raise MeasureError(f"{path}: {row['name']} has figures at {', '.join(found) or 'no corner'}, "
                           f"not at {', '.join(wanted)}")
    if lacking := [corner for corner in wanted if len(found[corner]) != row["samples"]]:
        raise MeasureError(f"{path}: {row['name']} has not {row['samples']} samples at {', '.join(lacking)}")
    return {corner: found[corner] for corner in wanted}


def read_model_params(path):
    """{name: (value, unit)} of the model's model_params.csv."""
    table = read_csv(path, ["name", "value", "unit"], text=("name", "unit"))
    params = {}
    for name, value, unit in zip(table["name"], table["value"], table["unit"]):
        if name in params:
            raise MeasureError(f"{path}: {name} is listed twice")
        params[name] = (value, unit)
    return params


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
def banner():
    return """\
.. ----------------------------------------------------------------------------
.. datasheet.rst  drago-rail datasheet
.. ----------------------------------------------------------------------------
.. Generated by `make datasheet` from doc/datasheet.py. Nothing in this file
.. is edited by hand.

=========================================================
drago-rail rail-to-rail unity-gain buffer on SKY130
========================================================="""


def corner_words(corner):
    words = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    return words + (f", resistors and capacitors {corner['res']}" if "res" in corner else "")


def description(limits, config, state, runs):
    corners = [[corner["name"], "locked", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                corner.get("res", "typical")] for corner in limits["corner"]]
    corners += [[corner["name"], "project", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                 corner.get("res", "typical")] for corner in config.get("corner", [])]
    conditions = [
        ["Supply (VDD)", "1.62 V to 1.98 V, 1.8 V typical"],
        ["Temperature", "0 C to 85 C, 27 C typical"],
        ["Load on out", "10 pF in parallel with 10 kohm to VDD/2"],
        ["Source at inp", "1 kohm, 10 ns edges"],
        ["Connection", "inn tied to out (unity gain)"],
        ["Enable (en)", "High, driven to VDD through 1 kohm"],
    ]
    return "\n\n".join([
        heading("1. Description", "="),
        wrap("drago-rail is a rail-to-rail input and output unity-gain buffer on SKY130. It drives the ADC in "
             "the analog front end of a wearable ECG and bio-impedance patch, whose input is taken as 10 pF in "
             "parallel with 10 kohm to mid-supply. With out held at mid-supply, its open-loop unity-gain frequency "
             "stays nearly constant as the input common mode moves from 0 V to VDD. As a follower, the loop's "
             "unity-gain frequency falls with out near a rail, most where the 10 kohm load to mid-supply draws "
             "current."),
        wrap("Two complementary input pairs of lvt devices (nfet_01v8_lvt and pfet_01v8_lvt) are biased in weak "
             "to moderate inversion, at a gm/Id of about 20, where gm follows the drain current. The summed gm is "
             "held constant by steering one tail current between the pairs. A PMOS switch at the p pair's common "
             "source takes over the tail as the common mode rises, and a 1:1 NMOS mirror hands that current to the "
             "n pair. The handover is placed below mid-supply, where the ECG signal idles, and section 5.8 gives "
             "its edges. A folded-cascode circuit sums the drain currents of both pairs, and a class-AB output "
             "stage with a floating current source drives out from rail to rail. Miller compensation uses "
             "cap_mim_m3_1 capacitors with res_high_po nulling resistors."),
        wrap("Driving en low powers the buffer down. The reference is then held at zero current and out is left at "
             "high impedance, as section 6 describes."),
        wrap("A gain-of-two version, drago_rail_g2, adds a resistive divider in the feedback path. It is described "
             "in section 7, and section 8 gives the phase margin of both versions against load capacitance."),
        wrap("Every figure in this datasheet is taken under the conditions of the following table, unless its "
             "own table names others."),
        table(["Condition", "Value"], conditions),
        wrap("The figures are given at the three locked corners of the specification in the following table. The "
             "sign-off also holds every row at the project corner, where the AC benches once lost their operating "
             "point."),
        table(["Corner", "Kind", "Process", "VDD (V)", "Temp (C)", "Resistors and capacitors"], corners),
        wrap(f"The input stage is drawn in Magic, and the transistor figures simulate its capacitance-only "
             f"extraction with bias_ref, summing and class_ab on their schematics (junction areas and estimated "
             f"wire loads). Such figures are marked \"{EXTRACTED}\", and those of the gain-of-two version, which "
             f"also simulate the extraction of the drawn divider, \"{G2_EXTRACTED}\". "
             + (f"Figures of runs that simulated the schematic of {DRAWN} are marked \"{SCHEMATIC}\". " if any(
                 DRAWN in run.schematic for run in runs.values()) else "")
             + f"Figures of the Verilog-A model are marked \"{MODEL}\". The bench runs of this datasheet were "
             f"made by ``make datasheet`` on commit {state}, right after its sign-off runs."),
    ])


def pins_and_supply(ports, values, limits, config, figures, runs):
    if ports != list(PINS):
        raise MeasureError(f"drago_rail has the ports {' '.join(ports)}, not {' '.join(PINS)}")
    pins = [[name, direction, function] for name, (direction, function) in PINS.items()]
    row = spec_row(limits, "supply_current")
    signed = single(values, row)
    currents = [need(figures, "iq", corner, "idd_ua") for corner in CORNERS]
    down_row = spec_row(config, "pd_current_tt", CONFIG)
    down = single(values, down_row)
    down_currents = [need(figures, "pd_current", corner, "idd_na") for corner in CORNERS]
    supply = [
        ["Supply voltage", "1.62", "1.8", "1.98", "V", "specification"],
        ["Temperature", "0", "27", "85", "C", "specification"],
        ["Supply current, input at mid-supply", number(min(currents)), number(signed[1]),
         number(max(currents)), "uA", f"{source_of(runs, 'iq')}"],
        ["Supply current, en low", number(min(down_currents)), number(down[1]), number(max(down_currents)), "nA",
         f"{source_of(runs, 'pd_current')}"],
    ]
    return "\n\n".join([
        heading("2. Pins and supply", "="),
        wrap("The pins of drago_rail are listed in SPICE order in the following table."),
        table(["Pin", "Direction", "Function"], pins),
        wrap(f"The supply range and current are given in the following table. The typical current is the "
             f"supply_current row of ``{RUN_COMMAND}`` at tt, whose limit is {limit_words(row)} at typical alone. "
             f"The least and greatest are over the locked corners, from {sim_command('iq')} with the input at "
             f"mid-supply. The current at every range crossing is given in section 5. The current with en low "
             f"is taken in the same way from the {down_row['name']} row and from {sim_command('pd_current')}, "
             f"and section 6 gives it at each corner."),
        table(["Parameter", "Min", "Typ", "Max", "Unit", "Source"], supply),
    ])


def block_diagram(diagram, config):
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    rows = []
    for name in config["library"]["cells"]:
        if name not in BLOCKS:
            raise MeasureError(f"{name} has no description in the datasheet")
        cell, ports = read_ports(ROOT / config["library"]["schematic"].format(cell=name))
        if cell != name:
            raise MeasureError(f"cells/{name}.spice holds {cell}, not {name}")
        rows.append([name, " ".join(ports), "extracted layout" if name in drawn else "schematic", BLOCKS[name]])
    return "\n\n".join([
        heading("3. Block diagram", "="),
        wrap("The buffer is four leaf blocks under one wiring level, cells/drago_rail.spice. Bias crosses the "
             "block boundaries as currents, each into a diode-connected device of the block that uses it."),
        "::\n\n" + "\n".join(f"   {line}".rstrip() for line in diagram.splitlines()),
        wrap("The blocks are listed in the following table, with their ports in SPICE order and the view that "
             "every transistor figure simulates."),
        table(["Block", "Ports", "View", "Function"], rows),
    ])


def spec_row(rules, name, where=LIMITS):
    """The row called name among the spec rows of a limits file or configuration."""
    for row in rules.get("spec", []):
        if row["name"] == name:
            return row
    raise MeasureError(f"{where} has no row {name}")


def row_words(row):
    """A row's name, limit and corners, in words."""
    corners = f"at {listing(row['corners'])} alone" if row.get("corners") else "at every corner"
    stretch = "a stretch goal, " if row.get("stretch") else ""
    return f"the {row['name']} row ({stretch}{limit_words(row)} {corners})"


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    return " and ".join(words)


def at_words(row):
    """The settings of a row's at key, in words."""
    if not row.get("at"):
        raise MeasureError(f"row {row['name']} sets no conditions of its own")
    return listing([AT_WORDS.get(key, "{key} = {value}").format(key=key, value=value)
                    for key, value in row["at"].items()])


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def single(values, row):
    """(corner, value) of a row that the sign-off sets at one corner."""
    found = locked(values, row)
    if len(found) != 1:
        raise MeasureError(f"row {row['name']} has {len(found)} figures at the locked corners, not one")
    return next(iter(found.items()))


def per_sample(row):
    """Whether the sign-off judges each mismatch sample of a row on its own, with no statistic over them."""
    return bool(row.get("samples")) and not row.get("statistic")


def worst(row, values):
    """The worst of a row's values against its limit: the greatest for a max row, the least for a min row."""
    if ("max" in row) == ("min" in row):
        raise MeasureError(f"row {row['name']} has {'both a min and a max' if 'max' in row else 'no limit'}, "
                           f"so no one worst figure")
    return max(values) if "max" in row else min(values)


def sample_values(row, corner, figures):
    """The values of a per-sample row at one corner, which must hold every sample from 1 to the row's count once."""
    numbers = []
    for where, _ in figures:
        found = SAMPLE_WHERE.fullmatch(where.strip())
        if not found:
            raise MeasureError(f"row {row['name']} is judged on each sample, but its figure at {where!r} names none")
        numbers.append(int(found[1]))
    if sorted(numbers) != list(range(1, row["samples"] + 1)):
        raise MeasureError(f"row {row['name']} has {len(numbers)} figures at {corner}, not samples 1 to "
                           f"{row['samples']} once each")
    return [value for _, value in figures]


def locked(values, row, corners=CORNERS):
    """{corner: value} of a row at the locked corners, or those given, in the sign-off's values.csv.

    A row judged on each mismatch sample has a line a sample, and its figure
    at a corner is the worst sample there, as the sign-off reports it.
    """
    if row["name"] not in values:
        raise MeasureError(f"the sign-off has no figure for row {row['name']}")
    found = {}
    for where, value in values[row["name"]]:
        corner = corner_of(where)
        if corner in corners:
            found.setdefault(corner, []).append((where, value))
    wanted = row.get("corners", list(corners))
    if sorted(found) != sorted(wanted):
        raise MeasureError(f"row {row['name']} has figures at {', '.join(found) or 'no corner'}, not at {', '.join(wanted)}")
    if per_sample(row):
        return {corner: worst(row, sample_values(row, corner, figures)) for corner, figures in found.items()}
    if twice := [corner for corner, figures in found.items() if len(figures) > 1]:
        raise MeasureError(f"row {row['name']} has {len(found[twice[0]])} figures at {twice[0]}, not one")
    return {corner: figures[0][1] for corner, figures in found.items()}


def sample_words(row, corners=CORNERS, suffix=""):
    """The sentence that says how the sign-off takes a mismatch row's figure, or None for a row without samples."""
    if not row.get("samples"):
        return None
    where = f"{row['samples']} mismatch samples at {listing(row.get('corners', list(corners)))}"
    statistic = row.get("statistic")
    if statistic == "mean":
        return f"The {row['name']} row is the mean of a 0/1 figure over {where}{suffix}."
    if statistic:
        return f"The {row['name']} row is the {statistic} of its figure over {where}{suffix}."
    return (f"The {row['name']} row judges each of its {where} on its own, and its figure is the worst sample, "
            f"the {'greatest' if 'max' in row else 'least'}{suffix}.")


def spread(found):
    """Min, Typ and Max cells of {corner: value}; a figure at one corner alone fills Typ and names it."""
    if len(found) == 1:
        corner, value = next(iter(found.items()))
        return "-", number(value) + ("" if corner == "tt" else f" at {corner}"), "-"
    if "tt" not in found:
        raise MeasureError(f"no typical figure among {', '.join(found)}")

    def end(value):
        corners = [corner for corner, other in found.items() if other == value]
        return f"{number(value)} ({'all' if len(corners) == len(found) else ', '.join(corners)})"

    return end(min(found.values())), number(found["tt"]), end(max(found.values()))


def row_source(row):
    if row["figure"] in AGAINST:
        return f"{MODEL} against {EXTRACTED}"
    return MODEL if row["figure"].split(".")[0] in MODEL_BENCHES else EXTRACTED


def g2_row_source(row):
    if row["figure"] in G2_AGAINST:
        return f"{MODEL} against {G2_EXTRACTED}"
    return MODEL if row["figure"].split(".")[0] == G2_MODEL else G2_EXTRACTED


def status_of(row, values, pending):
    """Met, missed or stretch of a row over every figure of the sign-off, with pending where listed."""
    held = all(within(row, value) for _, value in values[row["name"]])
    if row.get("stretch"):
        return "stretch, met" if held else "stretch, unmet"
    return ("met" if held else "missed") + ", pending" * (row["name"] in pending)


def signoff_rows(limits, config, values, verdict, pending, crossings):
    commit, tables = crossings
    rows, notes, lacking, alone, open_loop = [], [], [], [], []
    own = [row["name"] for row in config.get("spec", [])]
    for row in limits["spec"] + config.get("spec", []):
        least, typical, greatest = spread(locked(values, row))
        bench, name = row["figure"].split(".")
        if bench == "openloop":
            open_loop.append(row["name"])
        crossing = crossing_range(tables, bench, name) or "no crossing run"
        status = status_of(row, values, pending)
        rows.append([row["name"] + " (project)" * (row["name"] in own), limit_words(row), least, typical, greatest,
                     crossing,
                     row_source(row), status])
        if row.get("at"):
            notes.append(f"The {row['name']} row runs at {at_words(row)} at every corner, as the specification "
                         f"sets it.")
        if row.get("samples"):
            notes.append(sample_words(row))
        if row["name"] in own and len(row.get("corners", CORNERS)) == 1:
            notes.append(f"The project holds {row['name']} at {row['corners'][0]} alone"
                         + (f", because {row['reason']}" if row.get("reason") else "") + ".")
        if crossing == "no crossing run":
            lacking.append(row)
        elif len(row.get("corners", CORNERS)) == 1:
            alone.append(row["name"])
    text = [
        heading("4. Sign-off rows", "="),
        wrap(f"Every row of the sign-off is listed in the following table with its figure at the locked corners, "
             f"from one run of ``{RUN_COMMAND}``, which ended in SIGNOFF {verdict}. The specification's rows come "
             f"first, and the project's own rows follow, marked (project). Min and Max are the "
             f"least and greatest figure over tt, ss_cold and ff_hot, each with its corner, and Typ is the figure "
             f"at tt. A row held at one corner shows that corner alone. Crossings gives the least and greatest "
             f"figure over the eleven range crossings, on the {EXTRACTED}, from ``make crossings VIEW=extracted`` "
             f"(each run ``signoff sim {CROSSING_CONFIG} BENCH --corner C``) on commit {commit}. Status is judged "
             f"over every corner of the sign-off, the project corner fs_cold included, and a stretch row gates "
             f"nothing. Figures are in the unit of their limit."),
        table(["Row", "Limit", "Min", "Typ", "Max", "Crossings", "Source", "Status"], rows),
    ]
    if pending:
        text.append(wrap("The rows below are on the pending list of the sign-off, with their reasons: "
                         + "; ".join(f"{name} ({reason})" for name, reason in pending.items()) + "."))
    if alone:
        notes.append(f"The rows {listing(alone)} are held at one corner alone, so their crossing figures are given "
                     f"for information and are not held to the limit.")
    notes += crossing_gaps(lacking)
    if open_loop:
        notes.insert(0, f"{listing(open_loop)} are taken open loop, with out held at mid-supply by a bench-only DC "
                        f"servo, so the load carries no current.")
    if notes:
        text.append(wrap(" ".join(notes)))
    return "\n\n".join(text)


def crossing_gaps(rows):
    """Sentences that say why the crossings record holds no figure for rows."""
    kinds = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        kind = "mismatch" if row.get("samples") else "model" if bench in MODEL_BENCHES else None
        kinds.setdefault(kind, []).append(row)
    others = kinds.pop(None, [])
    if others:
        kinds[None] = others
    causes = {}
    for kind, found in kinds.items():
        benches = list(dict.fromkeys(row["figure"].split(".")[0] for row in found))
        if kind == "mismatch":
            cause = (f"the {listing(benches)} benches are mismatch runs" if len(benches) > 1 else
                     f"the {benches[0]} bench is a mismatch run")
        elif kind == "model":
            cause = "the model benches are not run at the crossings"
        else:
            cause = f"the record has no run of the {listing(benches)} bench" + "es" * (len(benches) > 1)
        causes[cause] = found
    return [("The crossings record holds no figure for " if index == 0 else "It holds none for ")
            + f"{listing([row['name'] for row in found])}, because {cause}."
            for index, (cause, found) in enumerate(causes.items())]


# input levels of the noise benches, and of the benches that run from rail to rail
EDGE_LEVELS = ("CM 0.1 V", "CM VDD/2", "CM VDD - 0.1 V")
RAIL_LEVELS = ("CM 0 V", "CM VDD/2", "CM VDD")


def level_rows(label, bench, pattern, unit, levels=EDGE_LEVELS, keys=None):
    """Rows of one figure at each of three input levels, its name the pattern filled with each level's key."""
    keys = keys or (("low", "mid", "high") if levels == EDGE_LEVELS else ("cm0", "mid", "vdd"))
    return [(f"{label}, {words}", bench, pattern.format(key), unit) for words, key in zip(levels, keys)]


def corner_table(figures, rows, corners=CORNERS):
    """Rows of (label, bench, name, unit) against the locked corners, or those given."""
    return table(["Parameter", *corners, "Unit"],
                 [[label, *(number(need(figures, bench, corner, name)) for corner in corners), unit]
                  for label, bench, name, unit in rows])


def more_figures(limits, figures, runs, crossings, crossing_config, bbox, stage, steering_part):
    _, tables = crossings
    levels = (("low", "CM 0.1 V"), ("mid", "CM VDD/2"), ("high", "CM VDD - 0.1 V"))
    rejection = []
    for what, stem in (("PSRR+ (vdd)", "psrr_vdd"), ("PSRR- (vss)", "psrr_vss"), ("CMRR", "cmrr")):
        for frequency, hertz in (("1k", "1 kHz"), ("100k", "100 kHz")):
            for level, words in levels:
                rejection.append((f"{what}, {hertz}, {words}", "rejection", f"{stem}_{frequency}_db_{level}", "dB"))
            rejection.append((f"{what}, {hertz}, least of the three", "rejection", f"{stem}_{frequency}_db_min", "dB"))

    crossing_rows = []
    if "iq" not in tables:
        raise MeasureError(f"{CROSSINGS}: no iq runs in the part {CROSSING_VIEW}")
    for corner in crossing_config["corner"]:
        row = tables["iq"].get(corner["name"])
        if row is None or "idd_ua" not in row:
            raise MeasureError(f"{CROSSINGS}: no iq figure at {corner['name']}")
        try:
            current = number(float(row["idd_ua"]))
        except ValueError:
            current = row["idd_ua"]
        crossing_rows.append([corner["name"], corner_words(corner), current])

    offsets = [[f"Offset at {words}", *(number(need(figures, "offset", "ss_cold", f"{name}.{part}"))
                                        for part in ("least", "greatest", "sigma"))]
               for name, words in plots.OFFSET_LEVELS.items()]
    width, height = bbox
    area, stage_verdict = stage
    return "\n\n".join([
        heading("5. Further figures", "="),
        wrap("The figures of this section have no row in the specification. Unless a table says otherwise, each "
             "comes from a plain bench run at tt, ss_cold and ff_hot, and each table names its command, with C the "
             "corner."),

        heading("5.1 Slew rate and settling", "-"),
        wrap(f"The slew rates below are taken between 10% and 90% of the 0.8 V follower step about mid-supply, "
             f"from {sim_command('step')} on the {source_of(runs, 'step')}."),
        corner_table(figures, [("Slew rate, rising", "step", "slew_rise_vus", "V/us"),
                               ("Slew rate, falling", "step", "slew_fall_vus", "V/us"),
                               ("Settling to 0.1%, rising", "step", "settle_rise_us", "us"),
                               ("Settling to 0.1%, falling", "step", "settle_fall_us", "us"),
                               ("Overshoot", "step", "overshoot_pct", "%")]),

        heading("5.2 Stability", "-"),
        wrap(f"The follower's least phase and gain margins over its input levels are given in the following "
             f"table, from {sim_command('loopgain')} on the {source_of(runs, 'loopgain')}."),
        corner_table(figures, [("Phase margin, least", "loopgain", "pm_min_deg", "deg"),
                               ("Gain margin, least", "loopgain", "gain_margin_min_db", "dB")]),

        heading("5.3 Supply and common-mode rejection", "-"),
        wrap(f"The rejection of vdd (PSRR+), of vss (PSRR-) and of the input common mode (CMRR), each referred "
             f"to the input as the differential gain over the gain from that source, is given in the following "
             f"table at 1 kHz and 100 kHz. It is taken at input common-mode levels of 0.1 V, VDD/2 and "
             f"VDD - 0.1 V with the output held at mid-supply, from {sim_command('rejection')} on the "
             f"{source_of(runs, 'rejection')}."),
        corner_table(figures, rejection),

        heading("5.4 Noise", "-"),
        wrap(f"The input-referred noise density of the follower, from .noise at input levels of 0.1 V, VDD/2 and "
             f"VDD - 0.1 V, is given in the following table, from {sim_command('noise')} on the "
             f"{source_of(runs, 'noise')}. Each worst figure is the greatest of the three levels, and the stretch "
             f"limit of 60 nV/rtHz at 10 kHz applies to it."),
        corner_table(figures, [("Noise at 1 kHz, worst level", "noise", "en_1k_nv", "nV/rtHz"),
                               *level_rows("Noise at 10 kHz", "noise", "en_10k_{}_nv", "nV/rtHz"),
                               ("Noise at 10 kHz, worst level", "noise", "en_10k_nv", "nV/rtHz")]),
        wrap("The ECG band is 0.5 Hz to 150 Hz. The input noise integrated over that band, from the same runs "
             "(.noise swept from 0.1 Hz), is given in the following table. It is mostly the flicker of the "
             "summing block's bottom mirror."),
        corner_table(figures, level_rows("Noise 0.5 to 150 Hz", "noise", "en_band_{}_uv", "uVrms")),

        heading("5.5 Supply current", "-"),
        wrap(f"The quiescent supply current with the input at mid-supply, averaged over a transient after the "
             f"supply ramp, is given at the locked corners in the following table, from {sim_command('iq')} on "
             f"the {source_of(runs, 'iq')}."),
        corner_table(figures, [("Supply current", "iq", "idd_ua", "uA"),
                               ("Reference current", "iq", "iref_ua", "uA")]),
        wrap(f"The supply current with out held at mid-supply by a bench-only DC servo, so that no load current "
             f"flows, and the input common mode stepped from 0 V to VDD, is given in the following table, from "
             f"{sim_command('iq_cm')} on the {source_of(runs, 'iq_cm')}, with the output stage's idle current "
             f"from {sim_command('headroom', config=SCHEMATIC_CONFIG)} on the "
             f"{source_of(runs, 'headroom_schematic')}. The project's row iq_cm_ratio holds the greatest over "
             f"the least to 1.10."),
        corner_table(figures, [*level_rows("Supply current", "iq_cm", "idd_{}_ua", "uA", RAIL_LEVELS),
                               ("Greatest over least supply current over CM", "iq_cm", "iq_cm_ratio", ""),
                               *level_rows("Output idle current", "headroom_schematic", "idle_{}_ua", "uA",
                                           RAIL_LEVELS),
                               ("Class-AB control halves, larger over smaller", "headroom_schematic",
                                "control_split", "")]),
        wrap(f"The least Vds - Vdsat (Vsd - |Vdsat| for PMOS) of the signal-path devices at CM 0 V, VDD/2 and "
             f"VDD, with out held at mid-supply, is given in the following table from the same headroom runs. A "
             f"device is judged at a level only where it carries a tenth or more of its largest current over "
             f"the three levels. The project's row headroom holds it to 0 V or more."),
        corner_table(figures, level_rows("Least headroom", "headroom_schematic", "headroom_{}_v", "V",
                                         RAIL_LEVELS, ("low", "mid", "high"))),
        wrap(f"The supply current at each range crossing is given in the following table, on the {EXTRACTED}, "
             f"from ``signoff sim {CROSSING_CONFIG} iq --corner C`` as recorded in the crossings record. The "
             f"specification sets its limit of 130 uA at typical alone."),
        table(["Crossing", "Conditions", "Supply current (uA)"], crossing_rows),

        heading("5.6 Output swing", "-"),
        wrap(f"The output's distance from each rail into 10 kohm to mid-supply, with the input at 0 V and at VDD, "
             f"is given in the following table, from {sim_command('swing')} on the {source_of(runs, 'swing')}. "
             f"The bench runs at {at_words(spec_row(limits, 'swing'))} at every corner, as the swing row sets it."),
        corner_table(figures, [("Gap to the low rail", "swing", "gap_low_mv", "mV"),
                               ("Gap to the high rail", "swing", "gap_high_mv", "mV"),
                               ("Gap, worse rail", "swing", "rail_gap_mv", "mV")]),

        heading("5.7 Offset", "-"),
        wrap(f"The untrimmed follower offset (out - src) over {OFFSET_SAMPLES} mismatch samples at ss_cold is "
             f"given in the following table at the three input levels, from "
             f"``signoff sim {CONFIG} offset --corner ss_cold --samples {OFFSET_SAMPLES}`` on the "
             f"{source_of(runs, 'offset', ['ss_cold'])}. Its histogram is in section 10."),
        table(["Parameter", "Least (mV)", "Greatest (mV)", "Sigma (mV)"], offsets),

        steering_part,

        heading("5.9 Area", "-"),
        wrap(f"The drawn input stage has an area of {number(area)} um2, as ``signoff run "
             f"signoff/input_stage.toml`` reports it (that sign-off ended in {stage_verdict}). Its bounding box, "
             f"as ``make layout`` printed it from layout/input_stage.tcl, is {number(width)} um by "
             f"{number(height)} um. The other three blocks are not drawn, so the buffer has no area figure."),

        operating_point(figures, runs),
    ])


def operating_point(figures, runs):
    views = [("op", source_of(runs, "op"), sim_command("op")),
             ("op_schematic", source_of(runs, "op_schematic"), sim_command("op", config=SCHEMATIC_CONFIG))]
    rows, false = [], []
    for key, view, _ in views:
        for label, name in (("Levels solved", "levels"), ("Levels with the reference out of band", "iref_outside"),
                            ("False levels", "false_levels")):
            rows.append([label, view, *(count(need(figures, key, corner, name)) for corner in CORNERS)])
        false += [f"{count(need(figures, key, corner, name))} {words} at {corner} on the {view}"
                  for corner in CORNERS
                  for name, words in (("false_levels", "false levels"), ("iref_outside", "levels with the "
                                                                                         "reference out of band"))
                  if need(figures, key, corner, name)]
    verdict = ("The plain .op thus finds the true state with no hints at every level and corner, on both views."
               if not false else f"The plain .op does not find the true state everywhere, with {listing(false)}.")
    return "\n\n".join([
        heading("5.10 Plain operating point", "-"),
        wrap(f"An integrator's first simulation of the buffer is a plain .op, with no nodeset and no transient "
             f"fallback. The op bench solves exactly that, for a follower and for the open loop held at "
             f"mid-supply by a bench-only DC servo, at every level of the open-loop grid and at "
             f"{op.EXTRA_LEVEL_V:g} V. A level that finds no operating point fails the run. A level is false when "
             f"the reference current is outside {band_words()}, the follower is more than "
             f"{op.FOLLOW_LIMIT_V * 1e3:g} mV off its input between {grid.EDGE_V:g} V and VDD - {grid.EDGE_V:g} V, "
             f"or the open loop is more than {op.SERVO_LIMIT_V * 1e3:g} mV off mid-supply."),
        wrap(f"The counts are given in the following table, from {views[0][2]} on the {views[0][1]} and from "
             f"{views[1][2]} on the {views[1][1]} of every block. {verdict} The op and op_false rows hold both "
             f"counts to 0 at every corner, in section 4 on the drawn stage and in {SCHEMATIC_CONFIG} on the "
             f"schematic views."),
        table(["Parameter", "View", *CORNERS], rows),
    ])


def steering(config, schematic_config, figures, runs, steps):
    key = f"{TRANSITION}_schematic"
    corners = {corner["name"]: corner["vdd"] for corner in schematic_config.get("corner", [])}
    clearance_row = spec_row(schematic_config, "midband_clearance", SCHEMATIC_CONFIG)
    yield_row = spec_row(config, "midband_yield", CONFIG)

    # the clearance must be mid-supply - 0.15 V less the upper edge
    for corner, vdd in corners.items():
        low, high, clearance = (need(figures, key, corner, name)
                                for name in ("transition_low_v", "transition_high_v", "midband_clearance_v"))
        if not low < high or abs(vdd / 2 - transition.CLEARANCE_V - high - clearance) > CLEARANCE_TOLERANCE_V:
            raise MeasureError(f"{key} at {corner} gives edges at {low:g} V and {high:g} V and a clearance of "
                               f"{clearance:g} V, which do not agree at VDD = {vdd:g} V")
    missed = [corner for corner in corners if not within(clearance_row, need(figures, key, corner,
                                                                             "midband_clearance_v"))]

    # the per-sample steps must span what the run printed
    steps = np.asarray(steps, dtype=float)
    if steps.size != OFFSET_SAMPLES:
        raise MeasureError(f"{steps.size} mid-band offset steps, not {OFFSET_SAMPLES}")
    for part, found in (("least", steps.min()), ("greatest", steps.max())):
        printed = need(figures, "offset", "ss_cold", f"{STEP}.{part}")
        if abs(found - printed) > STEP_TOLERANCE_MV + 1e-3 * abs(printed):
            raise MeasureError(f"the {part} of the {OFFSET_SAMPLES} sample logs of {STEP} is {found:g} mV, but the "
                               f"offset run printed {printed:g} mV")
    inside = int(np.sum(np.abs(steps) <= offset.STEP_LIMIT_MV))
    share = f"{100 * transition.LOW_SHARE:g}% and {100 * transition.HIGH_SHARE:g}%"
    verdict = ("every corner of the table meets it" if not missed else
               f"the table misses it at {listing(missed)}")
    return "\n\n".join([
        heading("5.8 Steering transition", "-"),
        wrap(f"As the input common mode rises, the tail current is steered from the p pair to the n pair. The "
             f"edges of that transition are taken where the n pair carries {share} of the tail, from plain "
             f"operating points of the whole buffer with its own bias at common-mode steps of "
             f"{transition.STEP_V * 1e3:g} mV from 0 V to VDD, with out held at mid-supply by a bench-only DC "
             f"servo. The ECG signal idles at mid-supply, so the upper edge is held below mid-supply - "
             f"{transition.CLEARANCE_V:g} V, and the n pair carries at least {100 * transition.HIGH_SHARE:g}% of "
             f"the tail from there up. The clearance is mid-supply - {transition.CLEARANCE_V:g} V less the upper "
             f"edge."),
        wrap(f"The edges and the clearance at each corner of {SCHEMATIC_CONFIG} are given in the following table, "
             f"from {sim_command(TRANSITION, config=SCHEMATIC_CONFIG)} on the "
             f"{source_of(runs, key, list(corners))} of every block, because the bench reads device currents, "
             f"which need the schematic views. The clearance is held by {row_words(clearance_row)} of "
             f"{SCHEMATIC_CONFIG}, and {verdict}."),
        corner_table(figures, [(f"Lower edge, n pair at {100 * transition.LOW_SHARE:g}% of the tail", key,
                                "transition_low_v", "V"),
                               (f"Upper edge, n pair at {100 * transition.HIGH_SHARE:g}% of the tail", key,
                                "transition_high_v", "V"),
                               (f"Clearance below mid-supply - {transition.CLEARANCE_V:g} V", key,
                                "midband_clearance_v", "V")], tuple(corners)),
        wrap("The same runs give the fold currents. Each top source carries a sink that takes half the p pair's "
             "share of the tail, and fold_margin is the least over CM of a top source less its sink, over the "
             "whole tail, less one, held to 0.15 or more by the project's row of that name."),
        corner_table(figures, [("ibt, input at VDD/2", key, "ibt_ua", "uA"),
                               ("Tail, CM 0 V", key, "tail_low_ua", "uA"),
                               ("Tail, CM VDD", key, "tail_high_ua", "uA"),
                               ("Top source, input side, VDD/2", key, "top1_ua", "uA"),
                               ("Top source, inn side, VDD/2", key, "top2_ua", "uA"),
                               ("Both sinks together, CM 0 V", key, "sink_low_ua", "uA"),
                               ("fold_margin", key, "fold_margin", "")], tuple(corners)),
        wrap(f"The offset bench also holds the input at mid-supply - {offset.MIDBAND_V:g} V and mid-supply + "
             f"{offset.MIDBAND_V:g} V, and the mid-band offset step ({STEP}) is the offset at the upper level "
             f"less that at the lower. Its spread over the {OFFSET_SAMPLES} mismatch samples at ss_cold is given "
             f"in the following table, from the post.log of each sample of "
             f"``signoff sim {CONFIG} offset --corner ss_cold --samples {OFFSET_SAMPLES}`` on the "
             f"{source_of(runs, 'offset', ['ss_cold'])}."),
        table(["Parameter", "Least (mV)", "Greatest (mV)", "Sigma (mV)"],
              [[f"Offset step, mid-supply - {offset.MIDBAND_V:g} V to + {offset.MIDBAND_V:g} V",
                number(steps.min()), number(steps.max()), number(np.std(steps, ddof=1))]]),
        wrap(f"The greatest step in magnitude is {number(np.max(np.abs(steps)))} mV, and {inside} of the "
             f"{OFFSET_SAMPLES} samples are within the {offset.STEP_LIMIT_MV:g} mV that "
             f"{row_words(yield_row)} counts in section 4."),
    ])


def power_down(config, figures, runs):
    rows = {name: spec_row(config, name, CONFIG)
            for name in ("pd_current_tt", "pd_current", "out_leakage", "out_leakage_corners", "wake")}
    low, high = out_leakage.WINDOWS_S["low"], out_leakage.WINDOWS_S["high"]
    mode_rows = [[name, corner, *(number(need(figures, "modes", corner, f"{name}_{part}"))
                                  for part in ("settle_us", "error_mv", "iref_ua"))]
                 for name in modes.CASES for corner in CORNERS]
    return "\n\n".join([
        heading("6. Power-down", "="),
        wrap("When en is low, the reference is held at zero current and every bias diode and gate node is pulled "
             "to the rail that turns its devices off. The output devices Mp and Mn are then off, so out is at high "
             "impedance. The specification has no power-down, so the limits of this section are the project's own "
             "rows of section 4. Each figure comes from a plain bench run at tt, ss_cold and ff_hot, with en driven "
             "through 1 kohm, and each table names its command, with C the corner."),

        heading("6.1 Supply current", "-"),
        wrap(f"The supply current with en low and the input at mid-supply is given in the following table, from "
             f"{sim_command('pd_current')} on the {source_of(runs, 'pd_current')}. en falls at "
             f"{pd_current.EN_FALL_S * 1e6:g} us with the supply up, and the current is averaged over the window "
             f"from {pd_current.WINDOW_START_S * 1e6:g} us, where the reference current is printed beside it. "
             f"It is held by {row_words(rows['pd_current_tt'])} and "
             f"{row_words(rows['pd_current'])}."),
        corner_table(figures, [("Supply current, en low", "pd_current", "idd_na", "nA")]),

        heading("6.2 Output leakage", "-"),
        wrap(f"The current out of the output pin with en low is given in the following table, from "
             f"{sim_command('out_leakage')} on the {source_of(runs, 'out_leakage')}. The load's far end holds out "
             f"at {out_leakage.EDGE_V:g} V and then at VDD - {out_leakage.EDGE_V:g} V, and each figure is the mean "
             f"over {low[0] * 1e6:g} to {low[1] * 1e6:g} us and over {high[0] * 1e6:g} to {high[1] * 1e6:g} us. "
             f"The greater in magnitude is held by {row_words(rows['out_leakage'])} and "
             f"{row_words(rows['out_leakage_corners'])}."),
        corner_table(figures, [(f"Output current, out at {out_leakage.EDGE_V:g} V", "out_leakage", "leak_low_na", "nA"),
                               (f"Output current, out at VDD - {out_leakage.EDGE_V:g} V", "out_leakage",
                                "leak_high_na", "nA"),
                               ("Output leakage, greater magnitude", "out_leakage", "leak_na", "nA")]),

        heading("6.3 Wake-up", "-"),
        wrap(f"The time from en rising until out stays within {wake.TOLERANCE_V * 1e3:g} mV of its final value is "
             f"given in the following table, from {sim_command('wake')} on the {source_of(runs, 'wake')}. Two "
             f"followers, one with its input at mid-supply and one at {grid.EDGE_V:g} V, share the supply and en. "
             f"The supply is up from 10 us with en low, and en rises at 30 us. The final value is the mean over "
             f"the run's last {modes.FINAL_S * 1e6:g} us, and the bench refuses a follower that then sits more than "
             f"{modes.FOLLOW_V * 1e3:g} mV off its input or has its reference current outside {band_words()}. The "
             f"greater time is held by {row_words(rows['wake'])}."),
        corner_table(figures, [("Wake time, input at mid-supply", "wake", "wake_mid_us", "us"),
                               (f"Wake time, input at {grid.EDGE_V:g} V", "wake", "wake_low_us", "us"),
                               ("Wake time, greater", "wake", "wake_us", "us")]),

        heading("6.4 Mode changes", "-"),
        wrap(f"Four followers share one supply ramp from 0 V to VDD in 10 us and differ in en alone. In "
             f"toggle_low and toggle_high, en is high from the start, falls at 30 us and rises again at 45 us, "
             f"with the input at {grid.EDGE_V:g} V and at VDD - {grid.EDGE_V:g} V. In late, en is held low "
             f"through the ramp and raised at 45 us, and in ramp, en is raised half-way up the ramp. Every case "
             f"ended following its input with its reference current within {band_words()}, because the bench "
             f"prints no figure for a case that ends more than {modes.FOLLOW_V * 1e3:g} mV off its input or with "
             f"its reference out of that band."),
        wrap(f"The cases are given in the following table, from {sim_command('modes')} on the "
             f"{source_of(runs, 'modes')}. Settling is the time from the last rising edge of en until out stays "
             f"within {modes.TOLERANCE_V * 1e3:g} mV of its final value. The final error (out - in) and the "
             f"reference current are means over the run's last {modes.FINAL_S * 1e6:g} us."),
        table(["Case", "Corner", "Settling (us)", "Final error (mV)", "Reference current (uA)"], mode_rows),
    ])


def g2_corners(config):
    """The corners of the gain-of-two sign-off, in the order of its configuration."""
    corners = tuple(corner["name"] for corner in config.get("corner", []))
    if not set(CORNERS) <= set(corners):
        raise MeasureError(f"{G2_CONFIG} lacks a locked corner: it has {', '.join(corners) or 'none'}")
    return corners


def g2_design(ports):
    if ports != list(G2_PINS):
        raise MeasureError(f"drago_rail_g2 has the ports {' '.join(ports)}, not {' '.join(G2_PINS)}")
    pins = [[name, direction, function] for name, (direction, function) in G2_PINS.items()]
    vdd = 1.8
    low, high = (grid.EDGE_V + vdd / 2) / 2, (vdd - grid.EDGE_V + vdd / 2) / 2
    divider_ua = (vdd / 2 - grid.EDGE_V) / (2 * STRING_OHM) * 1e6
    drop_pct = 100 * (1 - (1 + STRING_OHM / (STRING_OHM + REF_SOURCE_OHM)) / 2)
    return "\n\n".join([
        heading("7. Gain-of-two version", "="),
        wrap(f"drago_rail_g2 ({G2_CELL}) is the buffer of the sections above with a resistive divider, "
             f"{DIVIDER_CELL}, from out to inn and from inn to ref. Its closed-loop gain is two about ref, so "
             f"out = 2 inp - ref. With ref at mid-supply, out runs from {grid.EDGE_V:g} V to VDD - "
             f"{grid.EDGE_V:g} V as inp runs from {low:.2g} V to {high:.2g} V at {vdd:g} V."),
        wrap(f"ref carries the divider current, (out - ref) / 2R for a string of R = {STRING_OHM / 1e3:g} kohm, "
             f"which reaches {divider_ua:.0f} uA at {vdd:g} V with out at VDD - {grid.EDGE_V:g} V. ref must therefore "
             f"be driven from a low-impedance mid-supply, such as a buffered mid-rail, because a source "
             f"resistance Rs lowers the gain to 1 + R / (R + Rs). Every bench of this section drives ref from "
             f"mid-supply through {REF_SOURCE_OHM:g} ohm, which lowers the gain by {drop_pct:.3f}%, and every gain "
             f"figure includes that source. The other conditions are those of section 1, with 10 pF and 10 kohm "
             f"to mid-supply on out, 1 kohm at inp and en high through 1 kohm."),
        wrap("The pins of drago_rail_g2 are listed in SPICE order in the following table."),
        table(["Pin", "Direction", "Function"], pins),
    ])


def g2_divider(units, bbox, stage, row, samples):
    if units["upper"] != units["lower"]:
        raise MeasureError(f"{DIVIDER_CELL}: the strings have {units['upper']} and {units['lower']} units")
    width, height = bbox
    area, verdict = stage
    rows = [[corner, str(len(found)), number(min(found)), number(max(found)),
             "met" if all(within(row, value) for value in found) else "missed"]
            for corner, found in samples.items()]
    return "\n\n".join([
        heading("7.1 Divider", "-"),
        wrap(f"Each string of the divider is {units['upper']} res_high_po units in series, every unit "
             f"{units['w']:g} um wide and {units['l']:g} um long, and {units['dummies']} dummy units with both ends "
             f"on vss close the row. A string is {STRING_OHM / 1e3:g} kohm at tt, and the gain depends on the "
             f"ratio of the two alone. layout/divider.tcl places the units in the common-centroid order D A B B A "
             f"A B B A D (D a dummy) inside a p+ ring on vss."),
        wrap(f"The drawn divider has an area of {number(area)} um2, as ``signoff run {DIVIDER_CONFIG}`` reports "
             f"it (that sign-off ended in {verdict}). Its bounding box, as ``make layout`` printed it, is "
             f"{number(width)} um by {number(height)} um."),
        wrap(f"The gain error from unit mismatch in the extracted divider alone is held by {row_words(row)} of "
             f"the same sign-off, with top and bottom {grid.EDGE_V:g} V inside the rails and the tap unloaded. "
             f"Each of the {row['samples']} mismatch samples at a corner is judged on its own, and the least and "
             f"greatest at each corner are given in % in the following table."),
        table(["Corner", "Samples", "Least", "Greatest", "Status"], rows),
    ])


def g2_rows(config, values, verdict, pending):
    corners = g2_corners(config)
    rows, conditions, notes = [], [], []
    for row in config.get("spec", []):
        found = locked(values, row, corners)
        rows.append([row["name"], limit_words(row), *(number(found[corner]) if corner in found else "-"
                                                        for corner in corners),
                     g2_row_source(row), status_of(row, values, pending)])
        if not row.get("about"):
            raise MeasureError(f"{G2_CONFIG}: row {row['name']} has no about text")
        conditions.append([row["name"], row["about"]])
        if row.get("at"):
            notes.append(f"The {row['name']} row runs at {at_words(row)} at every corner.")
        if row.get("samples"):
            notes.append(sample_words(row, corners, ", from the sign-off run alone"))
        if len(row.get("corners", corners)) == 1 and row.get("reason"):
            notes.append(f"It is held at {row['corners'][0]} alone, because {row['reason']}.")
    if not rows:
        raise MeasureError(f"{G2_CONFIG} has no spec rows")
    text = [
        heading("7.2 Sign-off rows", "-"),
        wrap(f"Every row of {G2_CONFIG} is listed in the following table with its figure at each corner of that "
             f"sign-off, from one run of ``{G2_RUN_COMMAND}``, which ended in SIGNOFF {verdict}. The "
             f"specification locks no row for this version, so every limit is the project's. fs_cold is the "
             f"project corner of section 1. A dash marks a corner at which the row is not run, figures are in the "
             f"unit of their limit, and Status is judged over every corner."),
        table(["Row", "Limit", *corners, "Source", "Status"], rows),
    ]
    if notes:
        text.append(wrap(" ".join(notes)))
    if pending:
        text.append(wrap("The rows below are on the pending list of the sign-off, with their reasons: "
                         + "; ".join(f"{name} ({reason})" for name, reason in pending.items()) + "."))
    text += [wrap("The conditions of each row are given in the following table."),
             table(["Row", "Conditions"], conditions)]
    return "\n\n".join(text)


def g2_figures(figures, runs, benches):
    source = {bench: source_of(runs, bench) for bench in ("g2_noise", "g2_gain", "g2_iq", "g2_pd_current")}
    if len(set(source.values())) != 1:
        raise MeasureError("the gain-of-two runs do not share one view: "
                           + ", ".join(f"{bench} on the {view}" for bench, view in source.items()))
    vdd = 1.8
    sourced_ua = (vdd / 2 - grid.EDGE_V) * (1 / 10e3 + 1 / (2 * STRING_OHM)) * 1e6
    text = [
        heading("7.3 Further figures", "-"),
        wrap(f"The figures of the following table have no row. Each comes from a plain bench run at tt, ss_cold "
             f"and ff_hot on the {source['g2_noise']}, with C the corner. The noise is referred to the input "
             f"source, from .noise with out at {grid.EDGE_V:g} V, VDD/2 and VDD - {grid.EDGE_V:g} V, by "
             f"{sim_command('g2_noise')}. The input offset change is the greatest less the least input offset as "
             f"inp takes out from {grid.EDGE_V:g} V to VDD - {grid.EDGE_V:g} V with ref at mid-supply, by "
             f"{sim_command('g2_gain', samples=0)}, which leaves the yield row's samples out. The supply current "
             f"is the mean over the last {g2_iq.WINDOW_S * 1e6:g} us of each hold of out, by "
             f"{sim_command('g2_iq')}. With out at VDD - {grid.EDGE_V:g} V it includes what out sources into the "
             f"load and the divider, {sourced_ua:.0f} uA at {vdd:g} V. The current with en low is the mean after "
             f"en falls with out at ref, by {sim_command('g2_pd_current')}."),
        corner_table(figures, [
            (f"Noise at 10 kHz, out at {grid.EDGE_V:g} V", "g2_noise", "en_10k_low_nv", "nV/rtHz"),
            ("Noise at 10 kHz, out at VDD/2", "g2_noise", "en_10k_mid_nv", "nV/rtHz"),
            (f"Noise at 10 kHz, out at VDD - {grid.EDGE_V:g} V", "g2_noise", "en_10k_high_nv", "nV/rtHz"),
            ("Input offset change over the swing", "g2_gain", "offset_change_mv", "mV"),
            ("Supply current, out at ref", "g2_iq", "idd_ref_ua", "uA"),
            (f"Supply current, out at {grid.EDGE_V:g} V", "g2_iq", "idd_low_ua", "uA"),
            (f"Supply current, out at VDD - {grid.EDGE_V:g} V", "g2_iq", "idd_high_ua", "uA"),
            ("Supply current, en low", "g2_pd_current", "idd_na", "nA")]),
    ]
    if G2_MODEL in benches:
        transistors = source_of(runs, G2_MODEL)
        text += [
            wrap(f"The Verilog-A model of the buffer with the kit divider is compared with the transistors in the "
                 f"following table, as closed-loop -3 dB frequencies of the gain-of-two version, from "
                 f"{sim_command(G2_MODEL)}. The transistor figures are on the {transistors}."),
            table(["Parameter", "Source", *CORNERS, "Unit"], [
                [label, view, *(number(need(figures, G2_MODEL, corner, name)) for corner in CORNERS), unit]
                for label, view, name, unit in (
                    ("Closed-loop bandwidth", MODEL, "bw_model_mhz", "MHz"),
                    ("Closed-loop bandwidth", transistors, "bw_transistors_mhz", "MHz"),
                    ("Bandwidth error", f"{MODEL} against transistors", "bw_error_pct", "%"))]),
        ]
    return "\n\n".join(text)


def capacitive_load(figures, runs):
    versions = (("Follower", "pm_load"), ("Gain of two", "g2_pm_load"))
    rows = [[f"{load:g}", *(number(need(figures, bench, corner, f"pm_{load}p_deg"))
                            for _, bench in versions for corner in CORNERS)]
            for load in pm_load.LOADS_PF]
    return "\n\n".join([
        heading("8. Capacitive load", "="),
        wrap(f"The phase margin of both versions with out at mid-supply and a load capacitance from "
             f"{pm_load.LOADS_PF[0]:g} pF to {pm_load.LOADS_PF[-1] / 1e3:g} nF, in parallel with 10 kohm, is given "
             f"in degrees in the following table. The follower's loop is broken at inn, by "
             f"{sim_command('pm_load')} on the {source_of(runs, 'pm_load')}. The gain-of-two loop is taken by "
             f"double injection at the divider's top, by {sim_command('g2_pm_load')} on the "
             f"{source_of(runs, 'g2_pm_load')}. The series resistor of the driven-right-leg output, which limits "
             f"the patient current and isolates the electrode cable's capacitance, is outside the IP and not in "
             f"these benches, so the table gives the margin with the capacitance on out itself."),
        table(["Load (pF)", *(f"{label} {corner}" for label, _ in versions for corner in CORNERS)], rows),
    ])


def model_params(runs):
    """{corner: {name: (value, unit)}} of the model bench, the same names and units at every corner."""
    params = {corner: read_model_params(run_folder(plots.out_folder(runs, "model", corner), "model", corner)
                                        / "model_params.csv")
              for corner in CORNERS}
    names = list(params["tt"])
    for corner, found in params.items():
        if list(found) != names or any(found[name][1] != params["tt"][name][1] for name in names):
            raise MeasureError(f"model_params.csv at {corner} does not list the parameters and units of tt")
    return params


def engineering(value, unit):
    """value with an SI prefix that leaves 1 to 999 before the point."""
    if value == 0 or not unit:
        return f"{number(value)} {unit}".strip()
    power = min(max(3 * math.floor(math.log10(abs(value)) / 3), -15), 9)
    return f"{number(value / 10 ** power)} {PREFIXES[power]}{unit}"


def model_section(figures, runs):
    params = model_params(runs)
    knots, scalars = {}, []
    for name in params["tt"]:
        knot = re.fullmatch(r"([a-z]+(?:_cm)?)_(\d+)", name)
        if knot:
            knots.setdefault(knot[1], []).append(int(knot[2]))
        else:
            scalars.append(name)
    scalar_rows = [[name, *(engineering(*params[corner][name]) for corner in CORNERS)] for name in scalars]
    count = {len(found) for found in knots.values()}
    if len(count) > 1 or any(found != list(range(len(found))) for found in knots.values()):
        raise MeasureError("the model's knot parameters do not share one grid of knots from 0")
    unknown = [family for family in knots if family not in CM_KNOTS + OUTPUT_KNOTS + OUTPUT_CM_KNOTS]
    if unknown:
        raise MeasureError(f"the model's knot families {', '.join(unknown)} are neither common-mode nor output-level knots")
    last = max(count, default=1) - 1

    def knot_table(families, place):
        return table(["Knot", place, *(f"{family} {corner}" for family in families for corner in CORNERS)],
                     [[f"{index:02d}", f"{index / last:.2f}",
                       *(engineering(*params[corner][f"{family}_{index:02d}"]) for family in families
                         for corner in CORNERS)]
                      for index in range(last + 1)])

    compare = []
    for corner in CORNERS:
        curve = plots.read_ugf_compare(run_folder(plots.out_folder(runs, "model", corner), "model", corner) / "ugf_compare.csv")
        compare.append(100 * max(abs(curve["ugf_model_mhz"] / curve["ugf_transistors_mhz"] - 1)))
    transistors = source_of(runs, "model")
    against = [
        ("Least UGF", MODEL, "ugf_min_mhz", "MHz"),
        ("Least UGF", transistors, "transistors_ugf_min_mhz", "MHz"),
        ("UGF spread", MODEL, "ugf_spread", ""),
        ("UGF spread", transistors, "transistors_ugf_spread", ""),
        ("DC gain at mid-supply", MODEL, "gain_mid_db", "dB"),
        ("DC gain at mid-supply", transistors, "transistors_gain_mid_db", "dB"),
        ("UGF error, worst over CM", "model against transistors", "ugf_error_pct", "%"),
        ("CM of the worst UGF error", "model against transistors", "cm_error_max_v", "V"),
        ("Least follower phase margin", MODEL, "pm_min_deg", "deg"),
        ("Least follower phase margin", transistors, "transistors_pm_min_deg", "deg"),
        ("Phase margin error, worst over the levels", "model against transistors", "pm_error_deg", "deg"),
        ("Level of the worst phase margin error", "model against transistors", "level_pm_error_v", "V"),
    ]
    against_rows = [[label, source, *(number(need(figures, "model", corner, name)) for corner in CORNERS), unit]
                    for label, source, name, unit in against]
    against_rows.append(["UGF error from ugf_compare.csv", "model against transistors", *map(number, compare), "%"])
    thd = [need(figures, "thd", "tt", name) for name in ("thd_dbc", "fundamental_v")]
    thd_transistors = need(figures, "thd_transistors", "tt", "thd_dbc")
    return "\n\n".join([
        heading("9. Model", "="),
        wrap("The Verilog-A model of the buffer (model/drago_rail.va, compiled with OpenVAF) takes its parameters "
             "from block simulations of the transistors at the same corner, and the model bench then runs the "
             "model and the whole buffer on the transistors in the open-loop and follower loop-gain set-ups. Its "
             f"figures against the transistors' at each locked corner are given in the following table, from "
             f"{sim_command('model')}. The transistor figures are on the {transistors}. The last line is worked "
             f"out here from the two UGF curves that the bench wrote, as a check of its printed error, which the "
             f"model_agreement row holds to 10%. The model_pm_error row holds the phase margin error to 5 degrees."),
        table(["Parameter", "Source", *CORNERS, "Unit"], against_rows),
        wrap("The model's parameters other than those at its common-mode knots are given in the following table, "
             "as the model bench wrote them at each corner."),
        table(["Parameter", *CORNERS], scalar_rows),
        wrap(f"The parameters that the model interpolates over common mode are given at each of its {last + 1} "
             f"knots in the following table. Knot k sits at a common mode of k/{last} of VDD, given as a share of "
             f"VDD in the second column."),
        knot_table([family for family in knots if family in CM_KNOTS], "CM / VDD"),
        wrap(f"The output stage's parameters are interpolated over the output level instead, at {last + 1} knots "
             f"from 0.1 V to VDD - 0.1 V. Knot k sits at 0.1 V + k/{last} of (VDD - 0.2 V), whose share is given "
             f"in the second column of the following table."),
        knot_table([family for family in knots if family in OUTPUT_KNOTS], "Share of the output span"),
        wrap("The same five figures with out held at mid-supply are also taken at the common-mode knots, and the "
             "model scales each output-level figure by their ratio at the input level against that at the output "
             "level, so the output stage follows the input level as the class-AB control current does. They are "
             "given in the following table."),
        knot_table([family for family in knots if family in OUTPUT_CM_KNOTS], "CM / VDD"),
        wrap(f"The follower THD of the model for a {number(2 * thd[1])} Vpp sine at 1 kHz and 1.8 V is "
             f"{number(thd[0])} dBc, from {sim_command('thd', 'tt')}, whose model takes its parameters from block "
             f"runs on the {source_of(runs, 'thd', ['tt'])}. The same record on transistors, "
             f"{sim_command('thd_transistors', 'tt')}, gives {number(thd_transistors)} dBc on the "
             f"{source_of(runs, 'thd_transistors', ['tt'])}, as a check of the model."),
    ])


def curves(runs, plot_folder, figures_path):
    made = Path(figures_path).stat().st_mtime
    for name in (plots.UGF, plots.BODE, plots.STEP, plots.OFFSET, plots.NOISE, plots.THD, plots.G2_BODE,
                 plots.PM_LOAD):
        path = Path(plot_folder) / name
        if not path.is_file() or path.stat().st_mtime < made:
            raise MeasureError(f"{path} is missing or older than {FIGURES}; run doc/plots.py first")
    for cell, picture in LAYOUT_PICTURES.items():
        if not (ROOT / "doc" / picture).is_file():
            raise MeasureError(f"doc/{picture} is missing; run klayout -zz -rd cell={cell} -r doc/layout_picture.py")
    captions = [
        (plots.UGF, f"UGF and DC gain against input common mode at tt, ss_cold and ff_hot, {source_of(runs, 'openloop')} "
                    f"({sim_command('openloop')}), with the model's UGF dashed ({sim_command('model')})."),
        (plots.BODE, f"Open-loop gain and phase at mid-supply at tt, {source_of(runs, 'openloop', ['tt'])} "
                     f"({sim_command('openloop', 'tt')})."),
        (plots.STEP, f"Follower response to the 0.8 V step at tt, {source_of(runs, 'step', ['tt'])} "
                     f"({sim_command('step', 'tt')})."),
        (plots.OFFSET, f"Offset of the {OFFSET_SAMPLES} mismatch samples at ss_cold at each input level, "
                       f"{source_of(runs, 'offset', ['ss_cold'])} "
                       f"(``signoff sim {CONFIG} offset --corner ss_cold --samples {OFFSET_SAMPLES}``)."),
        (plots.NOISE, f"Input-referred noise density at mid-supply at tt, ss_cold and ff_hot, {source_of(runs, 'noise')} "
                      f"({sim_command('noise')})."),
        (plots.THD, f"Output spectrum of the model as a follower for 1.4 Vpp at 1 kHz at tt, {MODEL} "
                    f"({sim_command('thd', 'tt')})."),
        (plots.G2_BODE, f"Closed-loop gain and phase of the gain-of-two version from the input source, out at "
                        f"mid-supply, at tt, ss_cold and ff_hot, {source_of(runs, 'g2_bandwidth')} "
                        f"({sim_command('g2_bandwidth')})."),
        (plots.PM_LOAD, f"Phase margin against load capacitance on out at mid-supply at tt, ss_cold and ff_hot, "
                        f"the follower solid, {source_of(runs, 'pm_load')} ({sim_command('pm_load')}), and the "
                        f"gain-of-two version dashed, {source_of(runs, 'g2_pm_load')} "
                        f"({sim_command('g2_pm_load')})."),
    ]
    text = [heading("10. Curves", "="),
            wrap("The curves below are drawn by doc/plots.py from the runs of the tables above.")]
    for name, caption in captions:
        text.append(f".. figure:: plots/{name}\n\n" + "\n".join(f"   {line}" for line in wrap(caption, 75).splitlines()))
    for cell, words in (("input_stage", "input stage"), ("divider", "divider of the gain-of-two version")):
        text.append(f".. figure:: {LAYOUT_PICTURES[cell]}\n\n"
                    + "\n".join(f"   {line}" for line in wrap(
                        f"The drawn {words}, from layout/{cell}.tcl by ``make layout``, pictured by "
                        f"``klayout -zz -rd cell={cell} -r doc/layout_picture.py``.", 75).splitlines()))
    return "\n\n".join(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def compose(folder=FOLDER, signoff=SIGNOFF, plot_folder=plots.PLOTS, g2_signoff=G2_SIGNOFF,
            divider_signoff=DIVIDER_SIGNOFF):
    limits = read_toml(ROOT / LIMITS)
    config = read_toml(ROOT / CONFIG)
    crossing_config = read_toml(ROOT / CROSSING_CONFIG)
    figures, _ = read_figures(folder / FIGURES)
    runs = read_runs(folder / RUNS)
    values = read_values(Path(signoff) / "spec" / "values.csv")
    verdict, pending = read_verdict(signoff)
    check_signoff_view(signoff)
    check_fresh([folder / FIGURES, folder / RUNS, Path(signoff) / "spec" / "values.csv"])
    crossings = read_crossings(CROSSINGS)
    _, ports = read_ports(ROOT / "cells" / "drago_rail.spice")
    schematic_config = read_toml(ROOT / SCHEMATIC_CONFIG)
    steps = plots.read_offset_samples(plots.out_folder(runs, "offset", "ss_cold"), names=(STEP,))[STEP]

    # gain-of-two sign-off and the divider's own
    g2_config = read_toml(ROOT / G2_CONFIG)
    g2_verdict, g2_pending = read_verdict(g2_signoff, f"; run {G2_RUN_COMMAND}")
    g2_values = read_values(Path(g2_signoff) / "spec" / "values.csv")
    check_signoff_view(g2_signoff, G2_DRAWN)
    divider_row = spec_row(read_toml(ROOT / DIVIDER_CONFIG), "gain_error", DIVIDER_CONFIG)
    divider_values = Path(divider_signoff) / "spec" / "values.csv"
    divider_samples = read_samples(divider_values, divider_row)
    g2_results = [folder / FIGURES, folder / RUNS, Path(g2_signoff) / "spec" / "values.csv"]
    check_fresh(g2_results)
    check_fresh(g2_results + [divider_values], ROOT / "build" / "layout" / "divider.gds")
    _, g2_ports = read_ports(ROOT / G2_CELL)

    sections = [
        banner(),
        description(limits, config, read_state(folder / STATE), runs),
        pins_and_supply(ports, values, limits, config, figures, runs),
        block_diagram(read_diagram(README), config),
        signoff_rows(limits, config, values, verdict, pending, crossings),
        more_figures(limits, figures, runs, crossings, crossing_config, read_bbox(MAGIC_LOG),
                     read_stage_area(STAGE_SIGNOFF), steering(config, schematic_config, figures, runs, steps)),
        power_down(config, figures, runs),
        "\n\n".join([g2_design(g2_ports),
                      g2_divider(read_divider(ROOT / DIVIDER_CELL), read_bbox(MAGIC_LOG, "divider"),
                                 read_stage_area(divider_signoff, "divider"), divider_row, divider_samples),
                      g2_rows(g2_config, g2_values, g2_verdict, g2_pending),
                      g2_figures(figures, runs, config_benches(G2_CONFIG))]),
        capacitive_load(figures, runs),
        model_section(figures, runs),
        curves(runs, plot_folder, folder / FIGURES),
    ]
    return "\n\n\n".join(sections) + "\n"


def main():
    try:
        text = compose()
    except MeasureError as error:
        sys.exit(f"datasheet: {error}; doc/datasheet.rst was not written")
    OUTPUT.write_text(text)
    print(f"doc/datasheet.rst: {len(text.splitlines())} lines")


if __name__ == "__main__":
    main()
