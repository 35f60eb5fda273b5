"""Whole-circuit transient in segments, each started from the node voltages where the last one ended."""

import argparse
import math
import os
import subprocess
import sys
import time as wall

import numpy as np

from jacmod.spiceinit import write_spiceinit

# Options of a segment. The loose set runs about twice as fast. Where it
# stops, the clocks from the last boundary it reached are run again with the
# tight set, which completes every whole-circuit bench at every corner
# (design notes, Simulation cost).
LOOSE = "trtol=1"
TIGHT = "trtol=1 reltol=1e-4"

POINTS_PER_CLOCK = 100


class SegmentError(Exception):
    pass


def read_raw(path):
    """Names, kinds and values of a binary ngspice raw file with real data."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise SegmentError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SegmentError(f"{path} is not a binary raw file")
    lines = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    for line in lines:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise SegmentError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = lines.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise SegmentError(f"{path}: header not understood ({error})") from error
    names, kinds = [], []
    for line in lines[first:first + count]:
        parts = line.split()
        if len(parts) != 3:
            raise SegmentError(f"{path}: variable line {line!r} not understood")
        names.append(parts[1])
        kinds.append(parts[2])
    if len(names) != count or names[0] != "time":
        raise SegmentError(f"{path}: expected {count} variables starting with time")
    body = data[marker + len(b"Binary:\n"):]
    whole = min(len(body) // (8 * count), points)
    if whole == 0:
        raise SegmentError(f"{path} holds no points")
    values = np.frombuffer(body, dtype="<f8", count=whole * count).reshape(whole, count)
    return names, kinds, values


def valid_points(values):
    """Number of leading rows with finite values and rising time."""
    finite = np.all(np.isfinite(values), axis=1)
    bad = np.nonzero(~finite)[0]
    end = int(bad[0]) if len(bad) else len(values)
    back = np.nonzero(np.diff(values[:end, 0]) <= 0)[0]
    if len(back):
        end = int(back[0]) + 1
    return end


def node_name(name):
    return name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name


def node_state(names, kinds, row):
    """Voltage of every circuit node in one row of the record.

    Internal nodes of the compact models (names with '#') and branch currents
    are left to the operating point that starts the next segment.
    """
    state = {}
    for name, kind, value in zip(names, kinds, row):
        if kind == "voltage" and "#" not in name:
            state[node_name(name)] = float(value)
    if not state:
        raise SegmentError("no node voltages in the record")
    return state


def clocks_reached(time, period, valid):
    """Whole clocks completed within the first valid rows of a segment's record."""
    clocks = (valid - 1) // POINTS_PER_CLOCK
    while clocks > 0:
        index = clocks * POINTS_PER_CLOCK
        if abs(time[index] - clocks * period) < period * 1e-6:
            return clocks
        clocks -= 1
    return 0


def body_lines(path, first):
    """The bench's circuit. Its own .ic lines set the first segment only, and its
    includes are made absolute, because the segments run in another folder."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SegmentError(f"cannot read {path}: {error}") from error
    body, in_ic = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".end":
            break
        if word.startswith(".ic"):
            in_ic = True
        elif not word.startswith("+"):
            in_ic = False
        if word.startswith((".control", ".tran", ".option")):
            raise SegmentError(f"{path}: {line.strip()!r} belongs to the segments, not the bench")
        if in_ic and not first:
            continue
        if word.startswith(".include"):
            line = absolute_include(line, os.path.dirname(os.path.abspath(path)))
        body.append(line)
    return body


def absolute_include(line, folder):
    """An .include line whose relative path counts from the bench's folder."""
    parts = line.split(None, 1)
    if len(parts) != 2:
        raise SegmentError(f"{line.strip()!r} names no file")
    name = parts[1].strip().strip('"')
    if not os.path.isabs(name):
        name = os.path.normpath(os.path.join(folder, name))
    return f".include {name}"


