# ----------------------------------------------------------------------------
# datasheet.py  Datasheet bench runs and the figures they print
# ----------------------------------------------------------------------------
import argparse
import collections
import contextlib
import csv
import dataclasses
import math
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/drago_rail.toml"
SCHEMATIC_CONFIG = "signoff/drago_rail_schematic.toml"
G2_CONFIG = "signoff/drago_rail_g2.toml"
FOLDER = ROOT / "build" / "datasheet"
FIGURES = "figures.csv"
RUNS = "runs.csv"
STATE = "commit.txt"

CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("openloop", "loopgain", "step", "swing", "iq", "iq_cm", "noise", "rejection", "model",
           "op", "pd_current", "out_leakage", "wake", "modes", "pm_load")
SCHEMATIC_BENCHES = ("op", "headroom")
TRANSITION = "transition"
MODEL_BENCHES = ("model", "thd")
G2_BENCHES = ("g2_gain", "g2_bandwidth", "g2_loopgain", "g2_step", "g2_swing", "g2_noise", "g2_iq",
              "g2_pd_current", "g2_pm_load")
G2_MODEL = "g2_model"
DRAWN = "input_stage"
G2_DRAWN = ("input_stage", "divider")
CORES = 8
OFFSET_SAMPLES = 200
OFFSET_CORES = 4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEAD = re.compile(r"(?P<bench>\S+) (?P<corner>[^\s:]+)(?P<conditions>(?: \w+=\S+)*)(?P<mismatch> mismatch)?: (?P<summary>.+)")
FIGURE = re.compile(rf"(?P<name>\w+)=(?:(?P<value>{NUMBER})|(?P<least>{NUMBER})\.\.(?P<greatest>{NUMBER})"
                    rf"(?:\(sigma (?P<sigma>{NUMBER})\))?)")
ROW = re.compile(r"row [\w.+-]+, (?P<status>met|missed|measured|not measured)(?: on the schematic)?: .+")
LAST = re.compile(r"Not a sign-off\. (?P<netlists>.+); runs in \S+")


@dataclasses.dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    cores: int = 1
    samples: int = 0
    folder: Path = FOLDER
    config: str = CONFIG
    no_samples: bool = False

    @property
    def key(self):
        """The bench as figures.csv and runs.csv name it, with _schematic for the schematic configuration."""
        return self.bench + "_schematic" * (self.config == SCHEMATIC_CONFIG)

    @property
    def name(self):
        return f"{self.key}_{self.corner}"

    @property
    def out(self):
        return self.folder / self.name

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--out", shown(self.out)]
        if self.samples:
            words += ["--samples", str(self.samples)]
        elif self.no_samples:
            words += ["--samples", "0"]
        return words + ["-j", str(self.cores)]

    def run_folder(self, sample=None):
        return run_folder(self.out, self.bench, self.corner, sample)


@dataclasses.dataclass
class Run:
    job: Job
    code: int
    figures: dict
    schematic: list
    layout: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass(frozen=True)
class Listed:
    samples: int
    schematic: list
    layout: list
    out: Path
    command: str


