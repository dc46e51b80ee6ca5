#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record.py  Every bench at every range crossing, into the record
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.rst import listing, table, wrap  # noqa: E402

CONFIG = "crossings/crossings.toml"
SCHEMATIC_CONFIG = "crossings/crossings_schematic.toml"
BUFFER_CONFIG = "signoff/drago_rail.toml"
SCHEMATIC_BUFFER_CONFIG = "signoff/drago_rail_schematic.toml"
RECORD = ROOT / "doc" / "crossings.rst"
SAVED = ROOT / "build" / "crossings"

BUFFER_BENCHES = ["openloop", "loopgain", "step", "swing", "follow", "startup", "iq", "iq_cm", "noise", "op",
                  "pd_current", "out_leakage", "wake", "modes"]
DRAWN = "input_stage"
VIEWS = {"schematic": "Schematic", "extracted": "Extracted input stage"}

# benches run on the schematic views in both parts, with the reason
SCHEMATIC_ONLY = {
    "transition": "it reads device currents by name, and extraction renumbers the devices",
    "headroom": "it reads every signal-path device's operating point by name, and extraction renumbers the devices",
}

HEAD = re.compile(r"(?P<bench>\S+) (?P<crossing>[^\s:]+)(?P<conditions>(?: \w+=\S+)*): (?P<summary>.+)")
ROW = re.compile(r"row [\w.+-]+, (?P<status>met|missed|measured|not measured)(?: on the schematic)?: .+")
LAST = re.compile(r"Not a sign-off\. (?P<netlists>.+); runs in \S+")
FIGURE = re.compile(r"(?P<name>\w+)=(?P<value>\S+)")


class OutputError(Exception):
    """signoff sim printed something that cannot be read as one run."""


class ViewError(Exception):
    """The runs did not simulate the view that the record part names."""


class RecordError(Exception):
    """The record on file cannot be split into its parts."""


@dataclasses.dataclass
class Run:
    bench: str
    crossing: str
    conditions: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    rows: list = dataclasses.field(default_factory=list)
    failure: str = ""
    schematic: list = None
    used: list = dataclasses.field(default_factory=list)


# ----------------------------------------------------------------------------
# Reading one run
# ----------------------------------------------------------------------------
def parse(bench, crossing, stdout, stderr="", code=0):
    run = Run(bench, crossing)
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    where = f"{bench} at {crossing}"

    # refused or crashed before any run
    if not lines or lines[0].startswith("SIGNOFF ERROR"):
        if code == 0:
            raise OutputError(f"{where}: signoff sim exited with 0 and printed no run")
        errors = [line.strip() for line in stderr.splitlines() if line.strip()]
        run.failure = lines[0] if lines else f"signoff sim exited with {code}" + (f": {errors[0]}" if errors else "")
        return run

    head = HEAD.fullmatch(lines[0])
    if not head or head["bench"] != bench or head["crossing"] != crossing:
        raise OutputError(f"{where}: the first line is not this run's summary: {lines[0]!r}")
    last = LAST.fullmatch(lines[-1])
    if len(lines) < 2 or not last:
        raise OutputError(f"{where}: the output ends before signoff sim's closing line: {lines[-1]!r}")
    for line in lines[1:-1]:
        if not ROW.fullmatch(line):
            raise OutputError(f"{where}: unexpected line {line!r}")
        run.rows.append(line)

    run.conditions = head["conditions"].strip()
    netlists = last["netlists"]
    run.schematic = netlists.removeprefix("Schematic of ").split(", ") if netlists.startswith("Schematic of ") else []

    # figures, or the first error of a failed run
    summary = head["summary"]
    words = summary.split(", ")
    if FIGURE.fullmatch(words[0]):
        pairs = [FIGURE.fullmatch(word) for word in words]
        if not all(pairs):
            raise OutputError(f"{where}: garbled figures {summary!r}")
        for pair in pairs:
            run.figures[pair["name"]] = pair["value"]
            try:
                number = float(pair["value"])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                run.failure = run.failure or f"{pair['name']} was printed as {pair['value']}"
    else:
        run.failure = re.sub(r"; see \S+$", "", summary)

    # exit code: 1 is a failed run or a missed row, anything else a failure
    statuses = [ROW.fullmatch(line)["status"] for line in run.rows]
    if code not in (0, 1) or (code == 1 and "missed" not in statuses):
        unjudged = [line for line, status in zip(run.rows, statuses) if status == "not measured"]
        run.failure = run.failure or (unjudged[0] if unjudged else f"signoff sim exited with {code}")
    if run.failure:
        run.figures = {}
    return run


