"""Leaf netlists as xschem writes them, and their use in the hand-written SPICE levels."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
LEVELS = sorted((ROOT / "spice").glob("*.spice"))


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; run make netlists"
    return joined(path)


def joined(path):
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
            assert model in KIT_MODELS, f"{cell}: {line}"
        else:
            assert name.startswith("CW"), f"{cell}: only Cw wire loads may be plain elements: {line}"


def test_every_kit_model_is_used():
    used = set()
    for cell in CELLS:
        for line in netlist(cell)[1:-1]:
            if line[0] in "xX":
                used.add([field for field in line.split() if "=" not in field][-1])
    assert used == KIT_MODELS


def connections(lines):
    """Nets of every device and subcircuit instance, wire loads left out."""
    devices = {}
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        name = fields[0].upper()
        if name.startswith("X"):
            devices[name] = fields[1:-1]
        elif name.startswith("CW"):
            continue
        else:
            devices[name] = fields[1:3]
    return devices


@pytest.mark.parametrize("cell", CELLS)
def test_internal_nets_reach_two_devices(cell):
    lines = netlist(cell)
    ports = {port.upper() for port in lines[0].split()[2:]}
    devices = {}
    for device, nets in connections(lines[1:-1]).items():
        for net in nets:
            devices.setdefault(net.upper(), set()).add(device)
    dangling = sorted(net for net, names in devices.items() if net not in ports and len(names) < 2)
    assert not dangling, f"{cell}: nets on a single device: {', '.join(dangling)}"


# Nets that differ from the name of the port they connect to. A port that is
# not listed here connects to a net of its own name, so a cell whose ports
# are reordered no longer matches.
UNIT_DAC = {"VCMI": "VREFP", "SP": "DP", "SPB": "DPB", "SN": "DN", "SNB": "DNB"}
OTA = {"INP": "SUMP", "INN": "SUMN", "OUTP": "OUTN", "OUTN": "OUTP", "CMS": "CMX", "CMG": "CMX"}
RENAMED = {
    ("integrator1", "xunit0"): {"VCMI": "VREFP", "SIN": "SIN0", "SINB": "SIN0B", "SCM": "SCM0",
                                "SCMB": "SCM0B", "SP": "SP0", "SPB": "SP0B", "SN": "SN0", "SNB": "SN0B"},
    ("integrator1", "xunit1"): UNIT_DAC,
    ("integrator1", "xunit2"): UNIT_DAC,
    ("integrator1", "xunit3"): UNIT_DAC,
    ("integrator1", "xota"): OTA,
    ("integrator2", "xbranch"): UNIT_DAC,
    ("integrator2", "xota"): OTA,
    ("jacmod_core", "xphase"): {},
    ("jacmod_core", "xbias"): {},
    ("jacmod_core", "xint1"): {"OUTP": "OUT1P", "OUTN": "OUT1N", "IBN": "IB_OTA1"},
    ("jacmod_core", "xint2"): {"INP": "OUT1P", "INN": "OUT1N", "OUTP": "OUT2P", "OUTN": "OUT2N",
                               "IBN": "IB_OTA2"},
    ("jacmod_core", "xcmp"): {"INP": "OUT2P", "INN": "OUT2N", "RST": "P1B", "OUTP": "CMPP",
                              "OUTN": "CMPN", "IBN": "IB_CMP"},
    ("jacmod_core", "xlogic"): {"OUTP": "CMPP", "OUTN": "CMPN"},
    ("jacmod", "xcore"): {},
    ("jacmod", "xtest"): {},
}


def levels():
    """Ports of every subcircuit in spice/, and the instances of cells and levels in them."""
    ports, instances = {}, []
    for path in LEVELS:
        parent = None
        for line in joined(path):
            fields = [field for field in line.split() if "=" not in field]
            if fields[0].lower() == ".subckt":
                parent = fields[1]
                ports[parent] = fields[2:]
            elif fields[0].lower() == ".ends":
                parent = None
            elif parent and fields[0][0] in "xX":
                instances.append((parent, fields[0], fields[-1], fields[1:-1]))
    return ports, instances


def subcircuit_ports(model, level_ports):
    if model in level_ports:
        return level_ports[model]
    return netlist(model)[0].split()[2:]


def test_every_instance_of_a_cell_is_checked():
    level_ports, instances = levels()
    used = {(parent, name) for parent, name, model, _ in instances if model in CELLS or model in level_ports}
    assert used == set(RENAMED)
    models = {model for _, _, model, _ in instances}
    assert set(CELLS) <= models, f"cells never instantiated: {sorted(set(CELLS) - models)}"


@pytest.mark.parametrize("parent, name", sorted(RENAMED))
def test_port_order_matches_use(parent, name):
    level_ports, instances = levels()
    [(model, nets)] = [(model, nets) for level, instance, model, nets in instances
                       if (level, instance) == (parent, name)]
    ports = subcircuit_ports(model, level_ports)
    assert len(nets) == len(ports), f"{parent}.{name}: {len(nets)} nets for {len(ports)} ports of {model}"
    renamed = RENAMED[(parent, name)]
    assert set(renamed) <= {port.upper() for port in ports}, f"{model} lost a port: {sorted(renamed)}"
    wrong = [f"{port} on {net}" for port, net in zip(ports, nets)
             if net.upper() != renamed.get(port.upper(), port.upper())]
    assert not wrong, f"{parent}.{name} ({model}): {', '.join(wrong)}"
