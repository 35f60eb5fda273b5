import pathlib

import numpy as np
import pytest

from jacmod import bitstream

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases"
PERIOD = 1953.125e-9
VDD = 1.2


def waveform(bits, step=PERIOD / 16, edge=1e-9):
    """CLK high in the first half of each period; DOUT takes bit k at the k-th falling edge."""
    time = np.arange(0, (len(bits) + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    clock[np.isclose(phase, 0.0)] = 0.0
    dout = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = index * PERIOD + PERIOD / 2 + edge
        dout[(time >= start) & (time < start + PERIOD)] = VDD * bit
    return time, clock, dout


def write(path, time, clock, dout):
    with open(path, "w") as handle:
        handle.write("time v(clk) v(dout)\n")
        for row in zip(time, clock, dout):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_density():
    pattern = [1, 1, 0, 1, 0, 1, 1, 0]            # five ones in eight
    bits = [0] * 4 + pattern * 32
    time, clock, dout = waveform(bits)
    ones, density = bitstream.ones_density(time, clock, dout, VDD, settle=5, count=256)
    assert ones == 160
    assert density == pytest.approx(0.625)


def test_settle_skips_leading_bits():
    bits = [1] * 16 + [0] * 256 + [0]
    time, clock, dout = waveform(bits)
    assert bitstream.ones_density(time, clock, dout, VDD, 17, 256)[0] == 0
    assert bitstream.ones_density(time, clock, dout, VDD, 1, 256)[0] == 16


def test_rising_and_falling_crossings_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert bitstream.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.5])
    assert bitstream.crossings(time, signal, 0.5, rising=False) == pytest.approx([2.5])


def test_inverted_dout_gives_complement():
    bits = [0] * 4 + [1, 0, 0, 0] * 64 + [0]
    time, clock, dout = waveform(bits)
    assert bitstream.ones_density(time, clock, dout, VDD, 5, 256)[1] == pytest.approx(0.25)
    assert bitstream.ones_density(time, clock, VDD - dout, VDD, 5, 256)[1] == pytest.approx(0.75)


def test_mid_rail_dout_is_undecided():
    bits = [1] * 20
    time, clock, dout = waveform(bits)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.ones_density(time, clock, dout * 0.5, VDD, 1, 16)


def test_too_few_clocks_fails():
    time, clock, dout = waveform([1] * 10)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.ones_density(time, clock, dout, VDD, 16, 256)


def test_cli_reads_table(tmp_path, capsys):
    bits = [0] * 16 + [1, 0] * 128 + [0]
    path = tmp_path / "dout.txt"
    write(path, *waveform(bits))
    assert bitstream.main([str(path), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "ones = 128" in out
    assert "density = 0.500000" in out


def test_missing_file_fails(tmp_path):
    assert bitstream.main([str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 1


def test_non_periodic_pattern():
    generator = np.random.default_rng(1)
    bits = list(generator.integers(0, 2, 300))
    time, clock, dout = waveform(bits)
    settle, count = 16, 256
    # the rising edge numbered settle shows the bit set at the falling edge before it
    expected = sum(bits[settle - 1:settle - 1 + count])
    shifted = {sum(bits[settle - 2:settle - 2 + count]), sum(bits[settle:settle + count])}
    assert expected not in shifted
    assert bitstream.ones_density(time, clock, dout, VDD, settle, count)[0] == expected


def test_counted_decisions_are_fifteen_to_two_seventy():
    # waveform() puts decision k, taken at rising edge k, on DOUT as CLK falls
    generator = np.random.default_rng(7)
    decisions = list(generator.integers(0, 2, 290))
    time, clock, dout = waveform(decisions)
    first, last = bitstream.counted_decisions()
    assert (first, last) == (15, 270)
    read = bitstream.read_decisions(time, clock, dout, VDD)
    assert list(read) == decisions[first:last + 1]
    assert list(read) != decisions[first + 1:last + 2]
    assert list(read) != decisions[first - 1:last]


def test_first_edge_shows_no_decision():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.counted_decisions(0, 256)


@pytest.mark.parametrize("level, bit", [(0.25, 0), (0.75, 1)])
def test_level_a_quarter_from_mid_rail_is_decided(level, bit):
    time, clock, dout = waveform([1] * 20)
    dout = np.where(dout > 0, level * VDD, (1 - level) * VDD)
    ones = bitstream.ones_density(time, clock, dout, VDD, 2, 16)[0]
    assert ones == (16 if bit else 0)


@pytest.mark.parametrize("level", [0.35, 0.65])
def test_level_within_margin_is_undecided(level):
    time, clock, dout = waveform([1] * 20)
    dout = np.where(dout > 0, level * VDD, (1 - level) * VDD)
    with pytest.raises(bitstream.BitstreamError, match="neither 0 nor 1"):
        bitstream.ones_density(time, clock, dout, VDD, 2, 16)


def test_edge_count_is_exact():
    time, clock, dout = waveform([1, 0] * 20)
    edges = len(bitstream.crossings(time, clock, VDD / 2))
    settle = 3
    assert bitstream.ones_density(time, clock, dout, VDD, settle, edges - settle)[1] > 0
    with pytest.raises(bitstream.BitstreamError, match="rising clock edges"):
        bitstream.ones_density(time, clock, dout, VDD, settle, edges - settle + 1)




def test_case_table_reads(capsys):
    # CLK rises just after 0, 1, 2 and 3 us, where DOUT reads 1 0 1 1
    path = CASES / "bitstream_four_clocks.txt"
    assert bitstream.main([str(path), "--vdd", "1.2", "--settle", "0", "--count", "4"]) == 0
    assert "ones = 3" in capsys.readouterr().out
    assert bitstream.main([str(path), "--vdd", "1.2", "--settle", "1", "--count", "3"]) == 0
    assert "ones = 2" in capsys.readouterr().out
    assert bitstream.main([str(path), "--vdd", "1.2", "--settle", "0", "--count", "5"]) == 1


@pytest.mark.parametrize("text", [
    "time v(clk) v(dout)\n0 0 0\n1e-9 oops 0\n",
    "time v(clk)\n0 0\n1e-9 1.2\n",
    "time v(clk) v(dout)\n0 0 0\n1e-9 1.2\n2e-9 1.2 0\n",
    "time v(clk) v(dout)\n",
], ids=["garbled value", "missing column", "ragged row", "header only"])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "dout.txt"
    path.write_text(text)
    assert bitstream.main([str(path), "--vdd", "1.2"]) == 1
