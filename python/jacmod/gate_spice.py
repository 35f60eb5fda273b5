"""SPICE subcircuit of a structural gate netlist, on the kit's standard-cell SPICE."""

import argparse
import pathlib
import re
import sys

from jacmod.spice_text import joined_lines

SUPPLY_PINS = ("VDD", "VSS")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
CONSTANT = re.compile(r"1'[bB][01]")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[().,;=:\[\]#]|\S")


class NetlistError(ValueError):
    pass


def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    result = []
    for line_number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            word = match.group(0)
            escaped = word.startswith("\\")
            result.append((word[1:] if escaped else word, line_number, escaped))
    if not result:
        raise NetlistError(f"{path}: empty netlist")
    return result


class Reader:
    def __init__(self, items, path):
        self.items = items
        self.path = path
        self.position = 0

    def peek(self):
        if self.position >= len(self.items):
            raise NetlistError(f"{self.path}: netlist ends before endmodule")
        return self.items[self.position][0]

    def take(self, expected=None):
        word = self.peek()
        line = self.items[self.position][1]
        if expected is not None and word != expected:
            raise NetlistError(f"{self.path}:{line}: expected '{expected}', found '{word}'")
        self.position += 1
        return word

    def line(self):
        return self.items[min(self.position, len(self.items) - 1)][1]

    def name(self, constant=False):
        line = self.line()
        escaped = self.items[min(self.position, len(self.items) - 1)][2]
        word = self.take()
        if escaped or IDENTIFIER.fullmatch(word) or (constant and CONSTANT.fullmatch(word)):
            return word
        raise NetlistError(f"{self.path}:{line}: expected a name, found '{word}'")

    def names_until_semicolon(self):
        names = [self.name()]
        while self.peek() == ",":
            self.take(",")
            names.append(self.name())
        self.take(";")
        return names


def read_verilog(text, path="netlist"):
    """Module name, its ports in order, and every instance as (cell, name, {pin: net or None})."""
    reader = Reader(tokens(text, path), path)
    reader.take("module")
    module = reader.name()
    reader.take("(")
    ports = [reader.name()]
    while reader.peek() == ",":
        reader.take(",")
        ports.append(reader.name())
    reader.take(")")
    reader.take(";")

    directions, wires, instances, assigns = {}, set(), [], []
    while reader.peek() != "endmodule":
        line = reader.line()
        word = reader.take()
        if word in ("input", "output", "inout"):
            if reader.peek() == "[":
                raise NetlistError(f"{path}:{line}: vector ports are not read")
            for name in reader.names_until_semicolon():
                directions[name] = word
        elif word == "wire":
            if reader.peek() == "[":
                raise NetlistError(f"{path}:{line}: vector wires are not read")
            wires.update(reader.names_until_semicolon())
        elif word == "assign":
            left = reader.name()
            reader.take("=")
            right = reader.name(constant=True)
            reader.take(";")
            assigns.append((left, right))
        elif IDENTIFIER.fullmatch(word):
            instances.append(read_instance(reader, word, line))
        else:
            raise NetlistError(f"{path}:{line}: cannot read '{word}'")
    reader.take("endmodule")
    if reader.position != len(reader.items):
        raise NetlistError(f"{path}:{reader.line()}: text after endmodule")

    undeclared = [port for port in ports if port not in directions]
    if undeclared:
        raise NetlistError(f"{path}: ports without a direction: {', '.join(undeclared)}")
    if assigns:
        raise NetlistError(f"{path}: assign statements are not read ({assigns[0][0]} = {assigns[0][1]})")
    known = set(ports) | wires
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if net is not None and net not in known and not CONSTANT.fullmatch(net):
                raise NetlistError(f"{path}: {name}.{pin} connects to undeclared net '{net}'")
    if not instances:
        raise NetlistError(f"{path}: module {module} has no instances")
    return module, ports, instances


def read_instance(reader, cell, line):
    path = reader.path
    if reader.peek() == "#":
        raise NetlistError(f"{path}:{line}: parameters on {cell} are not read")
    name = reader.name()
    reader.take("(")
    pins = {}
    while reader.peek() != ")":
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        net = None
        if reader.peek() != ")":
            net = reader.name(constant=True)
            if reader.peek() == "[":
                raise NetlistError(f"{path}:{reader.line()}: bit selects are not read ({net}[...])")
        reader.take(")")
        if pin in pins:
            raise NetlistError(f"{path}:{line}: {name} connects {pin} twice")
        pins[pin] = net
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return cell, name, pins


def read_library(text, path="library"):
    """Pins of every subcircuit of a SPICE library, in order."""
    lines = joined_lines(text)
    cells = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def read_directions(text, path="lef"):
    """Direction of every pin of every macro in a LEF."""
    macros, macro, pin = {}, None, None
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.replace(";", " ").split()
        if not fields:
            continue
        if fields[0] == "MACRO" and len(fields) == 2:
            macro, pin = fields[1], None
            macros[macro] = {}
        elif fields[0] == "PIN" and len(fields) == 2 and macro is not None:
            pin = fields[1]
        elif fields[0] == "DIRECTION" and pin is not None:
            if len(fields) != 2 or fields[1] not in ("INPUT", "OUTPUT", "INOUT"):
                raise NetlistError(f"{path}:{line_number}: cannot read '{line.strip()}'")
            macros[macro][pin] = fields[1]
        elif fields[0] == "END" and len(fields) == 2:
            if fields[1] == pin:
                pin = None
            elif fields[1] == macro:
                macro = None
    if not macros:
        raise NetlistError(f"{path}: no macros")
    return macros


class Namer:
    """SPICE-safe names, refused when two names meet after the case is folded."""

    def __init__(self, kind, reserved=(), unique=False):
        self.kind = kind
        self.unique = unique
        self.names = {}
        self.taken = {name.lower(): None for name in reserved}

    def __call__(self, name):
        if name in self.names:
            if self.unique:
                raise NetlistError(f"{self.kind} '{name}' appears twice")
            return self.names[name]
        safe = re.sub(r"[^A-Za-z0-9_]", "_", name)
        key = safe.lower()
        if key in self.taken:
            other = self.taken[key]
            if other is None:
                raise NetlistError(f"{self.kind} '{name}' takes the name of a supply")
            raise NetlistError(f"{self.kind} '{name}' and '{other}' both become '{safe}'")
        self.taken[key] = name
        self.names[name] = safe
        return safe


def to_spice(verilog_text, library, directions, power, ground, generator, source, path="netlist"):
    module, ports, instances = read_verilog(verilog_text, path)
    nets = Namer("net", reserved=(power, ground))
    for port in ports:
        if nets(port) != port:
            raise NetlistError(f"{path}: port name {port} is not a plain SPICE name")

    devices = Namer("instance", unique=True)
    lines = []
    for cell, name, pins in instances:
        if cell not in library:
            raise NetlistError(f"{path}: cell {cell} of {name} is not in the library")
        order = library[cell]
        for supply in SUPPLY_PINS:
            if supply not in order:
                raise NetlistError(f"{path}: cell {cell} has no {supply} pin in the library")
            if supply in pins:
                raise NetlistError(f"{path}: {name} connects its supply pin {supply} in the netlist")
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"{path}: {name} connects {', '.join(extra)}, which {cell} lacks")
        connected = []
        for pin in order:
            if pin == "VDD":
                connected.append(power)
            elif pin == "VSS":
                connected.append(ground)
            elif pins.get(pin) is None:
                # An output may stay open (CTS dummy loads leave theirs out),
                # and gets a net of its own. An open input would float.
                if directions.get(cell, {}).get(pin) != "OUTPUT":
                    raise NetlistError(f"{path}: {name} leaves pin {pin} of {cell} open, which is not an output")
                connected.append(nets(f"open_{name}_{pin}"))
            elif CONSTANT.fullmatch(pins[pin]):
                connected.append(power if pins[pin][-1] == "1" else ground)
            else:
                connected.append(nets(pins[pin]))
        fields = [f"x{devices(name)}"] + connected + [cell]
        lines.append(wrap(" ".join(fields)))

    header = [
        f"* Generated by {generator} from {source}; do not edit",
        f"* {len(instances)} standard cells on {power} and {ground}",
        "",
        wrap(" ".join([".subckt", module, power, ground] + ports)),
    ]
    return "\n".join(header + lines + [f".ends {module}", ""])


def wrap(line, width=100):
    words = line.split()
    result, current = [], words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            result.append(current)
            current = "+ " + word
        else:
            current += " " + word
    result.append(current)
    return "\n".join(result)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=pathlib.Path, help="structural Verilog from the flow")
    parser.add_argument("--library", type=pathlib.Path, required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--lef", type=pathlib.Path, required=True, help="the kit's standard-cell LEF, for pin directions")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSSD")
    parser.add_argument("--source", help="what the first line names as the input (default: the file name)")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        verilog_text = arguments.verilog.read_text()
        library = read_library(arguments.library.read_text(), arguments.library)
        directions = read_directions(arguments.lef.read_text(), arguments.lef)
        spice = to_spice(verilog_text, library, directions, arguments.power, arguments.ground,
                         "python/jacmod/gate_spice.py", arguments.source or arguments.verilog.name,
                         arguments.verilog)
    except (OSError, NetlistError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(spice)
    count = spice.count("\nx")
    print(f"gate_spice: {count} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
