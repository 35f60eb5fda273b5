"""Whole-circuit transient in segments with the input changed once, for overload recovery."""

import argparse
import os
import re
import sys

from jacmod import segmented
from jacmod.segmented import SegmentError
from jacmod.spiceinit import write_spiceinit

VIN_LINE = re.compile(r"^\s*\.param\s+vin_diff\s*=\s*\S+\s*$", re.IGNORECASE)


def level_deck(bench, vin_diff, path):
    """A copy of the bench with its input at vin_diff and its includes made absolute."""
    try:
        with open(bench) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SegmentError(f"cannot read {bench}: {error}") from error
    folder = os.path.dirname(os.path.abspath(bench))
    found = 0
    for index, line in enumerate(lines):
        if VIN_LINE.match(line):
            lines[index] = f".param vin_diff = {vin_diff:.12g}"
            found += 1
        elif index and line.strip().lower().startswith(".include"):
            lines[index] = segmented.absolute_include(line, folder)
    if found != 1:
        raise SegmentError(f"{bench}: expected one '.param vin_diff' line, found {found}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate_levels(runner, levels, segment, rerun, loose=segmented.LOOSE, tight=segmented.TIGHT):
    """Run each (deck, clocks) in turn from the state where the last one ended.

    A segment never crosses from one deck to the next, so the input changes
    exactly at the boundary, in the quiet end of P2.
    """
    position, state, records = 0, None, []
    for deck, clocks in levels:
        runner.body = deck
        pieces, state = segmented.advance(runner, position, position + clocks, state, segment, rerun, loose, tight)
        records += pieces
        position += clocks
    return segmented.join(records)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("body", help="the bench's circuit, with one '.param vin_diff' line")
    parser.add_argument("--drive", type=int, required=True, help="clocks at the bench's own input")
    parser.add_argument("--clocks", type=int, required=True, help="clocks in all")
    parser.add_argument("--release-vin", type=float, required=True, help="differential input after the drive, V")
    parser.add_argument("--period", type=float, default=1953.125e-9)
    parser.add_argument("--segment", type=int, default=32)
    parser.add_argument("--rerun", type=int, default=2)
    parser.add_argument("--keep", nargs="+", default=["v(clk)", "v(dout)"])
    parser.add_argument("--output", default="dout.txt")
    args = parser.parse_args(argv)
    if not 0 < args.drive < args.clocks:
        print("overload: --drive must lie between 0 and --clocks", file=sys.stderr)
        return 1
    try:
        folder, includes = segmented.run_paths()
    except SegmentError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    drive = os.path.abspath(args.body)
    try:
        release = level_deck(drive, args.release_vin, os.path.join(folder, "release.sp"))
        runner = segmented.Runner(drive, includes, args.period, folder, args.keep)
        write_spiceinit(folder)
        record = simulate_levels(runner, [(drive, args.drive), (release, args.clocks - args.drive)],
                                 args.segment, args.rerun)
    except (SegmentError, RuntimeError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    segmented.write_table(os.path.join(folder, args.output), args.keep, record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
