# ----------------------------------------------------------------------------
# spice.py  Deck assembly and ngspice runs for command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from meas.wrdata import MeasureError

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
TROUBLE = re.compile(
    r"error|fatal|abort|singular matrix|timestep too small|no convergence|not found|unknown (device|model|parameter)"
    r"|could not find|cannot|can't",
    re.IGNORECASE,
)


def inline(path, seen=(), local=None):
    """Deck lines with every .include of a project file replaced by its text.

    A relative include is looked for beside the file that names it, then in
    local, the run folder where a bench writes its own include files.
    """
    path = Path(path).resolve()
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck or include")
    if path in seen:
        raise MeasureError(f"{path}: included from itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith(("$", "/")):
            name = match.group(1).strip("'\"")
            found = path.parent / name
            if not found.is_file() and local is not None:
                found = Path(local) / name
            lines.extend(inline(found, seen + (path,), local))
        else:
            lines.append(line)
    return lines


def assemble(deck, target, header=None, netlist=None, osdi=None):
    """Write deck to target with the kit header, the cells and a compiled model.

    The title line stays first. The header and the cells come next, then the
    pre_osdi block, which must precede the circuit.
    """
    target = Path(target)
    lines = inline(deck, local=target.parent)
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise MeasureError(f"{deck}: the first line must be the deck's title")
    head = []
    for name, file in (("header", header), ("netlist", netlist)):
        if file is not None:
            if not Path(file).is_file():
                raise MeasureError(f"{deck}: the {name} {file} does not exist")
            head.append(f".include {Path(file).resolve()}")
    if osdi is not None:
        if not Path(osdi).is_file():
            raise MeasureError(f"{deck}: the compiled model {osdi} does not exist")
        head += [".control", f"pre_osdi {Path(osdi).resolve()}", ".endc"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([lines[0]] + head + lines[1:]) + "\n")
    return target


def check_log(text, path):
    """Refuse a log that reports any ngspice trouble."""
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            raise MeasureError(f"{path}:{number}: {line.strip()}")


def run(deck, folder):
    """ngspice -b on deck in folder; the log goes beside it as run.log."""
    folder = Path(folder)
    log = folder / "run.log"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", str(Path(deck).resolve())],
            cwd=folder,
            stdout=stream,
            stderr=subprocess.STDOUT,
            env=dict(os.environ),
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
    check_log(text, log)
    return text


def compile_model(source, folder):
    """openvaf source into folder; returns the .osdi path."""
    source = Path(source)
    target = Path(folder) / (source.stem + ".osdi")
    log = Path(folder) / "openvaf.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openvaf", str(source.resolve()), "-o", str(target)], stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"{log}: openvaf failed on {source}")
    return target
