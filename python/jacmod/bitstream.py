"""Ones density of the modulator bitstream from an ngspice wrdata table."""

import argparse
import sys

import numpy as np


class BitstreamError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BitstreamError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise BitstreamError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BitstreamError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BitstreamError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise BitstreamError(f"no column {name}; columns are {', '.join(table)}")


def crossings(time, signal, threshold, rising=True):
    """Times at which signal crosses threshold in one direction, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_bits(time, dout, instants, vdd, margin=0.2):
    """DOUT at each instant as 0 or 1; a level within margin*vdd of mid-rail is undecided."""
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise BitstreamError("a sampling instant lies outside the simulated time")
    levels = np.interp(instants, time, dout)
    undecided = np.abs(levels - vdd / 2) < margin * vdd
    if undecided.any():
        first = int(np.nonzero(undecided)[0][0])
        raise BitstreamError(
            f"DOUT is {levels[first]:.3f} V at {instants[first] * 1e6:.3f} us, neither 0 nor 1")
    return (levels > vdd / 2).astype(int)


# rising edges before the first one read, and edges read
SETTLE = 16
COUNT = 256


def counted_decisions(settle=SETTLE, count=COUNT):
    """First and last comparator decision read at rising edges settle to
    settle + count - 1.

    Decision n is taken at rising edge n (from 0 at the first edge) and
    reaches DOUT as CLK falls, so the level at rising edge n is decision
    n - 1."""
    if settle < 1 or count < 1:
        raise BitstreamError("the first rising edge shows no decision")
    return settle - 1, settle + count - 2


def read_decisions(time, clock, dout, vdd, settle=SETTLE, count=COUNT):
    """DOUT at rising edges settle to settle + count - 1, the decisions of
    counted_decisions(settle, count).

    DOUT changes on the falling clock edge, so the rising edge is half a
    period away from any change."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < settle + count:
        raise BitstreamError(f"{len(edges)} rising clock edges, need {settle + count}")
    return sample_bits(time, dout, edges[settle:settle + count], vdd)


def ones_density(time, clock, dout, vdd, settle=SETTLE, count=COUNT):
    """Ones and their density over the decisions read at rising edges settle
    to settle + count - 1."""
    bits = read_decisions(time, clock, dout, vdd, settle, count)
    return int(bits.sum()), bits.sum() / count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--settle", type=int, default=SETTLE)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--dout", default="v(dout)")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        time = column(table, "time")
        ones, density = ones_density(time, column(table, args.clock), column(table, args.dout),
                                     args.vdd, args.settle, args.count)
    except BitstreamError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    print(f"ones = {ones}")
    print(f"density = {density:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
