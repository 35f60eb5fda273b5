"""On-resistance of every transmission gate against the passed voltage, from the switch_ron bench at slow_cold."""

import argparse
import math
import sys

from jacmod.wrdata import read_columns

DATA = "build/signoff/jacmod.sim.switch_ron/spec/switch_ron/slow_cold/switch_ron.dat"

CURVES = {
    "ron_top_vcmi": "Cs1 top plate to VCMI",
    "ron_top_sum": "Cs1 top plate to summing node",
    "ron_input": "Cs1 input",
    "ron_vcm": "Cs1 VCM",
    "ron_vrefp": "Cs1 VREFP",
    "ron_vrefn": "Cs1 VREFN",
    "ron_b2_top_vcmi": "Cs2 top plate to VCMI",
    "ron_b2_top_sum": "Cs2 top plate to summing node",
    "ron_b2_sample": "Cs2 sampling",
    "ron_b2_vrefp": "Cs2 VREFP",
    "ron_b2_vrefn": "Cs2 VREFN",
}


def read_sweep(path):
    columns = read_columns(path, CURVES)
    voltage = next(iter(columns.values()))
    scale = next(iter(columns))

    # wrdata appends a second sweep as more rows, so the scale must only rise
    if any(later <= earlier for earlier, later in zip(voltage, voltage[1:])):
        raise ValueError(f"{path}: {scale} does not rise from row to row")
    for name in CURVES:
        bad = [value for value in columns[name] if not (math.isfinite(value) and value > 0)]
        if bad:
            raise ValueError(f"{path}: {name} holds {bad[0]}, not an on-resistance")
    return voltage, {name: columns[name] for name in CURVES}


def plot(voltage, curves, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (first, second) = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    styles = {"top_vcmi": "-", "top_sum": "--", "input": "-", "vcm": "--", "vrefp": ":", "vrefn": "-", "sample": "-"}
    for name, label in CURVES.items():
        axis = second if name.startswith("ron_b2") else first
        style = styles[name.replace("ron_b2_", "").replace("ron_", "")]
        axis.semilogy(voltage, curves[name], style, label=label)
    for axis, title in ((first, "input_unit"), (second, "branch2")):
        axis.set_title(title)
        axis.set_xlabel("passed voltage (V)")
        axis.set_ylim(0.1, 1000)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    first.set_ylabel("on-resistance (kohm)")
    figure.suptitle("Transmission gates at ss, -20 C, 1.08 V")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default=DATA)
    parser.add_argument("--output", default="doc/switch_ron.png")
    args = parser.parse_args(argv)
    try:
        voltage, curves = read_sweep(args.data)
    except (OSError, ValueError) as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 1
    plot(voltage, curves, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
