"""Command bench "model": block runs at one corner, the fit, and jacmod_model runs."""

import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jacmod import bitstream, model_fit, spectrum
from jacmod.spiceinit import write_spiceinit

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = ["model/jacmod_model.sv", "tb/jacmod_model_tb.sv"]

# bench name, deck, figures that the fit reads
BLOCK_RUNS = [
    ("ota1_loop", "benches/ota1_loop.sp", ["dc_gain_db", "phase_margin_deg", "unity_gain_mhz"]),
    ("ota1_swing", "benches/ota1_swing.sp", ["gain_db_0"]),
    ("ota1_noise", "benches/ota1_noise.sp", ["flicker_v2", "thermal_sampled_v2", "ktc_v2", "total_v2"]),
    ("ota1_slew", "benches/model/ota1_slew.sp", ["step_v"]),
    ("ota2_loop", "benches/ota2_loop.sp", ["dc_gain_db", "phase_margin_deg", "unity_gain_mhz"]),
    ("ota2_slew", "benches/model/ota2_slew.sp", ["step_v"]),
    ("comparator_offset", "benches/comparator_offset.sp", ["offset_mv"]),
    ("comparator_decision", "benches/model/comparator_decision.sp", ["decision_1mv_ns", "decision_10mv_ns"]),
]

FULL_SCALE_V = 0.5
TONE_HZ = 250.0
TONE_DBFS = -6.0

# The noise of every SNDR figure is averaged over these seeds.
SEEDS = tuple(range(1, 9))
RECORD = 2 ** 18
SETTLE_CLOCKS = 1024

# The densities count the same decisions as the transistor benches
# (bitstream.py), from integrators at zero, with the first seed.
FIRST_DECISION, LAST_DECISION = bitstream.counted_decisions()
DENSITY_CLOCKS = LAST_DECISION - FIRST_DECISION + 1
QUARTER_FS = 0.25
NEGATIVE_HALF_FS = -0.5

# amplitude sweep; the points under -80 dBFS are for the curve only
SWEEP_DBFS = [-100.0, -90.0, -80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0,
              -6.0, -4.0, -3.0, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0]
TONE_CHECK_MIN_DBFS = -80.0

# Overload: 1.0 FS for 64 clocks between two stretches at 0 FS. The output
# is back to normal once every window of 16 bits holds 8 +/- 1 ones, and
# stays so for at least the last 256 clocks. A band taken from each seed's
# own stretch before the overload was tried first and is too narrow: at 0 FS
# the loop settles in one of several idle patterns (1010 alone gives 8 in
# every window, others 7 to 9), and it may come back in another one.
OVERLOAD_FS = 1.0
OVERLOAD_START = 1024
OVERLOAD_CLOCKS = 64
OVERLOAD_AFTER = 1024
RECOVERY_WINDOW = 16
RECOVERY_NORMAL = (7, 9)
RECOVERY_TAIL = 256

DECK_TIMEOUT_S = 600
RUN_TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class ModelRun:
    label: str
    seed: int
    clocks: int
    skip: int
    dc: float = 0.0
    amplitude: float = 0.0
    burst_start: int = 0
    burst_clocks: int = 0
    burst: float = 0.0
    level_dbfs: float = None

    def arguments(self, params, out):
        return [f"+model_params={params}", f"+model_seed={self.seed}", f"+clocks={self.clocks}",
                f"+skip={self.skip}", f"+dc={self.dc!r}", f"+amplitude={self.amplitude!r}",
                f"+frequency={TONE_HZ!r}", f"+burst_start={self.burst_start}",
                f"+burst_clocks={self.burst_clocks}", f"+burst={self.burst!r}", f"+out={out}"]


def level_name(level):
    text = f"{abs(level):g}".replace(".", "p")
    return ("m" if level < 0 else "p" if level > 0 else "") + text


def tone_volts(level_dbfs):
    return FULL_SCALE_V * 10 ** (level_dbfs / 20)


def plan():
    """Every model run of the bench, by purpose."""
    return {
        "quarter": [ModelRun("quarter", SEEDS[0], DENSITY_CLOCKS, FIRST_DECISION, dc=QUARTER_FS * FULL_SCALE_V)],
        "negative_half": [ModelRun("negative_half", SEEDS[0], DENSITY_CLOCKS, FIRST_DECISION,
                                   dc=NEGATIVE_HALF_FS * FULL_SCALE_V)],
        "sndr": [ModelRun(f"sndr_seed{seed}", seed, RECORD, SETTLE_CLOCKS, amplitude=tone_volts(TONE_DBFS))
                 for seed in SEEDS],
        "sweep": [ModelRun(f"sweep_{level_name(level)}_seed{seed}", seed, RECORD, SETTLE_CLOCKS,
                           amplitude=tone_volts(level), level_dbfs=level)
                  for level in SWEEP_DBFS for seed in SEEDS],
        "overload": [ModelRun(f"overload_seed{seed}", seed, OVERLOAD_START + OVERLOAD_CLOCKS + OVERLOAD_AFTER, 0,
                              burst_start=OVERLOAD_START, burst_clocks=OVERLOAD_CLOCKS,
                              burst=OVERLOAD_FS * FULL_SCALE_V)
                     for seed in SEEDS],
    }


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def absolute_includes(lines, folder):
    """Point a deck's relative .include lines at the deck's own folder, since the copy runs elsewhere."""
    out = []
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include":
            path = words[1].strip().strip('"')
            if not path:
                raise BenchError(f"an .include without a file: '{line}'")
            if not Path(path).is_absolute():
                line = f'.include "{(folder / path).resolve()}"'
        out.append(line)
    return out


