"""Spectrum, SNDR and dynamic range of a modulator bitstream."""

import argparse
import math
import sys

import numpy as np

CLOCK_HZ = 512e3
BAND_HZ = 1e3

# main-lobe half-width of the 4-term Blackman-Harris window, in bins
LOBE = 4

# The DC lobe must end below this, so that the counted noise starts inside
# the band: 2^18 clocks or more at 512 kHz.
DC_LOBE_MAX_HZ = 10.0

# a tone must stand this far over the median bin of the band (20 dB)
TONE_OVER_FLOOR = 100.0

# sweep points in this range count as noise-limited for DR
LINEAR_MIN_DBFS = -80.0
LINEAR_MAX_DBFS = -20.0

# SNDR this far under the sweep's peak counts as collapsed
COLLAPSE_DB = 6.0


class SpectrumError(ValueError):
    pass


def read_bits(path):
    """A bitstream written one 0 or 1 a line, as +1 and -1 (full scale 1)."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    raw = np.frombuffer(data, dtype=np.uint8)
    if raw.size % 2 == 0 and np.all(raw[1::2] == ord("\n")) and np.all((raw[0::2] | 1) == ord("1")):
        return np.where(raw[0::2] == ord("1"), 1.0, -1.0)

    # slow path, only to name the first bad line
    text = data.decode("ascii", "replace").split("\n")
    if text and text[-1] == "":
        text.pop()
    for number, line in enumerate(text, start=1):
        if line.strip() not in ("0", "1"):
            raise SpectrumError(f"{path}:{number}: not a bit: {line!r}")
    return np.array([1.0 if line.strip() == "1" else -1.0 for line in text])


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


def band_bins(size, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """First and last bin counted in the band: from the first bin clear of the
    DC lobe to band_hz."""
    resolution = clock_hz / size
    if LOBE * resolution >= DC_LOBE_MAX_HZ:
        raise SpectrumError(f"record of {size} samples: its DC lobe ends at {LOBE * resolution:.1f} Hz, "
                            f"not below {DC_LOBE_MAX_HZ:.0f} Hz")
    return LOBE + 1, int(math.floor(band_hz / resolution + 1e-9))


def powers(samples, tone_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, check_tone=True):
    """Signal power and noise-and-distortion power of a tone in the band.

    The signal is the tone's main lobe. Noise and distortion are every other
    bin from the first bin clear of the DC lobe to band_hz. With check_tone,
    the tone's bin must stand TONE_OVER_FLOOR over the median bin and peak
    within one bin of the tone."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise SpectrumError(f"record of {samples.size} samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a value that is not a number")
    first, last = band_bins(samples.size, clock_hz, band_hz)
    tone_bin = int(round(tone_hz * samples.size / clock_hz))
    if tone_bin - LOBE <= first + LOBE or tone_bin + LOBE > last:
        raise SpectrumError(f"tone at {tone_hz} Hz is not clear of DC and inside the band")

    power = power_spectrum(samples - samples.mean())
    tone = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    rest = power[np.setdiff1d(np.arange(first, last + 1), tone)]
    if check_tone:
        if not power[tone_bin - 1:tone_bin + 2].max() > TONE_OVER_FLOOR * np.median(rest):
            raise SpectrumError(f"no tone at {tone_hz} Hz: its bin is not "
                                f"{10 * math.log10(TONE_OVER_FLOOR):.0f} dB over the median bin of the band")
        offset = int(np.argmax(power[tone])) - LOBE
        if abs(offset) > 1:
            raise SpectrumError(f"no tone at {tone_hz} Hz: the nearby line peaks {offset} bins away")
    noise = rest.sum()
    if not noise > 0:
        raise SpectrumError("no noise in the band")
    return float(power[tone].sum()), float(noise)


