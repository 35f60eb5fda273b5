"""Command bench "model": block runs at one corner, the fit, and jacmod_model runs."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from jacmod import model_fit, spectrum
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
RECORD = 65536
SETTLE_CLOCKS = 1024
SWEEP_DBFS = [-70.0, -60.0, -50.0, -40.0, -30.0, -20.0]
DECK_TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_deck(name, deck, folder, header, netlist):
    """Copy a block deck behind the corner's header and cells, run it, return its log."""
    text = (ROOT / deck).read_text().split("\n")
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


def build_model(folder):
    if not shutil.which("verilator"):
        raise BenchError("verilator is not installed")
    build = folder / "model_build"
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1",
               "--top-module", "jacmod_model_tb", "-Mdir", str(build)]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("jacmod_model did not build, see model_build.log")
    return build / "Vjacmod_model_tb"


def run_model(binary, folder, params, seed, label, clocks, skip, dc=0.0, amplitude=0.0):
    out = folder / f"dout_{label}.txt"
    command = [str(binary), f"+model_params={params}", f"+model_seed={seed}", f"+clocks={clocks}",
               f"+skip={skip}", f"+dc={dc!r}", f"+amplitude={amplitude!r}", "+frequency=250", f"+out={out}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"model_{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "written to" not in result.stdout:
        raise BenchError(f"jacmod_model run {label} failed, see model_{label}.log")
    bits = spectrum.read_bits(out)
    if bits.size != clocks:
        raise BenchError(f"jacmod_model run {label} wrote {bits.size} bits, not {clocks}")
    return bits


def main():
    started = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temp_c = float(environment("SIGNOFF_TEMP"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # block runs
    figures = {}
    for name, deck, wanted in BLOCK_RUNS:
        log = run_deck(name, deck, folder, header, netlist)
        figures[name] = model_fit.read_figures(log, wanted, source=f"{name}.log")

    # fit
    swing = model_fit.read_swing(folder / "ota1_swing_pos.dat", folder / "ota1_swing_neg.dat")
    slew1 = model_fit.read_slew(folder / "ota1_slew.dat")
    slew2 = model_fit.read_slew(folder / "ota2_slew.dat")
    params = model_fit.fit_parameters(figures, swing, slew1, slew2, temp_c)
    params_path = folder / "model_params.txt"
    model_fit.write_parameters(params, params_path)

    # model runs: densities as the transistor benches count them, from
    # integrators at zero
    binary = build_model(folder)
    quarter = run_model(binary, folder, params_path, seed, "quarter", 256, 16, dc=0.25 * FULL_SCALE_V)
    negative = run_model(binary, folder, params_path, seed, "negative_half", 256, 16, dc=-0.5 * FULL_SCALE_V)
    tone = run_model(binary, folder, params_path, seed, "sndr", RECORD, SETTLE_CLOCKS,
                     amplitude=FULL_SCALE_V * 10 ** (-6 / 20))
    sndr_db, tone_dbfs = spectrum.sndr(tone, 250.0)
    sweep = []
    for level in SWEEP_DBFS:
        bits = run_model(binary, folder, params_path, seed, f"sweep_{-level:.0f}", RECORD, SETTLE_CLOCKS,
                         amplitude=FULL_SCALE_V * 10 ** (level / 20))
        sweep.append(spectrum.sndr(bits, 250.0))
    dr_db = spectrum.dynamic_range([level for _, level in sweep], [value for value, _ in sweep])

    # figures
    print("# model figures; every noise term is a .noise estimate")
    print(f"density_quarter = {(quarter > 0).mean():.6g}")
    print(f"density_negative_half = {(negative > 0).mean():.6g}")
    print(f"sndr_db = {sndr_db:.4g}")
    print(f"tone_dbfs = {tone_dbfs:.4g}")
    print(f"dr_db = {dr_db:.4g}")
    for (value, level), nominal in zip(sweep, SWEEP_DBFS):
        print(f"sweep_sndr_db_m{-nominal:.0f} = {value:.4g}")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"ota1_settle_ns = {model_fit.settle_ns(0.5, params['ota1_unity_mhz'], params['ota1_phase_margin_deg'], params['ota1_slew_v_us']):.4g}")
    print(f"ktc_v2 = {figures['ota1_noise']['ktc_v2']:.4g}")
    print(f"noise_total_v2 = {figures['ota1_noise']['total_v2']:.4g}")
    print(f"bench_seconds = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, model_fit.FitError, spectrum.SpectrumError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