def run_deck(name, deck, folder, header, netlist):
    """Copy a block deck behind the corner's header and cells, run it, return its log."""
    text = absolute_includes((ROOT / deck).read_text().split("\n"), (ROOT / deck).parent)
    title, body = text[0], text[1:]
    run = folder / f"{name}.sp"
    run.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"'] + body))
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True,
                                text=True, timeout=DECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {DECK_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"# {name}: {time.monotonic() - started:.1f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return log


def fit(folder, header, netlist, temp_c):
    """Block runs, then the model's parameters; returns the parameters and the block figures."""
    figures = {}
    for name, deck, wanted in BLOCK_RUNS:
        log = run_deck(name, deck, folder, header, netlist)
        figures[name] = model_fit.read_figures(log, wanted, source=f"{name}.log")
    swing = model_fit.read_swing(folder / "ota1_swing_pos.dat", folder / "ota1_swing_neg.dat")
    slew1 = model_fit.read_slew(folder / "ota1_slew.dat")
    slew2 = model_fit.read_slew(folder / "ota2_slew.dat")
    return model_fit.fit_parameters(figures, swing, slew1, slew2, temp_c), figures


def build_model(folder):
    if not shutil.which("verilator"):
        raise BenchError("verilator is not installed")
    build = folder / "model_build"
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1",
               "--top-module", "jacmod_model_tb", "-Mdir", str(build)]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    binary = build / "Vjacmod_model_tb"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError("jacmod_model did not build, see model_build.log")
    return binary