def used_cells(folder):
    """Cells whose netlists a sim run wrote, from its netlists folder."""
    return sorted(path.name.split(".")[0] for path in Path(folder).glob("*.spice"))


def layouts(run):
    return sorted(set(run.used) - set(run.schematic))


# ----------------------------------------------------------------------------
# View check
# ----------------------------------------------------------------------------
def check_view(view, runs):
    simulated = [run for run in runs if run.schematic is not None]
    for run in simulated:
        where = f"{run.bench} at {run.crossing}"
        if not run.used:
            raise ViewError(f"{where}: no netlist of the run was found, so its view cannot be checked")
        if strange := sorted(set(run.schematic) - set(run.used)):
            raise ViewError(f"{where}: sim printed the schematic of {', '.join(strange)}, which the run did not use")
        schematic = view == "schematic" or run.bench in SCHEMATIC_ONLY
        if schematic and layouts(run):
            raise ViewError(f"{where}: ran on the layout of {', '.join(layouts(run))}, "
                            f"so it cannot be recorded as the schematic")
        if not schematic and DRAWN in run.schematic:
            raise ViewError(f"{where}: ran on the schematic of {DRAWN}, "
                            f"so it cannot be recorded as the extracted input stage")
    if view == "extracted" and not any(DRAWN in layouts(run) for run in simulated):
        raise ViewError(f"no run used the layout of {DRAWN}")


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
def bench_names(config):
    return [bench["name"] for bench in tomllib.loads((ROOT / config).read_text()).get("bench", [])]


def benches():
    names = bench_names(BUFFER_CONFIG)
    if missing := [name for name in BUFFER_BENCHES if name not in names]:
        raise SystemExit(f"{BUFFER_CONFIG} has no bench {', '.join(missing)}")
    if missing := [name for name in SCHEMATIC_ONLY if name not in bench_names(SCHEMATIC_BUFFER_CONFIG)]:
        raise SystemExit(f"{SCHEMATIC_BUFFER_CONFIG} has no bench {', '.join(missing)}")
    return BUFFER_BENCHES + [name for name in names if name.endswith("_block")] + list(SCHEMATIC_ONLY)


def configuration(config=CONFIG):
    return tomllib.loads((ROOT / config).read_text())


def config_of(bench):
    return SCHEMATIC_CONFIG if bench in SCHEMATIC_ONLY else CONFIG


def sim_command(bench, crossing, view):
    """The signoff sim command of one run. The schematic view asks for the schematics, because the drawn
    stage would otherwise be simulated from its extraction wherever its layout exists."""
    schematic = view == "schematic" or bench in SCHEMATIC_ONLY
    return ["signoff", "sim", config_of(bench), bench, "--corner", crossing] + (["--schematic"] if schematic else [])


def run_bench(bench, crossings, view, name):
    runs = []
    folder = ROOT / "build" / "signoff" / f"{name}.sim.{bench}"
    for crossing in crossings:
        command = sim_command(bench, crossing, view)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

        # keep the output and logs, since the next crossing empties the folder
        kept = SAVED / view / bench
        kept.mkdir(parents=True, exist_ok=True)
        (kept / f"{crossing}.out").write_text(f"$ {' '.join(command)}\nexit {done.returncode}\n"
                                              f"{done.stdout}{done.stderr}")
        if (folder / "spec" / bench / crossing).is_dir():
            shutil.copytree(folder / "spec" / bench / crossing, kept / crossing, dirs_exist_ok=True)

        run = parse(bench, crossing, done.stdout, done.stderr, done.returncode)
        run.used = used_cells(folder / "netlists")
        runs.append(run)
        print(f"{bench} {crossing}: " + (f"failed: {run.failure}" if run.failure else "done"), flush=True)
    return runs


def tree_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode:
        raise SystemExit(f"git cannot name the commit: {commit.stderr.strip()}")
    changes = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "meas", "signoff"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return commit.stdout.strip() + (" with uncommitted changes to the cells, benches, measurements or sign-off"
                                    if changes.strip() else "")


