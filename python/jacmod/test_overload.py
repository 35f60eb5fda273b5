import numpy as np
import pytest

from jacmod import overload, segmented, test_segmented
from jacmod.segmented import SegmentError


class FakeRunner(test_segmented.FakeRunner):
    """The segment runner's stand-in, noting the deck of every call as well."""

    def __init__(self, loose_stops=(), tight_stops=()):
        super().__init__(loose_stops, tight_stops)
        self.body = None

    def run(self, start, clocks, state, options):
        result = super().run(start, clocks, state, options)
        self.calls[-1] = (self.body,) + self.calls[-1]
        return result


def test_levels_change_at_the_drive_boundary():
    runner = FakeRunner()
    record = overload.simulate_levels(runner, [("drive", 6), ("release", 5)], segment=4, rerun=2)
    assert [call[:3] for call in runner.calls] == [
        ("drive", 0, 4), ("drive", 4, 2), ("release", 6, 4), ("release", 10, 1)]
    assert len(record) == 11 * segmented.POINTS_PER_CLOCK + 1
    assert np.all(np.diff(record[:, 0]) > 0)


def test_stop_near_the_boundary_reruns_within_its_level():
    runner = FakeRunner(loose_stops=[5])
    overload.simulate_levels(runner, [("drive", 6), ("release", 4)], segment=4, rerun=2)
    assert runner.calls[1:4] == [
        ("drive", 4, 2, segmented.LOOSE),
        ("drive", 5, 1, segmented.TIGHT),
        ("release", 6, 4, segmented.LOOSE),
    ]


def test_tight_stop_fails():
    runner = FakeRunner(loose_stops=[7], tight_stops=[7])
    with pytest.raises(SegmentError):
        overload.simulate_levels(runner, [("drive", 6), ("release", 4)], segment=4, rerun=2)


def test_level_deck(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param tclk = 1n\n.param vin_diff = 0.5\n.include pins.spice\n.end\n")
    text = open(overload.level_deck(str(bench), 0.125, str(tmp_path / "out.sp"))).read()
    assert ".param vin_diff = 0.125\n" in text
    assert "0.5" not in text
    assert f".include {tmp_path / 'pins.spice'}" in text


@pytest.mark.parametrize("body", ["title\n.end\n", "t\n.param vin_diff = 0.5\n.param vin_diff = 0.1\n"])
def test_level_deck_needs_one_input_line(tmp_path, body):
    bench = tmp_path / "bench.sp"
    bench.write_text(body)
    with pytest.raises(SegmentError):
        overload.level_deck(str(bench), 0.125, str(tmp_path / "out.sp"))


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SegmentError):
        overload.level_deck(str(tmp_path / "none.sp"), 0.125, str(tmp_path / "out.sp"))


def test_main_needs_the_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param vin_diff = 0.5\n.end\n")
    assert overload.main([str(bench), "--drive", "4", "--clocks", "8", "--release-vin", "0.125"]) == 1


@pytest.mark.parametrize("drive", ["0", "8", "9"])
def test_main_refuses_a_drive_outside_the_run(tmp_path, drive):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param vin_diff = 0.5\n.end\n")
    assert overload.main([str(bench), "--drive", drive, "--clocks", "8", "--release-vin", "0.125"]) == 1