def run_model(binary, folder, params, run, keep=True):
    out = folder / f"dout_{run.label}.txt"
    command = [str(binary)] + run.arguments(params, out)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"jacmod_model run {run.label} ran over {RUN_TIMEOUT_S} s") from None
    (folder / f"model_{run.label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "written to" not in result.stdout:
        raise BenchError(f"jacmod_model run {run.label} failed, see model_{run.label}.log")
    bits = spectrum.read_bits(out)
    if bits.size != run.clocks:
        raise BenchError(f"jacmod_model run {run.label} wrote {bits.size} bits, not {run.clocks}")
    if not keep:
        out.unlink()
    return bits


def window_counts(bits):
    """Ones in every RECOVERY_WINDOW consecutive bits, by first bit."""
    bits = np.asarray(bits, dtype=int)
    if bits.size < RECOVERY_WINDOW:
        raise BenchError("fewer bits than one window")
    return np.convolve(bits, np.ones(RECOVERY_WINDOW, dtype=int), "valid")


def recovery_clocks(bits, start, clocks, normal):
    """Clocks after an overload of clocks from start until the output is back
    to normal: the first clock from which every window of RECOVERY_WINDOW
    bits holds a count of ones within normal (low, high), counted from the
    first clock after the overload."""
    end = start + clocks
    counts = window_counts(bits)
    if not 0 <= start < end <= counts.size - RECOVERY_TAIL:
        raise BenchError(f"the overload does not lie inside the record with {RECOVERY_TAIL} clocks after it")
    low, high = normal
    outside = np.nonzero((counts < low) | (counts > high))[0]
    outside = outside[outside >= end]
    if not outside.size:
        return 0
    recovered = int(outside.max()) + 1
    if recovered > counts.size - RECOVERY_TAIL:
        raise BenchError(f"the output is not back to normal {RECOVERY_TAIL} clocks before the record ends")
    return recovered - end


def overload_recovery(bits):
    """Recovery after the plan's overload. The second half of the stretch
    before it must itself be normal, or the judgement means nothing. bits are
    0 and 1, or -1 and +1 as spectrum.read_bits gives them."""
    bits = (np.asarray(bits) > 0).astype(int)
    before = window_counts(bits[OVERLOAD_START // 2:OVERLOAD_START])
    low, high = RECOVERY_NORMAL
    if before.min() < low or before.max() > high:
        raise BenchError(f"before the overload a window of {RECOVERY_WINDOW} bits holds "
                         f"{before.min()} to {before.max()} ones, outside {low} to {high}")
    return recovery_clocks(bits, OVERLOAD_START, OVERLOAD_CLOCKS, RECOVERY_NORMAL)


def sweep_figures(records):
    """Seed-averaged and worst-seed SNDR at each sweep level; records maps
    (level, seed) -> samples."""
    table = []
    for level in SWEEP_DBFS:
        chosen = {seed: records[(level, seed)] for seed in SEEDS}
        try:
            value, _, seed, worst_value = spectrum.seed_average(chosen, TONE_HZ,
                                                                check_tone=level >= TONE_CHECK_MIN_DBFS)
        except spectrum.SpectrumError as error:
            # over the linear range a lost tone is an overloaded loop
            if level <= spectrum.LINEAR_MAX_DBFS or not str(error).startswith("no tone"):
                raise
            print(f"# sweep at {level:g} dBFS: {error}")
            value = worst_value = float("nan")
        table.append((level, value, worst_value))
    return table


def per_seed_dynamic_range(records):
    """Worst seed's own dynamic range, and that seed."""
    ranges = {}
    linear = [level for level in SWEEP_DBFS if spectrum.LINEAR_MIN_DBFS <= level <= spectrum.LINEAR_MAX_DBFS]
    for seed in SEEDS:
        values = [spectrum.sndr(records[(level, seed)], TONE_HZ)[0] for level in linear]
        ranges[seed] = spectrum.dynamic_range(linear, values)
    return spectrum.worst(ranges)


def write_sweep(table, path):
    with open(path, "w") as handle:
        handle.write("level_dbfs sndr_db worst_seed_sndr_db\n")
        for level, value, worst_value in table:
            handle.write(f"{level:g} {value:.4f} {worst_value:.4f}\n")


def model_figures(binary, folder, params_path):
    """Every model run of the plan, and the figures from them, in print order."""
    runs = plan()
    quarter = run_model(binary, folder, params_path, runs["quarter"][0])
    negative = run_model(binary, folder, params_path, runs["negative_half"][0])
    figures = {
        "density_quarter": (quarter > 0).mean(),
        "density_negative_half": (negative > 0).mean(),
    }

    tones = {run.seed: run_model(binary, folder, params_path, run) for run in runs["sndr"]}
    sndr_db, tone_dbfs, worst_seed, worst_db = spectrum.seed_average(tones, TONE_HZ)
    shutil.copyfile(folder / f"dout_sndr_seed{worst_seed}.txt", folder / "dout_sndr.txt")
    figures.update(sndr_db=sndr_db, sndr_worst_seed_db=worst_db, sndr_worst_seed=worst_seed, tone_dbfs=tone_dbfs)

    records = {(run.level_dbfs, run.seed): run_model(binary, folder, params_path, run, keep=False)
               for run in runs["sweep"]}
    table = sweep_figures(records)
    write_sweep(table, folder / "sndr_amplitude.txt")
    dr_db = spectrum.dynamic_range([row[0] for row in table], [row[1] for row in table])
    dr_worst_seed, dr_worst_db = per_seed_dynamic_range(records)
    stable_dbfs, collapsed = spectrum.largest_stable_input([row[0] for row in table], [row[1] for row in table])
    if not collapsed:
        raise BenchError(f"SNDR has not collapsed at {SWEEP_DBFS[-1]} dBFS, the top of the sweep")
    figures.update(dr_db=dr_db, dr_worst_seed_db=dr_worst_db, dr_worst_seed=dr_worst_seed,
                   largest_stable_input_dbfs=stable_dbfs)
    for level, value, worst_value in table:
        if np.isfinite(value):
            figures[f"sweep_sndr_db_{level_name(level)}"] = value

    recoveries = [overload_recovery(run_model(binary, folder, params_path, run, keep=False))
                  for run in runs["overload"]]
    figures.update(overload_recovery_clocks=max(recoveries),
                   overload_recovery_mean_clocks=float(np.mean(recoveries)))
    return figures


def main():
    started = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temp_c = float(environment("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    params, blocks = fit(folder, header, netlist, temp_c)
    params_path = folder / "model_params.txt"
    model_fit.write_parameters(params, params_path)
    binary = build_model(folder)
    figures = model_figures(binary, folder, params_path)

    print("# model figures; every noise term is a .noise estimate")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name.startswith("density") else f"{name} = {value:.4g}")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"ota1_settle_ns = {model_fit.settle_ns(0.5, params['ota1_unity_mhz'], params['ota1_phase_margin_deg'], params['ota1_slew_v_us']):.4g}")
    print(f"ktc_v2 = {blocks['ota1_noise']['ktc_v2']:.4g}")
    print(f"noise_total_v2 = {blocks['ota1_noise']['total_v2']:.4g}")
    print(f"bench_seconds = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, model_fit.FitError, spectrum.SpectrumError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