# ----------------------------------------------------------------------------
# Writing the record
# ----------------------------------------------------------------------------
def head(corners):
    rows = [[corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}",
             corner.get("res", "typical")] for corner in corners]
    for corner in corners:
        if corner.get("res", "typical") != corner.get("cap", "typical"):
            raise SystemExit(f"crossing {corner['name']} sets res and cap apart")
    return f"""\
.. ----------------------------------------------------------------------------
.. crossings.rst  Bench runs at the crossings of the ranges
.. ----------------------------------------------------------------------------
.. Generated by `make crossings` from crossings/record.py. Nothing in this file
.. is edited by hand.

======================================
drago-rail runs at the range crossings
======================================

The buffer is signed off at three locked corners (tt, ss_cold and ff_hot).
Before those corners count as closed, every bench of the buffer and every
block bench is run once, outside CI, at the crossings of the supply range
(1.62 to 1.98 V), the temperature range (0 to 85 C) and the process corners.
The offset bench is a mismatch run and is left out. Every figure below is
given as signoff sim printed it, and every row verdict is signoff's own. A
run that failed is shown as failed, with the first error that it printed.

1. Crossings
============

The crossings are the corners of crossings/crossings.toml, which includes
signoff/drago_rail.toml, so the benches, cells and simulator settings are
those of the sign-off. They are listed in the following table.

{table(["Crossing", "Process", "Temp (C)", "VDD (V)", "Resistors and capacitors"], rows)}

{wrap(f"{named(list(SCHEMATIC_ONLY), 'runs', 'run').capitalize()} on the schematic views in both parts of "
      f"this record, from {SCHEMATIC_CONFIG}. That file includes {SCHEMATIC_BUFFER_CONFIG} and holds the same "
      f"corners. The reason is given in {'the section of each' if len(SCHEMATIC_ONLY) > 1 else 'its section'}.")}

"""


def named(benches, one="", many=""):
    """'the a bench runs' or 'the a and b benches run'."""
    return f"the {listing(benches)} " + (f"benches {many}" if len(benches) > 1 else f"bench {one}").rstrip()


def bench_section(number, bench, runs, view="extracted"):
    lines = [f"{number} {bench}", "-" * len(f"{number} {bench}"), ""]
    if bench in SCHEMATIC_ONLY:
        lines += [wrap(f"The {bench} bench is run on the schematic views in both parts of this record, not on "
                       f"the extracted input stage, because {SCHEMATIC_ONLY[bench]}."), ""]

    # cells as sim reported them
    simulated = [run for run in runs if run.schematic is not None]
    netlists = {(tuple(run.schematic), tuple(layouts(run))) for run in simulated}
    if len(netlists) > 1:
        raise ViewError(f"the runs of {bench} did not all use the same netlists")
    for schematic, drawn in netlists:
        words = ([f"the layout of {listing(drawn)}"] if drawn else []) + \
                ([f"the schematic of {listing(schematic)}"] if schematic else [])
        lines += [wrap(f"Every run of the {bench} bench simulated {' and '.join(words)}.")]

    figures = list(dict.fromkeys(name for run in runs for name in run.figures))
    conditions = any(run.conditions for run in runs)
    header = ["Crossing"] + ["Run at"] * conditions + (figures or ["Result"])
    rows = []
    for run in runs:
        cells = [run.crossing] + [run.conditions] * conditions
        if run.failure:
            cells += ["failed"] * len(figures or ["Result"])
        else:
            cells += [run.figures.get(name, "not printed") for name in figures] or ["no figure"]
        rows.append(cells)
    intro = (f"The figures that the {bench} bench printed at each crossing are given in the following "
             f"table. Each row was made by ``{' '.join(sim_command(bench, 'C', view))}``, where C is the "
             f"crossing's name.")
    if conditions:
        intro += " The Run at column gives the settings that a row of this bench sets in place of the crossing's."
    lines += ["", wrap(intro), "", table(header, rows)]

    if failed := [(run.crossing, run.failure) for run in runs if run.failure]:
        lines += ["", "The failed runs and the first error that each printed are quoted below.", ""]
        lines += quote(failed)

    if verdicts := [(run.crossing, line) for run in runs for line in run.rows]:
        lines += ["", "The row verdicts that signoff sim printed are quoted below.", ""]
        lines += quote(verdicts)
    return "\n".join(lines) + "\n"