def sndr(samples, tone_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR in dB of a tone in the band, and the tone's amplitude in dBFS."""
    signal, noise = powers(samples, tone_hz, clock_hz, band_hz)
    return 10 * math.log10(signal / noise), 10 * math.log10(2 * signal)


def seed_average(records, tone_hz, check_tone=True):
    """SNDR of one input over several seeds: signal and noise powers averaged
    over the seeds, and the worst seed's own SNDR.

    records maps seed -> samples. Returns (sndr_db, tone_dbfs, worst_seed,
    worst_sndr_db)."""
    if not records:
        raise SpectrumError("no records to average")
    measured = {seed: powers(samples, tone_hz, check_tone=check_tone) for seed, samples in records.items()}
    signal = np.mean([value[0] for value in measured.values()])
    noise = np.mean([value[1] for value in measured.values()])
    seed, value = worst({key: 10 * math.log10(s / n) for key, (s, n) in measured.items()})
    return 10 * math.log10(signal / noise), 10 * math.log10(2 * signal), seed, value


def dynamic_range(amplitudes_dbfs, sndr_db, linear_min_dbfs=LINEAR_MIN_DBFS, linear_max_dbfs=LINEAR_MAX_DBFS):
    """Dynamic range in dB: from the amplitude where SNDR would be 0 dB, found
    by a unit-slope line through the noise-limited sweep points, to full scale."""
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    values = np.asarray(sndr_db, dtype=float)
    if amplitudes.shape != values.shape or amplitudes.ndim != 1:
        raise SpectrumError("amplitudes and SNDR figures do not pair up")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise SpectrumError("a sweep figure is not a number")
    low = (amplitudes >= linear_min_dbfs) & (amplitudes <= linear_max_dbfs)
    if np.count_nonzero(low) < 2:
        raise SpectrumError(f"fewer than two sweep points from {linear_min_dbfs} to {linear_max_dbfs} dBFS")
    slope = np.polyfit(amplitudes[low], values[low], 1)[0]
    if abs(slope - 1) > 0.2:
        raise SpectrumError(f"SNDR rises {slope:.2f} dB per dB from {linear_min_dbfs} to "
                            f"{linear_max_dbfs} dBFS, not noise-limited")
    return float(np.mean(values[low] - amplitudes[low]))


def largest_stable_input(amplitudes_dbfs, sndr_db, collapse_db=COLLAPSE_DB):
    """Highest sweep level reached from the SNDR peak upward before SNDR first
    falls more than collapse_db under the peak, and whether a level of the
    sweep collapsed at all (False: the sweep ends before the loop overloads)."""
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    values = np.asarray(sndr_db, dtype=float)
    if amplitudes.shape != values.shape or amplitudes.ndim != 1 or amplitudes.size < 2:
        raise SpectrumError("amplitudes and SNDR figures do not pair up")
    order = np.argsort(amplitudes)
    amplitudes, values = amplitudes[order], values[order]
    if np.any(np.diff(amplitudes) == 0):
        raise SpectrumError("a sweep level appears twice")
    values = np.where(np.isfinite(values), values, -np.inf)
    peak = int(np.argmax(values))
    if not np.isfinite(values[peak]):
        raise SpectrumError("no sweep level has an SNDR")
    level = amplitudes[peak]
    for index in range(peak + 1, amplitudes.size):
        if values[index] < values[peak] - collapse_db:
            return float(level), True
        level = amplitudes[index]
    return float(level), False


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


def read_sweep(path):
    """Level, seed-averaged SNDR and worst-seed SNDR of a model bench sweep table."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["level_dbfs", "sndr_db", "worst_seed_sndr_db"]:
        raise SpectrumError(f"{path}: not a sweep table")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            level, value, worst_value = (float(field) for field in fields)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not three numbers: {' '.join(fields)}") from None
        rows.append((level, value, worst_value))
    if len(rows) < 2:
        raise SpectrumError(f"{path}: fewer than two sweep levels")
    return np.array(rows)


def plot_sweeps(sweeps, path):
    """SNDR against amplitude, one seed-averaged line and its worst seed per (label, table)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for label, table in sweeps:
        line, = axis.plot(table[:, 0], table[:, 1], marker=".", linewidth=0.9, label=label)
        axis.plot(table[:, 0], table[:, 2], linestyle=":", linewidth=0.7, color=line.get_color())
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 1 kHz (dB)")
    axis.set_title("jacmod_model, 250 Hz tone, mean of 8 seeds (dotted: worst seed)", fontsize=8)
    axis.set_xlim(-105, 5)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of bitstreams, or their spectra as a PNG")
    parser.add_argument("bitstreams", nargs="+", help="LABEL=FILE, one 0 or 1 a line")
    parser.add_argument("--tone", type=float, default=250.0, help="tone frequency in Hz")
    parser.add_argument("--plot", help="PNG to draw the spectra into")
    parser.add_argument("--worst", action="store_true",
                        help="plot only the first bitstream and the worst of the others")
    parser.add_argument("--sweep", action="store_true",
                        help="the files are sweep tables of the model bench; plot SNDR against amplitude")
    args = parser.parse_args(argv)
    records = {}
    try:
        if args.sweep:
            sweeps = []
            for item in args.bitstreams:
                label, _, path = item.rpartition("=")
                sweeps.append((label or path, read_sweep(path)))
            if not args.plot:
                raise SpectrumError("--sweep needs --plot")
            plot_sweeps(sweeps, args.plot)
            return 0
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