def run_folder(out, bench, corner, sample=None):
    """The folder in which signoff sim ran a bench's deck at a corner, or one sample of it."""
    leaf = corner if sample is None else f"{corner}_sample_{sample}"
    return Path(out) / "spec" / bench / leaf


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def config_benches(config):
    """Names of the benches of a configuration."""
    path = ROOT / config
    if not path.is_file():
        raise MeasureError(f"{config}: no such file")
    try:
        return [bench["name"] for bench in tomllib.loads(path.read_text()).get("bench", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{config}: no bench names ({error})") from None


def g2_benches(config=G2_CONFIG):
    """The gain-of-two benches of the datasheet, with the model bench where the configuration has it."""
    names = config_benches(config)
    if missing := [bench for bench in G2_BENCHES if bench not in names]:
        raise MeasureError(f"{config} has no bench {', '.join(missing)}")
    return G2_BENCHES + (G2_MODEL,) * (G2_MODEL in names)


def transition_corners(config=SCHEMATIC_CONFIG):
    """The corners of the schematic configuration, at each of which the transition bench is run."""
    path = ROOT / config
    if TRANSITION not in config_benches(config):
        raise MeasureError(f"{config} has no bench {TRANSITION}")
    try:
        corners = tuple(corner["name"] for corner in tomllib.loads(path.read_text()).get("corner", []))
    except (KeyError, TypeError) as error:
        raise MeasureError(f"{config}: no corner names ({error})") from None
    if not set(CORNERS) <= set(corners):
        raise MeasureError(f"{config} lacks a locked corner: it has {', '.join(corners) or 'none'}")
    return corners


def jobs(folder=FOLDER, cores=CORES, g2_config=G2_CONFIG):
    """Every run that the datasheet needs, the widest first."""
    # --samples 0 keeps g2_gain's yield samples out, because that row's figure is the sign-off's
    return ([Job("offset", "ss_cold", min(OFFSET_CORES, cores), OFFSET_SAMPLES, folder)]
            + [Job(bench, corner, folder=folder) for bench in BENCHES for corner in CORNERS]
            + [Job(bench, corner, folder=folder, config=SCHEMATIC_CONFIG) for bench in SCHEMATIC_BENCHES
               for corner in CORNERS]
            + [Job(TRANSITION, corner, folder=folder, config=SCHEMATIC_CONFIG)
               for corner in transition_corners()]
            + [Job("thd", "tt", folder=folder), Job("thd_transistors", "tt", folder=folder)]
            + [Job(bench, corner, folder=folder, config=g2_config, no_samples=bench == "g2_gain")
               for bench in g2_benches(g2_config) for corner in CORNERS])


# ----------------------------------------------------------------------------
# Reading what signoff sim printed
# ----------------------------------------------------------------------------
def parse(job, stdout, code):
    """The figures of one run; anything but a clean run with every figure raises MeasureError."""
    where = f"{job.key} at {job.corner}"
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{where}: signoff sim exited with {code} and printed nothing")
    if lines[0].startswith("SIGNOFF"):
        raise MeasureError(f"{where}: {lines[0]}")

    head = HEAD.fullmatch(lines[0])
    if not head or head["bench"] != job.bench or head["corner"] != job.corner:
        raise MeasureError(f"{where}: the first line is not this run's figures: {lines[0]!r}")
    if bool(head["mismatch"]) != bool(job.samples):
        raise MeasureError(f"{where}: the run is {'' if head['mismatch'] else 'not '}a mismatch run")
    last = LAST.fullmatch(lines[-1])
    if len(lines) < 2 or not last:
        raise MeasureError(f"{where}: the output ends before signoff sim's closing line: {lines[-1]!r}")
    statuses = []
    for line in lines[1:-1]:
        row = ROW.fullmatch(line)
        if not row:
            raise MeasureError(f"{where}: unexpected line {line!r}")
        statuses.append(row["status"])

    # figures, one name each
    figures = {}
    if not FIGURE.match(head["summary"]):
        raise MeasureError(f"{where}: the run failed: {head['summary']}")
    for word in head["summary"].split(", "):
        pair = FIGURE.fullmatch(word)
        if not pair:
            raise MeasureError(f"{where}: {word!r} is no figure: {head['summary']!r}")
        name = pair["name"]
        if name in figures or f"{name}.least" in figures:
            raise MeasureError(f"{where}: {name} is printed twice")
        if job.samples:
            least, greatest = (pair["value"], pair["value"]) if pair["value"] else (pair["least"], pair["greatest"])
            if pair["value"] is None and pair["sigma"] is None:
                raise MeasureError(f"{where}: {name} has a range but no sigma")
            figures |= {f"{name}.least": float(least), f"{name}.greatest": float(greatest),
                        f"{name}.sigma": float(pair["sigma"] or 0)}
        elif pair["value"] is None:
            raise MeasureError(f"{where}: {name} took several values in one run: {word}")
        else:
            figures[name] = float(pair["value"])
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasureError(f"{where}: a figure is not finite: {head['summary']!r}")

    # 1 is a missed row; any other code is a failure
    if code not in (0, 1) or (code == 1 and "missed" not in statuses) or "not measured" in statuses:
        raise MeasureError(f"{where}: signoff sim exited with {code}")
    netlists = last["netlists"]
    schematic = netlists.removeprefix("Schematic of ").split(", ") if netlists.startswith("Schematic of ") else []
    return Run(job, code, figures, schematic)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def read_csv(path, names, text=()):
    """Columns of a CSV file with exactly the header names; columns not in text must be finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != list(names):
        raise MeasureError(f"{path}: the header is {lines[0] if lines else 'missing'}, not {list(names)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows under the header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(names):
            raise MeasureError(f"{path}:{number}: {len(line)} values under {len(names)} names")
        for name, word in zip(names, line):
            if name in text:
                columns[name].append(word)
                continue
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is {word!r}, not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    return columns


def write_figures(path, runs):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["bench", "corner", "name", "value", "command"])
        for run in runs:
            command = " ".join(run.job.command())
            table.writerows([run.job.key, run.job.corner, name, f"{value:.6g}", command] for name, value in run.figures.items())


def write_runs(path, runs):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["bench", "corner", "samples", "schematic", "layout", "folder", "command"])
        table.writerows([run.job.key, run.job.corner, run.job.samples, " ".join(run.schematic), " ".join(run.layout),
                         shown(run.job.out), " ".join(run.job.command())] for run in runs)


def read_figures(path):
    """{(bench, corner): {name: value}} and {(bench, corner): command} from figures.csv."""
    table = read_csv(path, ["bench", "corner", "name", "value", "command"], text=("bench", "corner", "name", "command"))
    figures, commands = {}, {}
    for bench, corner, name, value, command in zip(*table.values()):
        found = figures.setdefault((bench, corner), {})
        if name in found:
            raise MeasureError(f"{path}: {name} of {bench} at {corner} is listed twice")
        found[name] = value
        commands[(bench, corner)] = command
    return figures, commands


def read_runs(path):
    """{(bench, corner): Listed} from runs.csv."""
    table = read_csv(path, ["bench", "corner", "samples", "schematic", "layout", "folder", "command"],
                     text=("bench", "corner", "schematic", "layout", "folder", "command"))
    runs = {}
    for bench, corner, samples, schematic, layout, folder, command in zip(*table.values()):
        if (bench, corner) in runs:
            raise MeasureError(f"{path}: {bench} at {corner} is listed twice")
        runs[(bench, corner)] = Listed(int(samples), schematic.split(), layout.split(), ROOT / folder, command)
    return runs


def layout_cells(out):
    """Cells that a run simulated from their layout, by the netlists that signoff wrote for it."""
    return sorted(path.name.removesuffix(".spice") for path in (Path(out) / "netlists").glob("*.spice")
                  if not path.name.endswith(".schematic.spice"))


def tree_state():
    """The commit of the work tree, and whether the design or its benches differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode:
        raise MeasureError(f"git cannot name the commit: {commit.stderr.strip()}")
    changes = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "meas", "model", "layout", "signoff"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return commit.stdout.strip() + (" with uncommitted changes under cells, benches, meas, model, layout or signoff"
                                    if changes.strip() else "")


def read_state(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) != 1 or not re.fullmatch(r"[0-9a-f]{7,40}( .+)?", lines[0]):
        raise MeasureError(f"{path}: not one line naming a commit")
    return lines[0]


def need(figures, bench, corner, name):
    """One figure of figures.csv; a missing one raises MeasureError."""
    if (bench, corner) not in figures:
        raise MeasureError(f"no run of {bench} at {corner} in {FIGURES}")
    if name not in figures[(bench, corner)]:
        raise MeasureError(f"{bench} at {corner} printed no {name}")
    return figures[(bench, corner)][name]


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
class Cores:
    """Cores handed out first come, first served, so a wide job is never starved."""

    def __init__(self, count):
        self.free = count
        self.queue = collections.deque()
        self.ready = threading.Condition()

    @contextlib.contextmanager
    def take(self, count):
        ticket = object()
        with self.ready:
            self.queue.append(ticket)
            self.ready.wait_for(lambda: self.queue[0] is ticket and self.free >= count)
            self.queue.popleft()
            self.free -= count
            self.ready.notify_all()
        try:
            yield
        finally:
            with self.ready:
                self.free += count
                self.ready.notify_all()


def run(job, cores):
    with cores.take(job.cores):
        done = subprocess.run(job.command(), cwd=ROOT, capture_output=True, text=True)
    (job.folder / f"{job.name}.out").write_text(f"$ {' '.join(job.command())}\nexit {done.returncode}\n"
                                                f"{done.stdout}{done.stderr}")
    found = parse(job, done.stdout, done.returncode)
    found.layout = layout_cells(job.out)
    if overlap := sorted(set(found.layout) & set(found.schematic)):
        raise MeasureError(f"{job.key} at {job.corner}: {', '.join(overlap)} is said to be schematic but has no "
                           f"schematic netlist in the run")
    print(f"{job.key} {job.corner}: {len(found.figures)} figures", flush=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet's benches and collect their figures.")
    parser.add_argument("--only", help="benches to run, with commas between them, op_schematic and "
                                       "transition_schematic for the benches of the schematic configuration "
                                       "(a trial; the datasheet needs all)")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice processes at once")
    parser.add_argument("--out", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores takes 1 or more")

    try:
        chosen = jobs(args.out.resolve(), args.cores)
    except MeasureError as error:
        sys.exit(f"datasheet runs: {error}")
    if args.only:
        names = args.only.split(",")
        if unknown := sorted(set(names) - {job.key for job in chosen}):
            parser.error(f"no datasheet run of {', '.join(unknown)}")
        chosen = [job for job in chosen if job.key in names]
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in (FIGURES, RUNS, STATE):
        (folder / name).unlink(missing_ok=True)
    state = tree_state()

    cores = Cores(args.cores)
    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        futures = [pool.submit(run, job, cores) for job in chosen]
    runs, failed = [], []
    for job, future in zip(chosen, futures):
        try:
            runs.append(future.result())
        except MeasureError as error:
            failed.append(f"  {error}; see {shown(job.folder / job.name)}.out")
    if failed:
        sys.exit(f"{len(failed)} of {len(chosen)} datasheet runs failed, so {FIGURES} was not written:\n" + "\n".join(failed))

    write_figures(folder / FIGURES, runs)
    write_runs(folder / RUNS, runs)
    (folder / STATE).write_text(state + "\n")
    print(f"{shown(folder / FIGURES)}: {sum(len(run.figures) for run in runs)} figures from {len(runs)} runs")


if __name__ == "__main__":
    main()
