"""Layout area of the blocks that are not drawn yet, estimated from their netlists."""

import argparse
import pathlib
import re
import sys

from jacmod.spice_text import joined_lines

# MIM plates with their enclosure and spacing
CAPACITOR_FACTOR = 1.3
# gate area, doubled for the diffusions, plus a fixed share a device for
# contacts, spacing, wells and ties, which the drawn comparator sets
GATE_FACTOR = 2.0

# block: (netlist, copies); a level file adds only its own devices (Ci1, Ci2)
BLOCKS = {
    "input units and Ci1": [("build/xschem/input_unit.spice", 4), ("spice/integrator1.spice", 1)],
    "ota2": [("build/xschem/ota2.spice", 1)],
    "branch2 and Ci2": [("build/xschem/branch2.spice", 1), ("spice/integrator2.spice", 1)],
    "bias": [("build/xschem/bias.spice", 1)],
    "phase_gen": [("build/xschem/phase_gen.spice", 1)],
    "decision_logic": [("build/xschem/decision_logic.spice", 1)],
    "ota1": [("build/xschem/ota1.spice", 1)],
}
CALIBRATION = "build/xschem/comparator.spice"

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)")


class AreaError(ValueError):
    pass


def value(text, where):
    match = VALUE.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise AreaError(f"{where}: cannot read '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def devices(text, path="netlist"):
    """Capacitor area and gate area in um2, and the number of MOS devices."""
    lines = joined_lines(text)
    capacitor = gate = 0.0
    count = 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        model = [field for field in fields if "=" not in field][-1]
        if model != "cap_cmim" and not model.startswith("sg13_lv_"):
            continue
        where = f"{path}: {fields[0]}"
        parameters = {}
        for field in fields:
            if "=" in field:
                key, _, text = field.partition("=")
                parameters[key.lower()] = text
        for key in ("w", "l"):
            if key not in parameters:
                raise AreaError(f"{where} has no {key}")
        copies = int(value(parameters.get("m", "1"), where))
        area = value(parameters["w"], where) * value(parameters["l"], where) * 1e12 * copies
        if area <= 0 or copies < 1:
            raise AreaError(f"{where}: no area")
        if model == "cap_cmim":
            capacitor += area
        else:
            gate += area
            count += copies
    if capacitor == 0 and count == 0:
        raise AreaError(f"{path}: no capacitor or transistor")
    return capacitor, gate, count


def device_share(drawn_um2, gate_um2, count):
    """Area a device beyond its doubled gate, from a drawn block."""
    share = (drawn_um2 - GATE_FACTOR * gate_um2) / count
    if share <= 0:
        raise AreaError(f"a drawn area of {drawn_um2} um2 leaves no room beyond the gates")
    return share


def estimate(capacitor_um2, gate_um2, count, share_um2):
    return CAPACITOR_FACTOR * capacitor_um2 + GATE_FACTOR * gate_um2 + share_um2 * count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--comparator-area", type=float, required=True, help="drawn comparator, um2")
    parser.add_argument("--root", type=pathlib.Path, default=pathlib.Path("."))
    arguments = parser.parse_args(argv)

    try:
        path = arguments.root / CALIBRATION
        _, gate, count = devices(path.read_text(), path)
        share = device_share(arguments.comparator_area, gate, count)
        print(f"calibration: comparator {gate:.1f} um2 of gate, {count} devices, "
              f"{arguments.comparator_area:.0f} um2 drawn, {share:.1f} um2 a device")
        for block, parts in BLOCKS.items():
            capacitor = gate = 0.0
            count = 0
            for name, copies in parts:
                path = arguments.root / name
                part = devices(path.read_text(), path)
                capacitor += part[0] * copies
                gate += part[1] * copies
                count += part[2] * copies
            area = estimate(capacitor, gate, count, share)
            print(f"{block}: capacitor {capacitor:.0f} um2, gate {gate:.1f} um2, {count} devices, "
                  f"estimate {area:.0f} um2")
    except (OSError, AreaError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
