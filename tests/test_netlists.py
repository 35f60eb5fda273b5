"""Leaf netlists as xschem writes them: complete, every net named, only kit devices."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rsil", "rhigh"}


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; run make netlists"
    lines = []
    for line in path.read_text().splitlines():
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_is_whole(cell):
    lines = netlist(cell)
    assert lines[0].split()[:2] == [".subckt", cell]
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("cell", CELLS)
def test_no_unnamed_net(cell):
    for line in netlist(cell)[1:-1]:
        assert not re.search(r"\bnet\d+\b", line), f"unnamed net in {cell}: {line}"


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_devices_and_wire_loads(cell):
    for line in netlist(cell)[1:-1]:
        fields = [field for field in line.split() if "=" not in field]
        name = fields[0].upper()
        if name.startswith("X"):
            model = fields[-1]
            assert model in KIT_MODELS or model.startswith("sg13g2_"), f"{cell}: {line}"
        else:
            assert name.startswith("CW"), f"{cell}: only Cw wire loads may be plain elements: {line}"
