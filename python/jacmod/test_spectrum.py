import math

import numpy as np
import pytest

from jacmod import spectrum

CLOCK = 512e3
LENGTH = 65536


def tone_with_noise(amplitude, noise_rms, tone_hz=250.0, seed=3):
    n = np.arange(LENGTH)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * tone_hz * n / CLOCK + 0.3) + rng.normal(0, noise_rms, LENGTH)


def test_known_snr():
    # white noise: 1/256 of its variance falls in the 1 kHz band
    amplitude, rms = 0.5, 1e-3
    expected = 10 * math.log10((amplitude ** 2 / 2) / (rms ** 2 / 256))
    value, level = spectrum.sndr(tone_with_noise(amplitude, rms), 250.0)
    assert value == pytest.approx(expected, abs=0.5)
    assert level == pytest.approx(-6.02, abs=0.05)


def test_factor_two_in_noise_power_is_seen():
    low, _ = spectrum.sndr(tone_with_noise(0.5, 1e-3), 250.0)
    high, _ = spectrum.sndr(tone_with_noise(0.5, 1e-3 * math.sqrt(2)), 250.0)
    assert low - high == pytest.approx(3.0, abs=0.6)


def test_distortion_counts_as_noise():
    n = np.arange(LENGTH)
    clean = tone_with_noise(0.5, 1e-5)
    third = clean + 0.5e-3 * np.sin(2 * np.pi * 750.0 * n / CLOCK)
    assert spectrum.sndr(third, 250.0)[0] == pytest.approx(60.0, abs=0.5)


def test_tone_in_wrong_place_fails():
    with pytest.raises(spectrum.SpectrumError, match="no tone at 250"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3, tone_hz=500.0), 250.0)


def test_tone_one_bin_off_is_refused():
    # 265.6 Hz is two bins (7.8 Hz each) above 250 Hz
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3, tone_hz=265.625), 250.0)


def test_small_tone_over_strong_flicker_is_found():
    n = np.arange(LENGTH)
    drift = 3e-3 * np.sin(2 * np.pi * 39.0 * n / CLOCK)
    value, level = spectrum.sndr(tone_with_noise(1e-3, 1e-5) + drift, 250.0)
    assert level == pytest.approx(-60.0, abs=0.1)
    assert value < 0


def test_tone_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError, match="inside the band"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3, tone_hz=2000.0), 2000.0)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="at least"):
        spectrum.sndr(tone_with_noise(0.5, 1e-3)[:1000], 250.0)


def test_nan_in_record_fails():
    samples = tone_with_noise(0.5, 1e-3)
    samples[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(samples, 250.0)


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