def quote(pairs):
    width = max(len(crossing) for crossing, _ in pairs)
    return ["::", ""] + [f"   {crossing.ljust(width)}  {text}" for crossing, text in pairs]


def part(view, results, state, workers, minutes):
    number = list(VIEWS).index(view) + 2
    title = f"{number}. {VIEWS[view]}"
    count = sum(len(runs) for runs in results.values())
    intro = (f"The {count} runs of this part were made on commit {state}. They took {minutes:.1f} minutes "
             f"on {workers} workers. Note that signoff sim judges each row at the crossing that it is given, "
             f"including a row that the specification sets at the typical corner alone.")
    if view != "schematic" and (alone := [bench for bench in results if bench in SCHEMATIC_ONLY]):
        intro += (f" Every run of {named(alone)} used the schematic views, for the reason given in "
                  f"{'their sections' if len(alone) > 1 else 'its section'}.")
    sections = [bench_section(f"{number}.{index}", bench, runs, view)
                for index, (bench, runs) in enumerate(results.items(), 1)]
    return (f".. begin part {view}\n\n{title}\n{'=' * len(title)}\n\n{wrap(intro)}\n\n"
            + "\n".join(sections) + f"\n.. end part {view}\n")


def placeholder(view):
    title = f"{list(VIEWS).index(view) + 2}. {VIEWS[view]}"
    return (f".. begin part {view}\n\n{title}\n{'=' * len(title)}\n\n"
            f"No run is recorded for this view yet.\n\n.. end part {view}\n")


def find_part(text, view):
    begin, end = f".. begin part {view}\n", f".. end part {view}\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"{RECORD.name} does not hold exactly one part {view}: remove it or mend it")
    return text[text.index(begin):text.index(end) + len(end)]


def compose(old, view, head_text, new_part):
    parts = {name: placeholder(name) if old is None else find_part(old, name) for name in VIEWS}
    parts[view] = new_part
    return head_text + "\n".join(parts.values())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every bench at every crossing and record it.")
    parser.add_argument("--view", choices=VIEWS, default="schematic")
    parser.add_argument("-j", dest="workers", type=int, default=3, help="benches run at once")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("-j takes 1 or more")

    settings = {config: configuration(config) for config in (CONFIG, SCHEMATIC_CONFIG)}
    corners = settings[CONFIG].get("corner", [])
    if settings[SCHEMATIC_CONFIG].get("corner", []) != corners:
        raise SystemExit(f"{SCHEMATIC_CONFIG} does not hold exactly the corners of {CONFIG}")
    crossings = [corner["name"] for corner in corners]
    names = benches()
    old = RECORD.read_text() if RECORD.exists() else None
    if old is not None:
        try:
            find_part(old, "schematic" if args.view == "extracted" else "extracted")
        except RecordError as error:
            raise SystemExit(str(error))
    state = tree_state()
    shutil.rmtree(SAVED / args.view, ignore_errors=True)

    # One worker a bench, its crossings in turn, because sim empties and
    # locks one folder for all runs of a bench.
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {bench: pool.submit(run_bench, bench, crossings, args.view, settings[config_of(bench)]["name"])
                   for bench in names}
    results, broken = {}, []
    for bench, future in futures.items():
        try:
            results[bench] = future.result()
        except OutputError as error:
            broken.append(str(error))
    minutes = (time.monotonic() - start) / 60
    if broken:
        raise SystemExit("cannot read what signoff sim printed, so nothing was written:\n" + "\n".join(broken))
    try:
        check_view(args.view, [run for runs in results.values() for run in runs])
        text = compose(old, args.view, head(corners), part(args.view, results, state, args.workers, minutes))
    except ViewError as error:
        raise SystemExit(f"{error}; nothing was written")

    RECORD.write_text(text)
    failed = sum(bool(run.failure) for runs in results.values() for run in runs)
    print(f"{RECORD.relative_to(ROOT)}: part {args.view} rewritten, {failed} failed runs, {minutes:.1f} minutes")


if __name__ == "__main__":
    main()
