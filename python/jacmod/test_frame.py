import pathlib

import numpy as np
import pytest

from jacmod import frame

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases"
PERIOD = 1953.125e-9
VDDA = 1.2
VDDD = 1.08


def bits_of(number, width=8):
    return [int(bit) for bit in format(number, f"0{width}b")]


def serial(count_a, count_b, passed, lead=5, hold=6):
    return [0] * lead + [1] + bits_of(count_a) + bits_of(count_b) + [passed] + [passed] * hold


def table(bits, step=PERIOD / 200, ramp=60e-9):
    """CLK high in the first half of each period; SO ramps to bit k across the k-th falling edge.

    The ramps are centred on the falling edges, so SO is mid-rail there and
    settled at every rising edge.
    """
    time = np.arange(0, (len(bits) + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where((phase > 0) & (phase < PERIOD / 2), VDDA, 0.0)
    so = np.zeros_like(time)
    for index, bit in enumerate(bits):
        edge = index * PERIOD + PERIOD / 2
        previous = bits[index - 1] if index else 0
        rising = np.clip((time - edge + ramp / 2) / ramp, 0, 1)
        span = (time >= edge - ramp / 2) & (time < edge + PERIOD - ramp / 2)
        so[span] = VDDD * (previous + (bit - previous) * rising[span])
    return time, clock, so


def write(path, time, clock, so, vdda=VDDA, vddd=VDDD):
    with open(path, "w") as handle:
        handle.write("time v(clk) v(so) v(vdda) v(vddd)\n")
        for row in zip(time, clock, so):
            handle.write(" ".join(f"{value:.9e}" for value in row) + f" {vdda} {vddd}\n")


def run(tmp_path, bits, capsys, **levels):
    path = tmp_path / "so.txt"
    write(path, *table(bits), **levels)
    status = frame.main([str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_known_frame(tmp_path, capsys):
    status, out, _ = run(tmp_path, serial(64, 80, 1), capsys)
    assert status == 0
    assert out.splitlines() == ["count_a = 64", "count_b = 80", "count_difference = 16", "pass = 1"]


def test_failing_difference_is_a_valid_frame(tmp_path, capsys):
    status, out, _ = run(tmp_path, serial(70, 75, 0), capsys)
    assert status == 0
    assert "count_difference = 5" in out
    assert "pass = 0" in out


def test_counts_swapped_give_negative_difference(tmp_path, capsys):
    status, out, _ = run(tmp_path, serial(80, 64, 0), capsys)
    assert status == 0
    assert "count_difference = -16" in out


def test_msb_first():
    assert frame.value([0, 0, 0, 0, 0, 0, 1, 1]) == 3
    assert frame.decode(serial(3, 19, 1)) == (3, 19, 1)


def test_bit_order_reversed_is_caught():
    bits = serial(64, 80, 1)
    start = bits.index(1)
    bits[start + 1:start + 9] = bits[start + 1:start + 9][::-1]    # A becomes 2
    with pytest.raises(frame.FrameError, match="PASS is 1 but B - A is 78"):
        frame.decode(bits)


@pytest.mark.parametrize("difference, passed", [(11, 0), (12, 1), (20, 1), (21, 0)])
def test_pass_limits(difference, passed):
    assert frame.decode(serial(60, 60 + difference, passed))[2] == passed


@pytest.mark.parametrize("difference", [11, 21, -16])
def test_pass_bit_disagreeing_fails(difference):
    with pytest.raises(frame.FrameError, match="PASS is 1"):
        frame.decode(serial(60 + max(0, -difference), 60 + max(0, difference), 1))


def test_pass_zero_inside_window_fails():
    with pytest.raises(frame.FrameError, match="PASS is 0 but B - A is 16"):
        frame.decode(serial(64, 80, 0))


def test_no_start_bit_fails():
    with pytest.raises(frame.FrameError, match="no start bit"):
        frame.decode([0] * 40)


def test_record_ending_inside_frame_fails():
    with pytest.raises(frame.FrameError, match="ends 12 bits into"):
        frame.decode(serial(64, 80, 1)[:5 + 12])


def test_pass_not_held_fails():
    bits = serial(64, 80, 1) + [0, 1]
    with pytest.raises(frame.FrameError, match="does not hold PASS"):
        frame.decode(bits)


def test_hold_too_short_fails():
    bits = serial(64, 80, 1, hold=frame.HOLD_CLOCKS - 1)
    with pytest.raises(frame.FrameError, match="clocks after the frame"):
        frame.decode(bits)
    assert frame.decode(serial(64, 80, 1, hold=frame.HOLD_CLOCKS))[2] == 1


def test_so_high_from_the_start_fails():
    with pytest.raises(frame.FrameError, match="not low before"):
        frame.decode(serial(64, 80, 1, lead=0))


def test_sampling_on_falling_edge_would_be_undecided():
    # the decoder's own rising edges see settled levels
    time, clock, so = table(serial(64, 80, 1))
    falling = frame.crossings(time, clock, VDDA / 2, rising=False)
    rising = frame.crossings(time, clock, VDDA / 2, rising=True)
    frame.sample(time, so, rising, VDDD)
    with pytest.raises(frame.FrameError, match="neither 0 nor 1"):
        frame.sample(time, so, falling[5:], VDDD)


def test_mid_rail_so_fails(tmp_path, capsys):
    time, clock, so = table(serial(64, 80, 1))
    path = tmp_path / "so.txt"
    write(path, time, clock, so * 0.5)
    assert frame.main([str(path)]) == 1
    assert "neither 0 nor 1" in capsys.readouterr().err


def test_threshold_follows_vddd(tmp_path, capsys):
    # 0.9 V is a clear one at VDDD = 1.08 V and undecided at 1.32 V
    time, clock, so = table(serial(64, 80, 1))
    path = tmp_path / "so.txt"
    write(path, time, clock, so * 0.9 / VDDD, vddd=1.08)
    assert frame.main([str(path)]) == 0
    write(path, time, clock, so * 0.9 / VDDD, vddd=1.32)
    assert frame.main([str(path)]) == 1


def test_missing_supply_column_fails(tmp_path, capsys):
    path = tmp_path / "so.txt"
    path.write_text("time v(clk) v(so)\n0 0 0\n1e-9 1.2 0\n2e-9 1.2 0\n")
    assert frame.main([str(path)]) == 1
    assert "columns missing" in capsys.readouterr().err


def test_dead_logic_supply_fails(tmp_path, capsys):
    time, clock, so = table(serial(64, 80, 1))
    path = tmp_path / "so.txt"
    write(path, time, clock, so, vddd=0.0)
    assert frame.main([str(path)]) == 1
    assert "VDDD is 0.000 V" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert frame.main([str(tmp_path / "none.txt")]) == 1


def test_no_clock_fails(tmp_path, capsys):
    time, clock, so = table(serial(64, 80, 1))
    path = tmp_path / "so.txt"
    write(path, time, clock * 0, so)
    assert frame.main([str(path)]) == 1
    assert "no rising clock edge" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("frame_no_start.txt", "no start bit"),
    ("frame_garbled.txt", "not a number"),
])
def test_case_tables_fail(name, message, capsys):
    assert frame.main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err
