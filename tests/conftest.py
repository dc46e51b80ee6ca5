# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the measurement tests
# ----------------------------------------------------------------------------
import re

import pytest

FIGURE = re.compile(r"(?m)^\s*\w+\s*=\s*\S+")


@pytest.fixture
def run_post(monkeypatch, capsys):
    """Run a module's main on a folder; returns (exit code, printed figures, stdout, stderr)."""

    def run(module, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = 0
        try:
            module.main(module.measure)
        except SystemExit as stop:
            code = stop.code
        out, err = capsys.readouterr()
        return code, figures(out), out, err

    return run


def figures(text):
    """The 'name = number' lines of a post's output."""
    return {match.split("=")[0].strip(): float(match.split("=")[1]) for match in FIGURE.findall(text)}
