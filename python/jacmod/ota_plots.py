"""Loop gain and swing plots of ota1, from the data files that ota1_loop and ota1_swing write."""

import argparse
import math
import pathlib
import sys

from jacmod.wrdata import read_columns

RUNS = "build/signoff"
LOOP_CORNERS = ("typ", "slow", "fast")
SWING_CORNERS = ("typ", "slow", "slow_cold", "fast")


def read_loop(path):
    columns = read_columns(path, ("frequency", "tdb", "tph"))
    frequency = columns["frequency"]
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ValueError(f"{path}: frequency does not rise from row to row")
    return frequency, columns["tdb"], columns["tph"]


def crossover(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin at the first falling 0 dB crossing."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            unity = 10 ** (low + fraction * (high - low))
            phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])

            # folded into (-360, 0] as ota1_loop does
            margin = 180 + phase - 360 * math.ceil(phase / 360)
            return unity, margin
    raise ValueError("the loop gain never falls through 0 dB")


def read_swing(positive, negative):
    """Output swing a side (V) and DC gain (dB), from the two halves of the sweep."""
    halves = []
    for path in (negative, positive):
        columns = read_columns(path, ("vod", "gain"))
        halves.append(list(zip(columns["vod"], columns["gain"])))
    # both halves start from the same zero-output point
    start = min(vod for vod, _ in halves[1])
    points = sorted(point for point in halves[0] if point[0] < start) + sorted(halves[1])
    swing = [vod / 2 for vod, _ in points]
    if any(later <= earlier for earlier, later in zip(swing, swing[1:])):
        raise ValueError(f"{positive}: two gains at one output swing")
    if swing[0] >= 0 or swing[-1] <= 0:
        raise ValueError(f"{positive}: the sweep does not cover both output signs")
    return swing, [gain for _, gain in points]


def plot_loop(curves, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=90, sharex=True)
    for corner, (frequency, gain_db, phase_deg) in curves.items():
        unity, margin = crossover(frequency, gain_db, phase_deg)
        label = f"{corner}: {unity / 1e6:.2f} MHz, {margin:.1f} deg"
        magnitude.semilogx(frequency, gain_db, label=label)
        phase.semilogx(frequency, phase_deg, label=corner)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8, title="unity gain, phase margin", title_fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("ota1 differential loop gain, integration phase, summing nodes at 0.85 V", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def plot_swing(curves, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for corner, (swing, gain) in curves.items():
        axis.plot(swing, gain, label=corner)
    axis.axhline(60, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("output swing a side (V)")
    axis.set_ylabel("DC gain (dB)")
    axis.set_xlim(-0.45, 0.45)
    axis.set_ylim(30, 90)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("ota1 DC gain against output, integration-phase load", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def run_folder(runs, bench, corner):
    return pathlib.Path(runs) / f"jacmod.sim.{bench}" / "spec" / bench / corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("loop", "swing"))
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.kind == "loop":
            curves = {corner: read_loop(run_folder(args.runs, "ota1_loop", corner) / "ota1_loop_gain.dat")
                      for corner in LOOP_CORNERS}
            for corner, curve in curves.items():
                crossover(*curve)
            plot_loop(curves, args.output)
        else:
            curves = {}
            for corner in SWING_CORNERS:
                folder = run_folder(args.runs, "ota1_swing", corner)
                curves[corner] = read_swing(folder / "ota1_swing_pos.dat", folder / "ota1_swing_neg.dat")
            plot_swing(curves, args.output)
    except (OSError, ValueError) as error:
        print(f"ota_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
