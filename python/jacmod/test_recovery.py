import numpy as np
import pytest

from jacmod import recovery
from jacmod.bitstream import BitstreamError

STEADY = [1, 1, 0, 1, 1, 0, 1, 0]
PERIOD = 1e-6


def overload_stream(zeros, steady_clocks=96):
    return np.array([1] * 64 + [0] * zeros + STEADY * (steady_clocks // 8))


def test_known_answer():
    # windows starting 17 clocks after the step hold 9 or 10 ones, at 16 only 8
    assert recovery.recovery_clocks(overload_stream(20), 64, 0.625) == 17


def test_longer_dip_takes_longer():
    assert recovery.recovery_clocks(overload_stream(30), 64, 0.625) == 27


def test_no_dip_recovers_at_once():
    assert recovery.recovery_clocks(overload_stream(0), 64, 0.625) == 0


def test_step_counts_from_its_own_clock():
    bits = np.r_[[1] * 8, overload_stream(20)]
    assert recovery.recovery_clocks(bits, 72, 0.625) == 17


def test_inverted_stream_never_settles():
    with pytest.raises(BitstreamError):
        recovery.recovery_clocks(1 - overload_stream(20), 64, 0.625)


def test_wrong_density_never_settles():
    with pytest.raises(BitstreamError):
        recovery.recovery_clocks(overload_stream(20), 64, 0.3125)


def test_settling_at_the_very_end_is_refused():
    bits = np.array([1] * 64 + [0] * 60 + STEADY * 3)
    with pytest.raises(BitstreamError):
        recovery.recovery_clocks(bits, 64, 0.625)


@pytest.mark.parametrize("bits, step", [
    ([1, 0, 2] * 40, 10),
    (overload_stream(20), 0),
    (overload_stream(20), 500),
    ([1] * 64 + STEADY * 2, 64),
])
def test_garbled_input_fails(bits, step):
    with pytest.raises(BitstreamError):
        recovery.recovery_clocks(bits, step, 0.625)


def write_table(path, bits, vdd=1.08, points=20):
    time = np.arange(len(bits) * points + 1) * PERIOD / points
    phase = (time - 0.1 * PERIOD) % PERIOD
    clock = np.where((time >= 0.1 * PERIOD) & (phase < PERIOD / 2), vdd, 0.0)
    # DOUT changes on the falling edge before each rising edge
    index = np.clip(np.floor((time - 0.1 * PERIOD + PERIOD / 2) / PERIOD).astype(int), 0, len(bits) - 1)
    dout = vdd * np.asarray(bits)[index]
    with open(path, "w") as handle:
        handle.write("time v(clk) v(dout)\n")
        for row in zip(time, clock, dout):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_reads_a_table(tmp_path, capsys):
    bits = overload_stream(20)
    write_table(tmp_path / "dout.txt", bits)
    assert recovery.main([str(tmp_path / "dout.txt"), "--vdd", "1.08", "--step", "64",
                          "--density", "0.625", "--clocks", str(len(bits))]) == 0
    out = capsys.readouterr().out
    assert "recovery_clocks = 17" in out
    assert "overload_ones = 64" in out


def test_main_refuses_a_short_record(tmp_path):
    bits = overload_stream(20)
    write_table(tmp_path / "dout.txt", bits)
    assert recovery.main([str(tmp_path / "dout.txt"), "--vdd", "1.08", "--step", "64",
                          "--density", "0.625", "--clocks", str(len(bits) + 1)]) == 1


def test_main_refuses_a_garbled_table(tmp_path):
    write_table(tmp_path / "dout.txt", overload_stream(20))
    with open(tmp_path / "dout.txt", "a") as handle:
        handle.write("1e-3 0.5\n")
    assert recovery.main([str(tmp_path / "dout.txt"), "--vdd", "1.08", "--step", "64",
                          "--density", "0.625"]) == 1


def test_main_refuses_a_missing_file(tmp_path):
    assert recovery.main([str(tmp_path / "none.txt"), "--vdd", "1.08", "--step", "64",
                          "--density", "0.625"]) == 1
