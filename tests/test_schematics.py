"""Committed schematics equal what their generator scripts write."""

import pathlib
import shutil
import subprocess
import sys

import pytest

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"
SCRIPTS = sorted(path for path in CELLS.glob("*.py") if path.name != "schematic.py")


@pytest.mark.parametrize("script", SCRIPTS, ids=[path.stem for path in SCRIPTS])
def test_schematic_is_current(script, tmp_path):
    shutil.copy(CELLS / "schematic.py", tmp_path)
    shutil.copy(script, tmp_path)
    subprocess.run([sys.executable, script.name], cwd=tmp_path, check=True)
    written = (tmp_path / f"{script.stem}.sch").read_text()
    committed = (CELLS / f"{script.stem}.sch").read_text()
    assert written == committed, f"cells/{script.stem}.sch differs from what {script.name} writes"


def test_every_schematic_has_a_generator():
    for schematic in CELLS.glob("*.sch"):
        assert (CELLS / f"{schematic.stem}.py").exists(), f"no generator for {schematic.name}"
