import math

import numpy as np
import pytest

from jacmod import segmented
from jacmod.segmented import POINTS_PER_CLOCK, SegmentError

# An RC decay from .ic with a floating node between two equal capacitors:
# tau = 1k * (1n + 1n in series with 1n) = 1.5 us, and the floating node f
# moves by half of the change of a, so both carry state across a boundary.
RC_BODY = """RC decay
vs s 0 0
r1 s a 1k
c0 a 0 1n
c1 a f 1n
c2 f 0 1n
.ic v(a)=1 v(f)=0.5
.end
"""
TAU = 1.5e-6
PERIOD = 1e-6


def rc_runner(tmp_path):
    body = tmp_path / "rc.sp"
    body.write_text(RC_BODY)
    return segmented.Runner(str(body), [], PERIOD, str(tmp_path), ["v(a)", "v(f)"])


def test_rc_decay_carries_state_across_segments(tmp_path):
    record = segmented.simulate(rc_runner(tmp_path), total=4, segment=2, rerun=1)
    assert len(record) == 4 * POINTS_PER_CLOCK + 1
    assert record[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert record[-1, 0] == pytest.approx(4 * PERIOD, rel=1e-9)
    assert np.all(np.diff(record[:, 0]) > 0)
    a_end = math.exp(-4 * PERIOD / TAU)
    assert record[-1, 1] == pytest.approx(a_end, rel=2e-3)
    assert record[-1, 2] == pytest.approx(0.5 + 0.5 * (a_end - 1), rel=5e-3)
    middle = 2 * POINTS_PER_CLOCK
    assert record[middle, 1] == pytest.approx(math.exp(-2 * PERIOD / TAU), rel=2e-3)


def test_segments_match_one_run(tmp_path):
    whole = segmented.simulate(rc_runner(tmp_path), total=4, segment=4, rerun=1)
    split = segmented.simulate(rc_runner(tmp_path), total=4, segment=1, rerun=1)
    assert split.shape == whole.shape
    assert np.max(np.abs(split[:, 1:] - whole[:, 1:])) < 1e-4


def test_stopped_segment_reruns_from_its_last_boundary(tmp_path, capsys):
    # sqrt of a negative number ends every ngspice run 2.5 us after its start
    body = tmp_path / "stops.sp"
    body.write_text(RC_BODY.replace(".ic", "b1 x 0 v = sqrt(2.5e-6 - time)\nr2 x 0 1k\n.ic"))
    runner = segmented.Runner(str(body), [], PERIOD, str(tmp_path), ["v(a)", "v(f)"])
    record = segmented.simulate(runner, total=6, segment=4, rerun=1)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[1].split(",")[0].strip() for line in lines] == [
        "clocks 0 to 2 of 4", "clocks 2 to 3 of 3", "clocks 3 to 5 of 6", "clocks 5 to 6 of 6"]
    assert len(record) == 6 * POINTS_PER_CLOCK + 1
    assert record[-1, 1] == pytest.approx(math.exp(-6 * PERIOD / TAU), rel=2e-3)


class FakeRunner:
    """Stops a loose segment at the given absolute clock, and a tight one where told."""

    def __init__(self, loose_stops, tight_stops=()):
        self.loose_stops = set(loose_stops)
        self.tight_stops = set(tight_stops)
        self.calls = []

    def run(self, start, clocks, state, options):
        self.calls.append((start, clocks, options))
        stops = self.loose_stops if options == segmented.LOOSE else self.tight_stops
        reached = clocks
        for stop in sorted(stops):
            if start <= stop < start + clocks:
                reached = stop - start
                stops.discard(stop)
                break
        if reached == 0:
            return 0, None, None
        time = start * PERIOD + np.linspace(0, reached * PERIOD, reached * POINTS_PER_CLOCK + 1)
        return reached, np.column_stack([time, time]), {"a": float(start + reached)}


def test_stop_reruns_tight_from_last_boundary():
    runner = FakeRunner(loose_stops=[5])
    record = segmented.simulate(runner, total=12, segment=4, rerun=2)
    assert runner.calls == [
        (0, 4, segmented.LOOSE),
        (4, 4, segmented.LOOSE),
        (5, 2, segmented.TIGHT),
        (7, 4, segmented.LOOSE),
        (11, 1, segmented.LOOSE),
    ]
    assert len(record) == 12 * POINTS_PER_CLOCK + 1
    assert np.all(np.diff(record[:, 0]) > 0)


def test_stop_in_first_clock_of_a_segment():
    runner = FakeRunner(loose_stops=[4])
    segmented.simulate(runner, total=8, segment=4, rerun=2)
    assert runner.calls[1:3] == [(4, 4, segmented.LOOSE), (4, 2, segmented.TIGHT)]


def test_tight_stop_fails():
    runner = FakeRunner(loose_stops=[3], tight_stops=[3])
    with pytest.raises(SegmentError):
        segmented.simulate(runner, total=8, segment=4, rerun=2)


def test_clocks_reached():
    time = np.linspace(0, 3 * PERIOD, 3 * POINTS_PER_CLOCK + 1)
    assert segmented.clocks_reached(time, PERIOD, len(time)) == 3
    assert segmented.clocks_reached(time, PERIOD, 2 * POINTS_PER_CLOCK + 50) == 2
    assert segmented.clocks_reached(time, PERIOD, 2 * POINTS_PER_CLOCK) == 1
    assert segmented.clocks_reached(time, PERIOD, 10) == 0
    # a grid that is not the clock's reaches no boundary
    assert segmented.clocks_reached(time * 1.5, PERIOD, len(time)) == 0


