"""Self-test frame on SO, decoded from an ngspice wrdata table of CLK and SO.

The controller shifts a start bit, count A and count B (8 bits each, MSB
first) and PASS out on the falling clock edge, then holds PASS. We sample SO
at the rising edges, half a period away from any change.
"""

import argparse
import sys

import numpy as np

from jacmod.bitstream import crossings
from jacmod.wrdata import read_columns

COUNT_BITS = 8
FRAME_BITS = 1 + 2 * COUNT_BITS + 1
PASS_MIN, PASS_MAX = 12, 20
HOLD_CLOCKS = 4
COLUMNS = ("time", "v(clk)", "v(so)", "v(vdda)", "v(vddd)")


class FrameError(Exception):
    pass


def supply(values, name):
    level = float(np.median(values))
    if not 0.5 < level < 2.0:
        raise FrameError(f"{name} is {level:.3f} V")
    return level


def sample(time, so, instants, vddd, margin=0.2):
    """SO at each instant as 0 or 1; a level within margin*vddd of mid-rail is undecided."""
    levels = np.interp(instants, time, so)
    undecided = np.abs(levels - vddd / 2) < margin * vddd
    if undecided.any():
        first = int(np.nonzero(undecided)[0][0])
        raise FrameError(f"SO is {levels[first]:.3f} V at {instants[first] * 1e6:.3f} us, neither 0 nor 1")
    return (levels > vddd / 2).astype(int)


def value(bits):
    number = 0
    for bit in bits:
        number = 2 * number + int(bit)
    return number


def decode(bits):
    """Counts A and B and PASS from SO sampled once a clock."""
    bits = list(bits)
    if not bits or bits[0] != 0:
        raise FrameError("SO is not low before the frame")
    if 1 not in bits:
        raise FrameError("no start bit")
    start = bits.index(1)
    frame = bits[start:start + FRAME_BITS]
    if len(frame) < FRAME_BITS:
        raise FrameError(f"the record ends {len(frame)} bits into the {FRAME_BITS}-bit frame")
    count_a = value(frame[1:1 + COUNT_BITS])
    count_b = value(frame[1 + COUNT_BITS:1 + 2 * COUNT_BITS])
    passed = frame[-1]
    difference = count_b - count_a
    if passed != int(PASS_MIN <= difference <= PASS_MAX):
        raise FrameError(f"PASS is {passed} but B - A is {difference}")
    after = bits[start + FRAME_BITS:]
    if len(after) < HOLD_CLOCKS:
        raise FrameError(f"{len(after)} clocks after the frame, need {HOLD_CLOCKS}")
    if any(bit != passed for bit in after):
        raise FrameError("SO does not hold PASS after the frame")
    return count_a, count_b, passed


def read_frame(path):
    try:
        table = read_columns(path, COLUMNS)
    except (OSError, ValueError) as error:
        raise FrameError(str(error)) from None
    time, clock, so = (np.array(table[name]) for name in COLUMNS[:3])
    vdda = supply(table["v(vdda)"], "VDDA")
    vddd = supply(table["v(vddd)"], "VDDD")
    edges = crossings(time, clock, vdda / 2, rising=True)
    if not len(edges):
        raise FrameError("no rising clock edge")
    return decode(sample(time, so, edges, vddd))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    args = parser.parse_args(argv)
    try:
        count_a, count_b, passed = read_frame(args.table)
    except FrameError as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    print(f"count_a = {count_a}")
    print(f"count_b = {count_b}")
    print(f"count_difference = {count_b - count_a}")
    print(f"pass = {passed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
