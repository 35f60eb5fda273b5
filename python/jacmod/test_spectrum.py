import math

import numpy as np
import pytest

from jacmod import spectrum

CLOCK = 512e3
LENGTH = 2 ** 18
BIN_HZ = CLOCK / LENGTH

# counted bins: 5 to 512 (9.8 Hz to 1 kHz) less the tone's nine
COUNTED = 512 - 5 + 1 - 9


def tone_with_noise(amplitude, noise_rms, tone_hz=250.0, seed=3, length=LENGTH):
    n = np.arange(length)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * tone_hz * n / CLOCK + 0.3) + rng.normal(0, noise_rms, length)


def white_in_band(rms):
    # each bin of white noise holds 2 rms^2 / N on this scale
    return COUNTED * 2 * rms ** 2 / LENGTH


def test_known_snr():
    amplitude, rms = 0.5, 1e-3
    expected = 10 * math.log10((amplitude ** 2 / 2) / white_in_band(rms))
    value, level = spectrum.sndr(tone_with_noise(amplitude, rms), 250.0)
    assert value == pytest.approx(expected, abs=0.4)
    assert level == pytest.approx(-6.02, abs=0.05)


def test_factor_two_in_noise_power_is_seen():
    low, _ = spectrum.sndr(tone_with_noise(0.5, 1e-3), 250.0)
    high, _ = spectrum.sndr(tone_with_noise(0.5, 1e-3 * math.sqrt(2)), 250.0)
    assert low - high == pytest.approx(3.0, abs=0.4)


def test_low_frequency_lines_are_counted():
    # lines at 17.6 and 27.3 Hz (bins 9 and 14), whose lobes lie inside the
    # counted bins from 9.8 Hz; a count from 39 Hz would leave them out
    n = np.arange(LENGTH)
    drift = 1e-3 * np.sin(2 * np.pi * 9 * BIN_HZ * n / CLOCK) + 2e-3 * np.sin(2 * np.pi * 14 * BIN_HZ * n / CLOCK + 1)
    rms = 2e-4
    expected = 10 * math.log10(0.125 / (white_in_band(rms) + (1e-3 ** 2 + 2e-3 ** 2) / 2))
    value, _ = spectrum.sndr(tone_with_noise(0.5, rms) + drift, 250.0)
    assert value == pytest.approx(expected, abs=0.2)
    assert spectrum.sndr(tone_with_noise(0.5, rms), 250.0)[0] - value > 6


def test_first_counted_bin_is_under_ten_hertz():
    first, last = spectrum.band_bins(LENGTH)
    assert (first, last) == (5, 512)
    assert (first - 1) * BIN_HZ < 10 < first * BIN_HZ + BIN_HZ
    assert spectrum.band_bins(2 ** 20) == (5, 2048)


def test_distortion_counts_as_noise():
    n = np.arange(LENGTH)
    clean = tone_with_noise(0.5, 1e-6)
    third = clean + 0.5e-3 * np.sin(2 * np.pi * 750.0 * n / CLOCK)
    assert spectrum.sndr(third, 250.0)[0] == pytest.approx(60.0, abs=0.1)


def test_tone_in_wrong_place_fails():
    with pytest.raises(spectrum.SpectrumError, match="no tone at 250"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3, tone_hz=500.0), 250.0)


def test_tone_two_bins_off_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3, tone_hz=250.0 + 2 * BIN_HZ), 250.0)


def test_small_tone_over_strong_flicker_is_found():
    n = np.arange(LENGTH)
    drift = 3e-3 * np.sin(2 * np.pi * 39.0 * n / CLOCK)
    value, level = spectrum.sndr(tone_with_noise(1e-3, 1e-5) + drift, 250.0)
    assert level == pytest.approx(-60.0, abs=0.1)
    assert value < 0


def test_tone_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError, match="inside the band"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3, tone_hz=2000.0), 2000.0)


@pytest.mark.parametrize("length", [1000, 2 ** 16, 2 ** 17])
def test_short_record_fails(length):
    with pytest.raises(spectrum.SpectrumError, match="DC lobe ends"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3, length=length), 250.0)


