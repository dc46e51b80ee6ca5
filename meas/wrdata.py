# ----------------------------------------------------------------------------
# wrdata.py  Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------
"""Tables written by ngspice with wr_singlescale and wr_vecnames set.

A file may hold several blocks (appendwrite), each starting with its own
header line. A vector written twice under one name (a complex AC vector) is
returned as NAME.re and NAME.im.
"""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The data lacks what a figure needs, so no figure may be printed."""


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _names(header):
    names, seen = [], {}
    for word in header:
        seen[word] = seen.get(word, 0) + 1
    count = {}
    for word in header:
        if seen[word] == 1:
            names.append(word)
        else:
            count[word] = count.get(word, 0) + 1
            names.append(word + (".re" if count[word] == 1 else ".im"))
    return names


def read_blocks(path):
    """List of {column name: numpy array}, one per header block."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blocks, names, rows = [], None, []

    def close():
        if names is not None:
            if not rows:
                raise MeasureError(f"{path}: a block under '{' '.join(names)}' has no rows")
            table = np.array(rows, dtype=float)
            blocks.append({name: table[:, k] for k, name in enumerate(names)})

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not all(_is_number(word) for word in words):
            close()
            names, rows = _names(words), []
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: numbers before any header")
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    close()
    if not blocks:
        raise MeasureError(f"{path}: no table in the file")
    return blocks


def read_table(path):
    """The single block of a file; a file with several blocks is refused."""
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path}: {len(blocks)} blocks where one was expected")
    return blocks[0]


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def run_dir():
    """The folder of the run that a post script measures."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures):
    """Print figures as 'name = number', the form signoff reads."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure(folder) -> {name: value}; on a MeasureError print why and exit 1."""
    import sys

    try:
        figures = measure(run_dir())
        report(figures)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
