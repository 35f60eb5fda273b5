"""Spectrum, SNDR and dynamic range of a modulator bitstream."""

import argparse
import math
import sys

import numpy as np

CLOCK_HZ = 512e3
BAND_HZ = 1e3
MIN_RECORD = 4096

# main-lobe half-width of the 4-term Blackman-Harris window, in bins
LOBE = 4

# a tone must stand this far over the median bin of the band (20 dB)
TONE_OVER_FLOOR = 100.0

# sweep points at or below this amplitude count as noise-limited for DR
LINEAR_MAX_DBFS = -20.0


class SpectrumError(ValueError):
    pass


def read_bits(path):
    """A bitstream written one 0 or 1 a line, as +1 and -1 (full scale 1)."""
    try:
        with open(path) as handle:
            text = handle.read().split("\n")
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    if text and text[-1] == "":
        text.pop()
    values = []
    for number, line in enumerate(text, start=1):
        if line.strip() not in ("0", "1"):
            raise SpectrumError(f"{path}:{number}: not a bit: {line!r}")
        values.append(1.0 if line.strip() == "1" else -1.0)
    return np.array(values)


def blackman_harris(length):
    n = np.arange(length)
    x = 2 * np.pi * n / length
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def power_spectrum(samples):
    """Windowed power per bin, scaled so that a full-scale sine (amplitude 1)
    sums to 0.5 over its lobe."""
    samples = np.asarray(samples, dtype=float)
    window = blackman_harris(samples.size)
    spectrum = np.fft.rfft(samples * window)
    return np.abs(spectrum) ** 2 * 2 / (samples.size * np.sum(window ** 2))


def sndr(samples, tone_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR in dB of a tone in the band, and the tone's amplitude in dBFS.

    Noise and distortion are the bins from the DC lobe's edge to band_hz.
    The bins of the DC lobe and of the tone's lobe count at the mean noise
    per bin of the rest, since the DC lobe also gathers drift from below the
    record's resolution. The tone's bin must stand TONE_OVER_FLOOR over the
    median bin and peak within one bin of the tone."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MIN_RECORD:
        raise SpectrumError(f"record of {samples.size} samples, at least {MIN_RECORD} needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a value that is not a number")
    resolution = clock_hz / samples.size
    tone_bin = int(round(tone_hz / resolution))
    band_bin = int(math.floor(band_hz / resolution))
    if tone_bin <= 2 * LOBE or tone_bin + LOBE > band_bin:
        raise SpectrumError(f"tone at {tone_hz} Hz is not clear of DC and inside the band")

    power = power_spectrum(samples - samples.mean())
    in_band = np.arange(1, band_bin + 1)
    measured = np.arange(LOBE + 1, band_bin + 1)
    tone = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    rest = power[np.setdiff1d(measured, tone)]
    if not power[tone_bin - 1:tone_bin + 2].max() > TONE_OVER_FLOOR * np.median(rest):
        raise SpectrumError(f"no tone at {tone_hz} Hz: its bin is not {10 * math.log10(TONE_OVER_FLOOR):.0f} dB over the median bin of the band")
    offset = int(np.argmax(power[tone])) - LOBE
    if abs(offset) > 1:
        raise SpectrumError(f"no tone at {tone_hz} Hz: the nearby line peaks {offset} bins away")

    signal = power[tone].sum()
    noise = rest.sum() * in_band.size / rest.size
    if not noise > 0:
        raise SpectrumError("no noise in the band")
    return 10 * math.log10(signal / noise), 10 * math.log10(2 * signal)


def dynamic_range(amplitudes_dbfs, sndr_db, linear_max_dbfs=LINEAR_MAX_DBFS):
    """Dynamic range in dB: from the amplitude where SNDR would be 0 dB, found
    by a unit-slope line through the noise-limited sweep points, to full scale."""
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    values = np.asarray(sndr_db, dtype=float)
    if amplitudes.shape != values.shape or amplitudes.ndim != 1:
        raise SpectrumError("amplitudes and SNDR figures do not pair up")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise SpectrumError("a sweep figure is not a number")
    low = amplitudes <= linear_max_dbfs
    if np.count_nonzero(low) < 2:
        raise SpectrumError(f"fewer than two sweep points at or below {linear_max_dbfs} dBFS")
    slope = np.polyfit(amplitudes[low], values[low], 1)[0]
    if abs(slope - 1) > 0.2:
        raise SpectrumError(f"SNDR rises {slope:.2f} dB per dB below {linear_max_dbfs} dBFS, not noise-limited")
    return float(np.mean(values[low] - amplitudes[low]))


def worst(figures):
    """Name and value of the lowest figure in a name -> value mapping."""
    if not figures:
        raise SpectrumError("no figures to compare")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def plot(records, path):
    """One panel per (label, samples) pair: spectrum in dBFS up to 10 kHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(records), 1, figsize=(6, 2.2 * len(records)), sharex=True)
    axes = np.atleast_1d(axes)
    for axis, (label, samples) in zip(axes, records):
        samples = np.asarray(samples, dtype=float)
        window = blackman_harris(samples.size)
        # amplitude per bin, so that a full-scale sine on a bin reads 0 dBFS
        amplitude = np.abs(np.fft.rfft((samples - samples.mean()) * window)) * 2 / np.sum(window)
        frequency = np.arange(amplitude.size) * CLOCK_HZ / samples.size
        shown = (frequency > 0) & (frequency <= 1e5)
        axis.semilogx(frequency[shown], 20 * np.log10(amplitude[shown] + 1e-15), linewidth=0.6)
        axis.axvline(BAND_HZ, color="gray", linestyle=":", linewidth=0.8)
        axis.set_ylim(-160, 0)
        axis.set_ylabel(f"dBFS, {CLOCK_HZ / samples.size:.1f} Hz bins")
        axis.set_title(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of bitstreams, or their spectra as a PNG")
    parser.add_argument("bitstreams", nargs="+", help="LABEL=FILE, one 0 or 1 a line")
    parser.add_argument("--tone", type=float, default=250.0, help="tone frequency in Hz")
    parser.add_argument("--plot", help="PNG to draw the spectra into")
    parser.add_argument("--worst", action="store_true",
                        help="plot only the first bitstream and the worst of the others")
    args = parser.parse_args(argv)
    records = {}
    try:
        for item in args.bitstreams:
            label, _, path = item.rpartition("=")
            label = label or path
            samples = read_bits(path)
            value, amplitude = sndr(samples, args.tone)
            print(f"{label}: sndr_db = {value:.2f} at {amplitude:.2f} dBFS")
            records[label] = (value, amplitude, samples)
        shown = list(records)
        if args.worst and len(shown) > 2:
            others = {label: records[label][0] for label in shown[1:]}
            shown = [shown[0], worst(others)[0]]
        if args.plot:
            plot([(f"{label}: SNDR {records[label][0]:.1f} dB at {records[label][1]:.1f} dBFS", records[label][2])
                  for label in shown], args.plot)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
