# ----------------------------------------------------------------------------
# test_makefile.py  One-line refusals of a missing kit or tool
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

MAKEFILE = Path(__file__).resolve().parents[1] / "Makefile"
MAKE = shutil.which("make")


def fake_kit(folder):
    """A PDK_ROOT holding just the sky130A magicrc that the checks look for."""
    rc = folder / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.touch()
    return folder


def without(tool):
    """PATH with every folder that holds tool left out."""
    return os.pathsep.join(folder for folder in os.environ["PATH"].split(os.pathsep)
                           if not os.access(Path(folder) / tool, os.X_OK))


def make(folder, target, **changes):
    """(exit code, stdout, stderr lines other than make's own) of one target of the project's Makefile."""
    assert MAKE, "make is not on PATH"
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(changes)
    # Run from an empty folder, so that a recipe let through by a broken check cannot touch the project's build.
    done = subprocess.run([MAKE, "-f", str(MAKEFILE), target], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, [line for line in done.stderr.splitlines() if not line.startswith("make:")]


@pytest.mark.parametrize("target", ["all", "layout", "signoff", "test", "sim", "crossings", "datasheet"])
def test_unset_pdk_root_is_refused(tmp_path, target):
    code, out, errors = make(tmp_path, target)
    assert code != 0 and not out and errors == ["PDK_ROOT is not set"]


def test_pdk_root_without_sky130a_is_refused(tmp_path):
    (tmp_path / "nokit").mkdir()
    rc = tmp_path / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    code, out, errors = make(tmp_path, "layout", PDK_ROOT=str(tmp_path))
    assert code != 0 and not out and errors == [f"PDK_ROOT={tmp_path} holds no sky130A ({rc} is missing)"]


@pytest.mark.parametrize("target", ["layout", "test"])
def test_tool_missing_from_path_is_refused(tmp_path, target):
    code, out, errors = make(tmp_path, target, PDK_ROOT=str(fake_kit(tmp_path / "pdk")), PATH=without("magic"))
    assert code != 0 and not out and len(errors) == 1
    assert errors[0].startswith("missing from PATH: magic")


def test_lock_needs_signoff_alone(tmp_path):
    code, out, errors = make(tmp_path, "lock", PATH=without("signoff"))
    assert code != 0 and not out and errors == ["missing from PATH: signoff"]


def test_clean_needs_nothing(tmp_path):
    code, _, errors = make(tmp_path, "clean", PATH=without("magic"))
    assert code == 0 and not errors