def test_nan_in_record_fails():
    samples = tone_with_noise(0.5, 1e-3)
    samples[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(samples, 250.0)


def test_seed_average_uses_mean_noise_power():
    rms = {1: 1e-3, 2: 2e-3}
    records = {seed: tone_with_noise(0.5, value, seed=seed) for seed, value in rms.items()}
    expected = 10 * math.log10(0.125 / white_in_band(math.sqrt((1e-6 + 4e-6) / 2)))
    value, level, seed, worst_value = spectrum.seed_average(records, 250.0)
    assert value == pytest.approx(expected, abs=0.3)
    assert level == pytest.approx(-6.02, abs=0.05)
    assert seed == 2
    assert worst_value == pytest.approx(10 * math.log10(0.125 / white_in_band(2e-3)), abs=0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_seed_average_worst_in_both_orders(order):
    items = [(5, tone_with_noise(0.5, 1e-3, seed=5)), (6, tone_with_noise(0.5, 3e-3, seed=6)),
             (7, tone_with_noise(0.5, 1.5e-3, seed=7))][::order]
    _, _, seed, value = spectrum.seed_average(dict(items), 250.0)
    assert seed == 6
    assert value == pytest.approx(spectrum.sndr(dict(items)[6], 250.0)[0])


def test_seed_average_of_nothing_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.seed_average({}, 250.0)


def test_seed_average_without_tone_check_measures_buried_tone():
    records = {seed: tone_with_noise(1e-5, 1e-3, seed=seed) for seed in range(4)}
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.seed_average(records, 250.0)
    value, level, _, _ = spectrum.seed_average(records, 250.0, check_tone=False)
    assert value < 0
    assert level < -80


def test_read_bits(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(spectrum.read_bits(path)) == [1, -1, -1, 1]


@pytest.mark.parametrize("text", ["1\n0\n2\n", "1\n\n0\n", "1\nx\n", "0.5\n"])
def test_garbled_bits_fail(tmp_path, text):
    path = tmp_path / "dout.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError, match="not a bit"):
        spectrum.read_bits(path)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="cannot read"):
        spectrum.read_bits(tmp_path / "none.txt")


def test_dynamic_range_known_line():
    amplitudes = [-70, -60, -50, -40, -30, -20]
    values = [a + 85 for a in amplitudes]
    assert spectrum.dynamic_range(amplitudes, values) == pytest.approx(85.0)


def test_dynamic_range_ignores_points_above_the_linear_range():
    amplitudes = [-60, -40, -20, -6, 0]
    values = [30, 50, 70, 80, 60]
    assert spectrum.dynamic_range(amplitudes, values) == pytest.approx(90.0)


def test_dynamic_range_order_of_sweep_does_not_matter():
    amplitudes = [-70, -50, -30, -20]
    values = [21, 40, 59, 71]
    forward = spectrum.dynamic_range(amplitudes, values)
    backward = spectrum.dynamic_range(amplitudes[::-1], values[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(90.25)


def test_dynamic_range_refuses_a_sweep_that_is_not_noise_limited():
    with pytest.raises(spectrum.SpectrumError, match="not noise-limited"):
        spectrum.dynamic_range([-60, -40, -20], [40, 50, 60])


def test_dynamic_range_needs_two_low_points():
    with pytest.raises(spectrum.SpectrumError, match="fewer than two"):
        spectrum.dynamic_range([-30, -10, 0], [60, 78, 80])
    with pytest.raises(spectrum.SpectrumError, match="fewer than two"):
        spectrum.dynamic_range([-100, -90, -20], [-10, 0, 70])


def test_dynamic_range_leaves_out_points_under_the_linear_range():
    amplitudes = [-100, -90, -80, -60, -40, -20]
    values = [-4, 3, 10, 30, 50, 70]
    assert spectrum.dynamic_range(amplitudes, values) == pytest.approx(90.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_stable_input(order):
    amplitudes = [-40, -20, -10, -6, -3, -2, -1, 0][::order]
    values = [50, 70, 79, 83, 85, 82, 80, 30][::order]
    assert spectrum.largest_stable_input(amplitudes, values) == (-1.0, True)


def test_largest_stable_input_stops_at_the_first_collapse():
    amplitudes = [-20, -6, -3, -2, -1, 0]
    values = [70, 83, 85, 70, 84, 84]
    assert spectrum.largest_stable_input(amplitudes, values) == (-3.0, True)


def test_largest_stable_input_without_collapse():
    assert spectrum.largest_stable_input([-20, -6, 0], [70, 84, 86]) == (0.0, False)


def test_largest_stable_input_counts_a_missing_figure_as_collapse():
    assert spectrum.largest_stable_input([-20, -6, -3, 0], [70, 84, 86, float("nan")]) == (-3.0, True)


def test_largest_stable_input_refuses_bad_sweeps():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.largest_stable_input([-6, -6], [80, 81])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.largest_stable_input([-6, -3], [80])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.largest_stable_input([-6, -3], [float("nan")] * 2)


def test_dynamic_range_refuses_unpaired_figures():
    with pytest.raises(spectrum.SpectrumError, match="pair up"):
        spectrum.dynamic_range([-60, -40], [30])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    items = list({"typ": 84.4, "slow": 82.1, "fast": 85.0}.items())[::order]
    assert spectrum.worst(dict(items)) == ("slow", 82.1)


def test_worst_of_nothing_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst({})


def test_sweep_table_plots(tmp_path):
    table = tmp_path / "sndr_amplitude.txt"
    table.write_text("level_dbfs sndr_db worst_seed_sndr_db\n-100 -8.5 -9.1\n-6 83.8 83.1\n0 51.7 nan\n")
    rows = spectrum.read_sweep(table)
    assert rows.shape == (3, 3) and rows[1, 1] == 83.8
    png = tmp_path / "sweep.png"
    assert spectrum.main(["--sweep", "--plot", str(png), f"typ={table}"]) == 0
    assert png.stat().st_size > 1000


@pytest.mark.parametrize("text", ["level sndr\n-6 80\n-3 82\n", "level_dbfs sndr_db worst_seed_sndr_db\n-6 80\n-3 82 81\n",
                                  "level_dbfs sndr_db worst_seed_sndr_db\n-6 80 79\n"])
def test_garbled_sweep_table_fails(tmp_path, text):
    table = tmp_path / "sndr_amplitude.txt"
    table.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_sweep(table)
    assert spectrum.main(["--sweep", "--plot", str(tmp_path / "x.png"), str(table)]) == 1