def test_valid_points_stop_at_nan_and_backward_time():
    values = np.column_stack([np.arange(10.0), np.ones(10)])
    assert segmented.valid_points(values) == 10
    values[6, 1] = np.nan
    assert segmented.valid_points(values) == 6
    values = np.column_stack([np.array([0, 1, 2, 2, 3.0]), np.ones(5)])
    assert segmented.valid_points(values) == 3


def test_node_state_keeps_only_circuit_nodes():
    names = ["time", "v(a)", "v(x.m1#gp)", "vs#branch", "b"]
    kinds = ["time", "voltage", "voltage", "current", "voltage"]
    state = segmented.node_state(names, kinds, [1e-6, 0.25, 0.5, 1e-3, 0.75])
    assert state == {"a": 0.25, "b": 0.75}
    with pytest.raises(SegmentError):
        segmented.node_state(["time", "vs#branch"], ["time", "current"], [0, 1])


def test_body_lines(tmp_path):
    (tmp_path / "sub").mkdir()
    body = tmp_path / "bench.sp"
    body.write_text("title\n.include sub/pins.spice\nr1 a 0 1k\n.ic v(a)=1\n+ v(b)=2\nc1 a 0 1p\n.end\n")
    first = segmented.body_lines(str(body), first=True)
    later = segmented.body_lines(str(body), first=False)
    assert first[0] == f".include {tmp_path / 'sub' / 'pins.spice'}"
    assert ".ic v(a)=1" in first and "+ v(b)=2" in first
    assert later == [first[0], "r1 a 0 1k", "c1 a 0 1p"]
    for line in [".control", ".tran 1n 1u", ".option reltol=1e-3"]:
        body.write_text(f"title\n{line}\n")
        with pytest.raises(SegmentError):
            segmented.body_lines(str(body), first=True)
    with pytest.raises(SegmentError):
        segmented.body_lines(str(tmp_path / "missing.sp"), first=True)


def test_read_raw_rejects_bad_files(tmp_path):
    with pytest.raises(SegmentError):
        segmented.read_raw(str(tmp_path / "missing.raw"))
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nFlags: real\nValues:\n0 0\n")
    with pytest.raises(SegmentError):
        segmented.read_raw(str(text))
    header = ("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(header.encode())
    with pytest.raises(SegmentError):
        segmented.read_raw(str(empty))
    short = tmp_path / "short.raw"
    short.write_bytes(header.encode() + np.array([0.0, 1.0, 1e-9, 0.5, 2e-9], "<f8").tobytes())
    names, kinds, values = segmented.read_raw(str(short))
    assert names == ["time", "v(a)"] and kinds == ["time", "voltage"]
    assert values.shape == (2, 2) and values[1, 1] == 0.5
    complex_flags = tmp_path / "complex.raw"
    complex_flags.write_bytes(header.replace("real", "complex").encode())
    with pytest.raises(SegmentError):
        segmented.read_raw(str(complex_flags))


# the bench clock, whose breakpoints made ngspice's interp drop the last grid
# point of a segment that stopped exactly on a clock boundary
CLOCKED_BODY = RC_BODY.replace(".ic", """.param tclk = 1953.125n
vclk clk_src 0 pwl(0 0 100n 0 101n 1.2 {100n + tclk/2} 1.2 {101n + tclk/2} 0 {tclk} 0 r=0)
rclk clk_src clk 50
cclk clk 0 10f
.ic""")


@pytest.mark.parametrize("clocks", [4, 79, 80])
def test_segment_with_clock_reaches_every_clock(tmp_path, clocks):
    body = tmp_path / "clocked.sp"
    body.write_text(CLOCKED_BODY)
    period = 1953.125e-9
    runner = segmented.Runner(str(body), [], period, str(tmp_path), ["v(a)"])
    reached, record, state = runner.run(0, clocks, None, segmented.LOOSE)
    assert reached == clocks
    assert len(record) == clocks * POINTS_PER_CLOCK + 1
    assert record[-1, 0] == pytest.approx(clocks * period, rel=1e-9)
    assert state["a"] == pytest.approx(math.exp(-clocks * period / TAU), rel=2e-3)


def test_clocks_reached_one_row_short():
    # 80 clocks written as 8000 rows end a step before the boundary
    time = np.arange(80 * POINTS_PER_CLOCK) * PERIOD / POINTS_PER_CLOCK
    assert segmented.clocks_reached(time, PERIOD, len(time)) == 79


def test_restart_values_keep_their_digits():
    state = {"a": 0.851234567891, "x.b": -1.23456789012e-3, "c": 1.19999987654}
    deck = segmented.segment_deck("t", [], [], state, segmented.LOOSE, 2, PERIOD, "s.raw")
    written = {}
    for line in deck.splitlines():
        if line.startswith(".ic"):
            name, value = line[len(".ic v("):].split(")=")
            written[name] = float(value)
    assert written.keys() == state.keys()
    for name, value in state.items():
        # a value cut to 4 digits is off by up to 5e-5 of itself
        assert abs(written[name] - value) <= 1e-10 * abs(value)


def test_run_paths_need_every_signoff_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert segmented.run_paths() == ("/run", ["/run/header.spice", "/run/cells.spice"])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SegmentError, match="SIGNOFF_NETLIST"):
        segmented.run_paths()