def segment_deck(title, includes, body, state, options, clocks, period, raw):
    # The transient runs half a step past the boundary. Stopped exactly on it,
    # ngspice's interp often leaves out the last grid point (80 clocks gave
    # 8000 rows, not 8001), and the segment then counts one clock short.
    step = period / POINTS_PER_CLOCK
    stop = clocks * period + step / 2
    lines = [f"* {title}"]
    lines += [f".include {include}" for include in includes]
    lines += body
    lines.append(f".option {options}")
    lines.append(".option interp")
    lines += [f".ic v({name})={value:.12g}" for name, value in sorted(state.items())]
    lines += [
        ".control",
        "set filetype=binary",
        f"tran {step:.12g} {stop:.12g}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, body, includes, period, folder, keep, ngspice="ngspice"):
        self.body = body
        self.includes = includes
        self.period = period
        self.folder = folder
        self.keep = keep
        self.ngspice = ngspice
        self.count = 0

    def run(self, start, clocks, state, options):
        """Run clocks from state; returns the whole clocks reached and their record."""
        self.count += 1
        stem = os.path.join(self.folder, f"segment{self.count:03d}")
        deck = segment_deck(f"clocks {start} to {start + clocks}, {options}", self.includes,
                            body_lines(self.body, state is None), state or {}, options, clocks,
                            self.period, os.path.basename(stem) + ".raw")
        with open(stem + ".sp", "w") as handle:
            handle.write(deck)
        begun = wall.time()
        with open(stem + ".log", "w") as log:
            subprocess.run([self.ngspice, "-b", os.path.basename(stem) + ".sp"], cwd=self.folder,
                           stdout=log, stderr=subprocess.STDOUT, check=False)
        seconds = wall.time() - begun
        if not os.path.exists(stem + ".raw"):
            raise SegmentError(f"no record from {stem}.sp; see {stem}.log")
        names, kinds, values = read_raw(stem + ".raw")
        os.remove(stem + ".raw")
        missing = [name for name in self.keep if name not in names]
        if missing:
            raise SegmentError(f"{stem}.raw has no {', '.join(missing)}")
        valid = valid_points(values)
        reached = clocks_reached(values[:, 0], self.period, valid)
        print(f"segment {self.count}: clocks {start} to {start + reached} of {start + clocks}, "
              f"{options}, {seconds:.0f} s")
        if reached == 0:
            return 0, None, None
        end = reached * POINTS_PER_CLOCK
        columns = [names.index(name) for name in ["time"] + self.keep]
        record = values[:end + 1, columns].copy()
        record[:, 0] += start * self.period
        return reached, record, node_state(names, kinds, values[end])


def advance(runner, position, end, state, segment, rerun, loose=LOOSE, tight=TIGHT):
    """Run clocks position to end in loose segments, with tight reruns where a segment stops.

    Returns the records of the runs in order and the node state at end.
    """
    records = []
    while position < end:
        clocks = min(segment, end - position)
        reached, record, after = runner.run(position, clocks, state, loose)
        if reached:
            records.append(record)
            position, state = position + reached, after
        if reached == clocks:
            continue
        clocks = min(rerun, end - position)
        reached, record, after = runner.run(position, clocks, state, tight)
        if reached != clocks:
            raise SegmentError(f"clocks {position} to {position + clocks} stopped with {tight} too")
        records.append(record)
        position, state = position + reached, after
    return records, state


def join(records):
    """One record from consecutive runs, each of which repeats the last row of the one before."""
    return np.vstack([records[0]] + [record[1:] for record in records[1:]])


def simulate(runner, total, segment, rerun, loose=LOOSE, tight=TIGHT):
    """Run total clocks in loose segments, with tight reruns where a segment stops."""
    records, _ = advance(runner, 0, total, None, segment, rerun, loose, tight)
    return join(records)


def write_table(path, names, record):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in record:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_paths():
    """The run folder, and the corner's header and cells, that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_DIR"], [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as error:
        raise SegmentError(f"{error.args[0]} is not set") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("body", help="the bench's circuit, without a transient")
    parser.add_argument("--clocks", type=int, required=True)
    parser.add_argument("--period", type=float, default=1953.125e-9)
    parser.add_argument("--segment", type=int, default=34)
    parser.add_argument("--rerun", type=int, default=2, help="clocks run tight after a stop")
    parser.add_argument("--loose", default=LOOSE, help="options of a segment")
    parser.add_argument("--tight", default=TIGHT, help="options of a rerun after a stop")
    parser.add_argument("--keep", nargs="+", default=["v(clk)", "v(dout)"])
    parser.add_argument("--output", default="dout.txt")
    args = parser.parse_args(argv)
    try:
        folder, includes = run_paths()
    except SegmentError as error:
        print(f"segmented: {error}", file=sys.stderr)
        return 1
    runner = Runner(os.path.abspath(args.body), includes, args.period, folder, args.keep)
    try:
        write_spiceinit(folder)
        record = simulate(runner, args.clocks, args.segment, args.rerun, args.loose, args.tight)
    except (SegmentError, RuntimeError) as error:
        print(f"segmented: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, args.output), args.keep, record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
