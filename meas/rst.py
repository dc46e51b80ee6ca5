# ----------------------------------------------------------------------------
# rst.py  Tables and paragraphs for generated reStructuredText
# ----------------------------------------------------------------------------
import re

from meas.wrdata import MeasureError


def table(header, rows):
    """A simple table, every column as wide as its widest cell."""
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(header):
            raise MeasureError(f"table row {row} does not fit the header {header}")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def wrap(text, width=78):
    """text folded at width, never inside a ``literal``."""
    lines, line = [], ""
    for word in re.findall(r"\S*``.*?``\S*|\S+", text):
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return "\n".join(lines + [line])


def listing(names):
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
