"""The delivered top against the datasheet's pin table, and its gate netlist against the kit's cells."""

import os
import pathlib
import re

import pytest

from jacmod.spice_text import joined_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
TOP = ROOT / "spice" / "jacmod.spice"
GATES = ROOT / "spice" / "jacmod_test.spice"
KIT_SPICE = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PIN = re.compile(r"[A-Z][A-Z0-9_]*")


def pin_table(text):
    """Pins of the first list-table under the Pins heading, in order."""
    lines = text.splitlines()
    heading = [number for number in range(len(lines) - 1)
               if lines[number].strip() == "Pins" and re.fullmatch(r"-{4,}", lines[number + 1].strip())]
    if len(heading) != 1:
        raise ValueError("no single Pins section")
    body = lines[heading[0] + 2:]
    starts = [number for number, line in enumerate(body) if line.strip() == ".. list-table::"]
    if not starts:
        raise ValueError("no list-table under Pins")

    rows = []
    for line in body[starts[0] + 1:]:
        stripped = line.strip()
        if line and not line[0].isspace():
            break
        if stripped.startswith("* - "):
            rows.append(stripped[4:].strip())
        elif stripped == "*" or stripped.startswith("*-"):
            raise ValueError(f"garbled row: {line}")
    if not rows or rows[0] != "Pin":
        raise ValueError("the table does not start with a Pin header")
    if len(rows) < 2:
        raise ValueError("the table has no pins")

    pins = []
    for row in rows[1:]:
        for name in row.split(","):
            name = name.strip()
            if not PIN.fullmatch(name):
                raise ValueError(f"not a pin name: '{name}' in '{row}'")
            if name in pins:
                raise ValueError(f"pin {name} appears twice")
            pins.append(name)
    return pins


def subckt_ports(text, name):
    """Ports of one subcircuit, continuation lines joined."""
    lines = joined_lines(text)
    found = [line.split() for line in lines
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of {name}")
    ports = found[0][2:]
    for port in ports:
        if not PIN.fullmatch(port):
            raise ValueError(f"not a port name: '{port}'")
    if len(set(ports)) != len(ports):
        raise ValueError(f"a port of {name} appears twice")
    return ports


def subcircuits(text):
    cells = {}
    for fields in (line.split() for line in text.splitlines()):
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return cells


def instances(text):
    return [line.split() for line in joined_lines(text) if line[0] in "xX"]


# pin table and top


def test_top_ports_are_the_pin_table():
    pins = pin_table(DATASHEET.read_text())
    assert pins == ["VDDA", "VSSA", "VDDD", "VSSD", "VINP", "VINN", "VREFP", "VREFN", "VCM", "IBIAS",
                    "CLK", "TEST", "DOUT", "SO"]
    assert subckt_ports(TOP.read_text(), "jacmod") == pins


TABLE = """Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
   * - VDDA, VSSA
     - supply
   * - CLK
     - input

Next
----
"""


def test_pin_table_reads_rows_in_order():
    assert pin_table(TABLE) == ["VDDA", "VSSA", "CLK"]
    swapped = TABLE.replace("VDDA, VSSA", "VSSA, VDDA")
    assert pin_table(swapped) == ["VSSA", "VDDA", "CLK"]


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("Pins\n----", "Pinout\n------"),
    TABLE.replace(".. list-table::", ".. table::"),
    TABLE.replace("* - Pin\n", "* - Name\n"),
    TABLE.replace("VDDA, VSSA", "VDDA VSSA"),
    TABLE.replace("VDDA, VSSA", "VDDA, "),
    TABLE.replace("VDDA, VSSA", "VDDA, VDDA"),
    TABLE.replace("   * - CLK", "   *- CLK"),
    TABLE.replace("   * - VDDA, VSSA\n     - supply\n   * - CLK\n     - input\n", ""),
    TABLE + "\n" + TABLE,
])
def test_garbled_pin_table_fails(text):
    with pytest.raises(ValueError):
        pin_table(text)


def test_subckt_line_read_with_continuations():
    text = "* top\n.subckt jacmod VDDA VSSA\n+ CLK DOUT\nx1 a b c\n.ends jacmod\n"
    assert subckt_ports(text, "jacmod") == ["VDDA", "VSSA", "CLK", "DOUT"]


@pytest.mark.parametrize("text", [
    "",
    ".subckt jacmod_core VDDA VSSA\n.ends\n",
    ".subckt jacmod VDDA VSSA\n.ends\n.subckt jacmod VDDA VSSA\n.ends\n",
    ".subckt jacmod VDDA VSSA VDDA\n.ends\n",
    ".subckt jacmod VDDA VS=SA\n.ends\n",
    ".subckt jacmod VDDA (VSSA)\n.ends\n",
])
def test_garbled_subckt_fails(text):
    with pytest.raises(ValueError):
        subckt_ports(text, "jacmod")


# gate netlist


def test_gate_netlist_says_it_is_generated():
    first = GATES.read_text().splitlines()[0]
    assert first.startswith("* Generated by python/jacmod/gate_spice.py from the flow's final netlist")


def test_gate_netlist_cells_are_kit_cells():
    assert KIT_SPICE.exists(), f"{KIT_SPICE} is missing"
    kit = subcircuits(KIT_SPICE.read_text())
    gates = instances(GATES.read_text())
    assert len(gates) > 100
    for fields in gates:
        cell, nets = fields[-1], fields[1:-1]
        assert cell in kit, f"{fields[0]}: {cell} is not a kit cell"
        assert len(nets) == len(kit[cell]), f"{fields[0]}: {len(nets)} nets for the {len(kit[cell])} pins of {cell}"
        supplies = {pin: net for pin, net in zip(kit[cell], nets) if pin in ("VDD", "VSS")}
        assert supplies == {"VDD": "VDDD", "VSS": "VSSD"}, f"{fields[0]}: supplies {supplies}"


def test_gate_netlist_ports_are_the_logic_pins():
    ports = subckt_ports(GATES.read_text().upper(), "JACMOD_TEST")
    assert ports[:2] == ["VDDD", "VSSD"]
    assert sorted(ports[2:]) == ["CLK", "DOUT", "HOLD", "SO", "TEST", "UNIT"]


def test_top_instances_match_their_subcircuits():
    top = instances(TOP.read_text())
    assert [fields[-1] for fields in top] == ["jacmod_core", "jacmod_test"]
    core = subckt_ports((ROOT / "spice" / "jacmod_core.spice").read_text(), "jacmod_core")
    logic = subckt_ports(GATES.read_text().upper(), "JACMOD_TEST")
    for fields, ports in zip(top, (core, logic)):
        assert [net.upper() for net in fields[1:-1]] == ports
