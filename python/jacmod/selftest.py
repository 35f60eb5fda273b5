"""Command bench "selftest": the self-test frame on transistors, loose options first."""

import argparse
import os
import subprocess
import sys
import time as wall
from pathlib import Path

from jacmod import frame, segmented
from jacmod.spiceinit import write_spiceinit

ROOT = Path(__file__).resolve().parents[2]
CONTROLLER = "build/cosim/jacmod_test.so"

# 319.5 clocks after the first edge at 100 ns, seven clocks past the frame
STOP_S = 624.1234e-6
STEP_S = 20e-9

FRAME_NODES = ["v(clk)", "v(so)", "v(vdda)", "v(vddd)"]
SELECT_NODES = ["v(clk)", "v(dout)", "v(sel_hold)", "v(sel_unit)"]


class SelftestError(Exception):
    pass


def deck(body, includes, options, label, root=ROOT):
    """The whole run: corner, cells, the bench's circuit with the controller
    library's path filled in, the options and the transient."""
    saved = sorted(set(FRAME_NODES + SELECT_NODES), key=(FRAME_NODES + SELECT_NODES).index)
    lines = [f"* JACMOD self-test, {label} options"]
    lines += [f".include {include}" for include in includes]
    lines += [line.replace("$ROOT", str(root)) for line in segmented.body_lines(body, True)]
    lines += [
        f".option {options}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran {STEP_S:.6g} {STOP_S:.10g}",
        f"if time[length(time) - 1] < {STOP_S * (1 - 1e-6):.10g}",
        '  echo "selftest: the transient stopped early"',
        "  quit 1",
        "end",
        f"linearize {' '.join(saved)}",
        f"wrdata so_{label}.txt {' '.join(FRAME_NODES)}",
        f"wrdata selects_{label}.txt {' '.join(SELECT_NODES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reached_end(path):
    """True when a wrdata table exists and ends on the last point of the
    linearized grid, the one step or less before the stop time."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        last = float(rows[-1][0])
    except (OSError, IndexError, ValueError):
        return False
    return last > STOP_S - STEP_S * (1 + 1e-6)


def run(body, includes, folder, options, label, ngspice="ngspice", root=ROOT):
    """One transient; the seconds it took, and whether it reached its end."""
    name = f"selftest_{label}"
    Path(folder, name + ".sp").write_text(deck(body, includes, options, label, root))
    table = Path(folder, f"so_{label}.txt")
    if table.exists():
        table.unlink()
    begun = wall.monotonic()
    with open(Path(folder, name + ".log"), "w") as log:
        result = subprocess.run([ngspice, "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    seconds = wall.monotonic() - begun
    finished = result.returncode == 0 and reached_end(table)
    print(f"# {label} run ({options}): {'reached the end' if finished else 'stopped'}, {seconds:.0f} s",
          flush=True)
    return seconds, finished


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("body", nargs="?", default=str(ROOT / "benches/selftest.sp"))
    parser.add_argument("--loose", default=segmented.LOOSE)
    parser.add_argument("--tight", default=segmented.TIGHT)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        folder, includes = segmented.run_paths()
    except segmented.SegmentError as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1
    if not (ROOT / CONTROLLER).is_file():
        print(f"selftest: no {CONTROLLER}, run make cosim", file=sys.stderr)
        return 1

    try:
        write_spiceinit(folder)
        loose_seconds, finished = run(args.body, includes, folder, args.loose, "loose", args.ngspice)
        label, tight_seconds = "loose", None
        if not finished:
            tight_seconds, finished = run(args.body, includes, folder, args.tight, "tight", args.ngspice)
            label = "tight"
        if not finished:
            raise SelftestError("both the loose and the tight run stopped before the end")
        count_a, count_b, passed = frame.read_frame(os.path.join(folder, f"so_{label}.txt"))
    except (segmented.SegmentError, frame.FrameError, SelftestError, RuntimeError, OSError) as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1

    print(f"count_a = {count_a}")
    print(f"count_b = {count_b}")
    print(f"count_difference = {count_b - count_a}")
    print(f"pass = {passed}")
    print(f"tight_options_needed = {int(label == 'tight')}")
    print(f"loose_seconds = {loose_seconds:.0f}")
    if tight_seconds is not None:
        print(f"tight_seconds = {tight_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
