"""Decision time of the comparator against latch current and input difference, with the latch-transient prediction."""

import argparse
import math
import re
import sys
from pathlib import Path

BIAS_NA = [1250, 2500, 5000, 10000, 20000]
INPUT_UV = [100, 1000, 10000, 100000]

# gm/I of a latch device at 4 uA and of a pair device at 2.5 uA, operating point at tt 27 C
GM_OVER_I_LATCH = 17.9
GM_OVER_I_PAIR = 28.8

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            # a value that does not parse replaces any earlier one, so it cannot pass unseen
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
    return figures


def sweep_from(figures):
    needed = ["cap_ff", "latch_common_v"]
    needed += ["decision_ns_ibn%d" % na for na in BIAS_NA] + ["idc_ua_ibn%d" % na for na in BIAS_NA]
    needed += ["decision_ns_vin%d" % uv for uv in INPUT_UV]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError("comparator_sweep figures missing: " + ", ".join(missing))
    invalid = [name for name in needed if not (math.isfinite(figures[name]) and figures[name] > 0)]
    if invalid:
        raise ValueError("comparator_sweep figures not a positive number: " + ", ".join(invalid))
    return {
        "cap": figures["cap_ff"] * 1e-15,
        "vdiode": figures["latch_common_v"],
        "idc": [figures["idc_ua_ibn%d" % na] * 1e-6 for na in BIAS_NA],
        "time_idc": [figures["decision_ns_ibn%d" % na] for na in BIAS_NA],
        "vin": [uv * 1e-6 for uv in INPUT_UV],
        "time_vin": [figures["decision_ns_vin%d" % uv] for uv in INPUT_UV],
    }


def predict_ns(idc, vin, cap, vdiode, vhalf=0.6, gm_latch=GM_OVER_I_LATCH, gm_pair=GM_OVER_I_PAIR):
    """Charge to near the latch threshold, approach the diode level, regenerate, then slew to VDDA/2."""
    if idc <= 0 or vin <= 0 or cap <= 0:
        raise ValueError("current, input and capacitance must be positive")
    slope_voltage = 1.0 / gm_latch
    tau = cap / (gm_latch * idc)
    imbalance = 2.0 * math.tanh(gm_pair * vin / 2.0)
    charge = cap * max(vdiode - 2.0 * slope_voltage, 0.0) / idc
    approach = tau * math.log((math.e ** 2 - 1.0) / (imbalance / 2.0))
    regenerate = tau * math.log(1.0 + 2.0 / imbalance)
    slew = cap * max(vhalf - vdiode, 0.0) / idc
    return 1e9 * (charge + max(approach, 0.0) + regenerate + slew)


NETLISTS = ("schematic", "extracted")
MARKERS = {"schematic": "o", "extracted": "s"}


def plot(sweeps, output, corner="typ"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.6), dpi=90)
    for netlist, color in zip(NETLISTS, ("tab:blue", "tab:red")):
        sweep = sweeps[netlist]
        marker = MARKERS[netlist]

        inverse = [1e-6 / i for i in sweep["idc"]]
        left.plot(inverse, sweep["time_idc"], marker + "-", color=color, label=netlist)
        left.plot(inverse, [predict_ns(i, 1e-3, sweep["cap"], sweep["vdiode"]) for i in sweep["idc"]],
                  ":", color=color, label="%s, predicted" % netlist)

        millivolts = [v * 1e3 for v in sweep["vin"]]
        idc = sweep["idc"][BIAS_NA.index(5000)]
        right.semilogx(millivolts, sweep["time_vin"], marker + "-", color=color, label=netlist)
        right.semilogx(millivolts, [predict_ns(idc, v, sweep["cap"], sweep["vdiode"]) for v in sweep["vin"]],
                       ":", color=color, label="%s, predicted" % netlist)

    left.set_xlabel("1 / Idc (1/uA)")
    left.set_ylabel("decision time (ns)")
    left.set_title("1 mV input", fontsize=9)
    left.grid(True)
    left.legend(fontsize=7)
    right.set_xlabel("input difference (mV)")
    right.set_title("IBN 5 uA", fontsize=9)
    right.grid(True, which="both")
    right.legend(fontsize=7)

    figure.suptitle("comparator_sweep at %s: schematic (circles) and extracted (squares) comparator" % corner,
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError("no run log at %s" % path)
    return sweep_from(read_figures(path.read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", required=True, help="run.log of the schematic run")
    parser.add_argument("--extracted", required=True, help="run.log of the run with the extracted comparator")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--output", default="doc/comparator_sweep.png")
    args = parser.parse_args(argv)

    try:
        sweeps = {netlist: read_sweep(getattr(args, netlist)) for netlist in NETLISTS}
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1

    for netlist in NETLISTS:
        sweep = sweeps[netlist]
        print("%s, C %.1f fF" % (netlist, sweep["cap"] * 1e15))
        print("Idc (uA)  simulated (ns)  predicted (ns)")
        for idc, simulated in zip(sweep["idc"], sweep["time_idc"]):
            print("%8.2f  %14.2f  %14.2f" % (idc * 1e6, simulated,
                                             predict_ns(idc, 1e-3, sweep["cap"], sweep["vdiode"])))
        idc = sweep["idc"][BIAS_NA.index(5000)]
        print("Vin (mV)  simulated (ns)  predicted (ns)")
        for vin, simulated in zip(sweep["vin"], sweep["time_vin"]):
            print("%8.1f  %14.2f  %14.2f" % (vin * 1e3, simulated,
                                             predict_ns(idc, vin, sweep["cap"], sweep["vdiode"])))
    plot(sweeps, args.output, args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
