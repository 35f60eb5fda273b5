"""Clocks that the bitstream takes to return to its input's density after an overload."""

import argparse
import sys

import numpy as np

from jacmod.bitstream import BitstreamError, column, crossings, read_table, sample_bits

WINDOW = 16


def recovery_clocks(bits, step, density, window=WINDOW, tolerance=1, hold=2 * WINDOW):
    """Clocks from step to the first clock from which every window holds density*window +/- tolerance ones.

    The record must go on for at least hold clocks after that clock, so a
    stream that settles only at its very end gives no figure.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise BitstreamError("bits must be a sequence of 0 and 1")
    if not 0 < step < len(bits):
        raise BitstreamError(f"step {step} lies outside the {len(bits)} bits")
    after = bits[step:]
    if len(after) < window + hold:
        raise BitstreamError(f"{len(after)} bits after the step, need at least {window + hold}")
    counts = np.convolve(after, np.ones(window, dtype=int), mode="valid")
    outside = np.abs(counts - density * window) > tolerance + 1e-9
    last = np.nonzero(outside)[0]
    settled = int(last[-1]) + 1 if len(last) else 0
    if len(after) - settled < hold:
        raise BitstreamError(f"the bitstream holds density {density} only over its last "
                             f"{len(after) - settled} clocks, need {hold}")
    return settled


def stream(time, clock, dout, vdd):
    """DOUT sampled at every rising CLK edge."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) == 0:
        raise BitstreamError("no rising clock edge")
    return sample_bits(time, dout, edges, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--step", type=int, required=True, help="first clock at the new input")
    parser.add_argument("--density", type=float, required=True, help="ones density of the new input")
    parser.add_argument("--clocks", type=int, help="rising edges expected in the record")
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--dout", default="v(dout)")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        bits = stream(column(table, "time"), column(table, args.clock), column(table, args.dout), args.vdd)
        if args.clocks is not None and len(bits) != args.clocks:
            raise BitstreamError(f"{len(bits)} rising clock edges, expected {args.clocks}")
        clocks = recovery_clocks(bits, args.step, args.density)
    except BitstreamError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    settled = bits[args.step + clocks:]
    print(f"overload_ones = {int(bits[:args.step].sum())}")
    print(f"recovery_clocks = {clocks}")
    print(f"density_after = {settled.sum() / len(settled):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
