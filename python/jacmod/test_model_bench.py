import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from jacmod import bitstream, model_bench, model_fit
from jacmod.model_bench import BenchError

# Stand-in for the model binary: records its arguments, writes a known
# bitstream of the length asked (ones), and reports as the testbench does.
MODEL_STAND_IN = """#!/bin/sh
echo "$@" >> "$(dirname "$0")/calls.txt"
for word in "$@"; do
  case "$word" in
    +out=*) out="${word#+out=}" ;;
    +clocks=*) clocks="${word#+clocks=}" ;;
  esac
done
yes 1 | head -n "$clocks" > "$out"
echo "jacmod_model_tb: $clocks clocks written to $out"
"""

# Stand-in for ngspice: writes the log and tables given for the deck's name
# in answers.json beside it, and keeps a copy of the deck.
NGSPICE_STAND_IN = """#!{python}
import json, os, shutil, sys
here = os.path.dirname(os.path.abspath(__file__))
deck = sys.argv[-1]
name = deck[:-3]
shutil.copy(deck, os.path.join(here, deck))
answer = json.load(open(os.path.join(here, "answers.json")))[name]
for file_name, text in answer["files"].items():
    open(file_name, "w").write(text)
print(answer["log"])
"""


def stand_in(folder, name, text):
    path = folder / name
    path.write_text(text)
    path.chmod(0o755)
    return path


def calls(folder):
    """Each recorded call as a dict of its +name=value arguments."""
    parsed = []
    for line in (folder / "calls.txt").read_text().splitlines():
        parsed.append(dict(word[1:].split("=", 1) for word in line.split()))
    return parsed


@pytest.fixture(scope="module")
def plan_calls(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plan")
    binary = stand_in(folder, "model", MODEL_STAND_IN)
    runs = model_bench.plan()
    for group in runs.values():
        for run in group:
            bits = model_bench.run_model(binary, folder, folder / "model_params.txt", run, keep=False)
            assert bits.size == run.clocks
    return calls(folder)


def by_label(plan_calls, prefix):
    return [call for call in plan_calls if os.path.basename(call["out"]).startswith(f"dout_{prefix}")]


def test_plan_tone_at_minus_six_dbfs(plan_calls):
    tones = by_label(plan_calls, "sndr_seed")
    assert [int(call["model_seed"]) for call in tones] == list(range(1, 9))
    for call in tones:
        assert float(call["amplitude"]) == pytest.approx(0.5 * 10 ** (-6 / 20), rel=1e-12)
        assert float(call["dc"]) == 0.0
        assert float(call["frequency"]) == 250.0
        assert int(call["clocks"]) == 2 ** 18
        assert int(call["skip"]) == 1024
        assert int(call["burst_clocks"]) == 0


@pytest.mark.parametrize("label, dc", [("quarter", 0.125), ("negative_half", -0.25)])
def test_plan_densities(plan_calls, label, dc):
    (call,) = by_label(plan_calls, label)
    assert float(call["dc"]) == dc
    assert float(call["amplitude"]) == 0.0
    assert int(call["model_seed"]) == 1
    # decisions 15 to 270, as bitstream.py reads the transistor benches
    assert (int(call["skip"]), int(call["clocks"])) == (15, 256)
    first, last = bitstream.counted_decisions()
    assert (int(call["skip"]), int(call["skip"]) + int(call["clocks"]) - 1) == (first, last)


def test_plan_sweep(plan_calls):
    sweep = by_label(plan_calls, "sweep_")
    levels = sorted({float(call["amplitude"]) for call in sweep})
    expected = sorted(0.5 * 10 ** (level / 20) for level in model_bench.SWEEP_DBFS)
    assert levels == pytest.approx(expected, rel=1e-12)
    assert min(model_bench.SWEEP_DBFS) <= -100 and max(model_bench.SWEEP_DBFS) >= 0
    assert len(sweep) == 8 * len(model_bench.SWEEP_DBFS)
    for amplitude in levels:
        seeds = [int(call["model_seed"]) for call in sweep if float(call["amplitude"]) == amplitude]
        assert sorted(seeds) == list(range(1, 9))
    assert {(int(call["clocks"]), int(call["skip"])) for call in sweep} == {(2 ** 18, 1024)}


def test_plan_overload(plan_calls):
    overload = by_label(plan_calls, "overload")
    assert [int(call["model_seed"]) for call in overload] == list(range(1, 9))
    for call in overload:
        assert float(call["burst"]) == 0.5
        assert (int(call["burst_start"]), int(call["burst_clocks"])) == (1024, 64)
        assert (int(call["skip"]), int(call["clocks"])) == (0, 1024 + 64 + 1024)
        assert float(call["dc"]) == 0.0 and float(call["amplitude"]) == 0.0


def test_plan_has_no_other_runs(plan_calls):
    assert len(plan_calls) == 2 + 8 + 8 * len(model_bench.SWEEP_DBFS) + 8


def test_short_model_run_fails(tmp_path):
    binary = stand_in(tmp_path, "model", MODEL_STAND_IN.replace('head -n "$clocks"', 'head -n 100'))
    run = model_bench.plan()["quarter"][0]
    with pytest.raises(BenchError, match="wrote 100 bits"):
        model_bench.run_model(binary, tmp_path, tmp_path / "p.txt", run)


def test_failed_model_run_fails(tmp_path):
    binary = stand_in(tmp_path, "model", "#!/bin/sh\nexit 1\n")
    with pytest.raises(BenchError, match="failed"):
        model_bench.run_model(binary, tmp_path, tmp_path / "p.txt", model_bench.plan()["quarter"][0])


def slew_table(rate_v_us):
    time = np.arange(0, 400e-9, 0.5e-9)
    vod = np.where(time < 20e-9, 0.0, -np.minimum(rate_v_us * 1e6 * (time - 20e-9), 0.8))
    return "time vod\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, vod))


def swing_table(sign, reach):
    vod = sign * np.arange(0.0, reach + 1e-9, 0.01)
    gain = 70.0 - 3.0 * vod ** 2 - 5.0 * vod ** 4
    return "v-sweep vod gain\n" + "".join(f"{v:.4f} {v:.4f} {g:.6f}\n" for v, g in zip(vod, gain))


ANSWERS = {
    "ota1_loop": {"log": "dc_gain_db = 71.3\nphase_margin_deg = 66.2\nunity_gain_mhz = 5.41", "files": {}},
    "ota1_swing": {"log": "gain_db_0 = 70", "files": {"ota1_swing_pos.dat": swing_table(1, 0.85),
                                                      "ota1_swing_neg.dat": swing_table(-1, 0.76)}},
    "ota1_noise": {"log": "flicker_v2 = 2.3e-11\nthermal_sampled_v2 = 6.1e-11\nktc_v2 = 3.3e-11\n"
                          "total_v2 = 1.1e-10", "files": {}},
    "ota1_slew": {"log": "step_v = 0.8", "files": {"ota1_slew.dat": slew_table(20.0)}},
    "ota2_loop": {"log": "dc_gain_db = 63.7\nphase_margin_deg = 81.9\nunity_gain_mhz = 3.17", "files": {}},
    "ota2_slew": {"log": "step_v = 0.8", "files": {"ota2_slew.dat": slew_table(35.0)}},
    "comparator_offset": {"log": "offset_mv = -0.37", "files": {}},
    "comparator_decision": {"log": "decision_1mv_ns = 4.9\ndecision_10mv_ns = 3.4", "files": {}},
}


def test_fit_reads_each_block_from_its_own_run(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in(tools, "ngspice", NGSPICE_STAND_IN.format(python=sys.executable))
    (tools / "answers.json").write_text(json.dumps(ANSWERS))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    params, blocks = model_bench.fit(run, "/corner/header.spice", "/corner/cells.spice", 85.0)
    assert params["temp_c"] == 85.0
    assert params["ota1_gain_db"] == 71.3 and params["ota2_gain_db"] == 63.7
    assert params["ota1_unity_mhz"] == 5.41 and params["ota2_unity_mhz"] == 3.17
    assert params["ota1_phase_margin_deg"] == 66.2 and params["ota2_phase_margin_deg"] == 81.9
    assert params["ota1_slew_v_us"] == pytest.approx(20.0, rel=0.02)
    assert params["ota2_slew_v_us"] == pytest.approx(35.0, rel=0.02)
    assert params["comparator_offset_mv"] == -0.37
    assert params["comparator_decision_ns"] == 4.9
    assert params["comparator_tau_ns"] == pytest.approx(1.5 / math.log(10))
    assert params["noise_ota1_thermal_v2"] == 6.1e-11 and params["noise_ota1_flicker_v2"] == 2.3e-11
    assert params["ota1_clip_v"] == pytest.approx(0.76)
    assert blocks["ota1_noise"]["total_v2"] == 1.1e-10
    for name, _, _ in model_bench.BLOCK_RUNS:
        deck = (tools / f"{name}.sp").read_text().splitlines()
        assert deck[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']


def test_failed_block_run_stops_the_fit(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in(tools, "ngspice", "#!/bin/sh\necho 'Error: no such vector'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match="ota1_loop"):
        model_bench.fit(tmp_path, "h", "n", 27.0)


def test_window_counts():
    bits = [1] * 16 + [0] * 4
    assert list(model_bench.window_counts(bits)) == [16, 15, 14, 13, 12]
    with pytest.raises(BenchError):
        model_bench.window_counts([1] * 15)


def alternating(count):
    return [1, 0] * (count // 2)


def test_recovery_known_answer():
    # 64 clocks of 1010 (8 ones a window), a 20-clock burst of ones, then 12
    # more ones before 1010 again: the first window wholly in 1010 starts
    # 12 clocks after the burst
    bits = alternating(64) + [1] * 20 + [1] * 12 + alternating(300)
    assert model_bench.recovery_clocks(bits, 64, 20, (8, 8)) == 12
    # a wider range forgives the windows that start in the last ones
    assert model_bench.recovery_clocks(bits, 64, 20, (8, 9)) == 10
    assert model_bench.recovery_clocks(bits, 64, 20, (7, 11)) == 6
    assert model_bench.recovery_clocks(bits, 64, 20, (0, 16)) == 0


def test_recovery_sees_a_late_excursion():
    # normal at once, then eight zeros 40 clocks after the burst
    bits = alternating(64) + [1] * 20 + alternating(40) + [0] * 8 + alternating(300)
    # the last window short of 8 ones starts two zeros before their end
    assert model_bench.recovery_clocks(bits, 64, 20, (8, 8)) == 40 + 7
    assert model_bench.recovery_clocks(bits, 64, 20, (4, 12)) == 0


def test_recovery_not_reached_fails():
    bits = alternating(64) + [1] * 20 + [1] * 200 + alternating(100)
    with pytest.raises(BenchError, match="not back to normal"):
        model_bench.recovery_clocks(bits, 64, 20, (8, 8))
    with pytest.raises(BenchError, match="inside the record"):
        model_bench.recovery_clocks(alternating(300), 64, 20, (8, 8))


def test_overload_recovery():
    # five ones after the burst: the first window with at most 9 ones
    # starts on the third of them
    bits = np.array(alternating(1024) + [1] * 64 + [1] * 5 + alternating(1019))
    assert model_bench.overload_recovery(bits) == 3
    assert model_bench.overload_recovery(2 * bits - 1) == 3
    bits = np.array(alternating(1024) + [1] * 64 + [1] * 12 + alternating(1012))
    assert model_bench.overload_recovery(bits) == 10


def test_overload_recovery_needs_a_normal_start():
    bits = np.array(alternating(1024) + [1] * 64 + alternating(1024))
    assert model_bench.overload_recovery(bits) == 0
    bits[700:704] = 1
    with pytest.raises(BenchError, match="before the overload"):
        model_bench.overload_recovery(bits)


def test_level_names():
    assert [model_bench.level_name(level) for level in (-100.0, -6.0, -1.5, 0.0, 0.5)] == [
        "m100", "m6", "m1p5", "0", "p0p5"]


# the model itself, built once with Verilator

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model_bench.build_model(folder), folder


def test_model_writes_the_counted_decisions(model_binary, tmp_path):
    binary, _ = model_binary
    params = tmp_path / "model_params.txt"
    model_fit.write_parameters({"ota1_gain_db": 70.0}, params)
    out, trace = tmp_path / "dout.txt", tmp_path / "trace.txt"
    first, last = bitstream.counted_decisions()
    result = subprocess.run([str(binary), f"+model_params={params}", "+clocks=256", f"+skip={first}",
                             "+amplitude=0.3", "+frequency=4000", f"+out={out}", f"+trace={trace}"],
                            capture_output=True, text=True, check=True, cwd=tmp_path)
    assert "written to" in result.stdout
    written = [int(line) for line in out.read_text().split()]
    decisions = {int(n): int(bit) for n, bit in (line.split() for line in trace.read_text().splitlines())}
    assert len(written) == last - first + 1
    assert written == [decisions[n] for n in range(first, last + 1)]
    assert written != [decisions[n] for n in range(first - 1, last)]
    assert written[:-1] != [decisions[n] for n in range(first + 1, last + 1)]


def test_model_overload_burst(model_binary, tmp_path):
    binary, _ = model_binary
    out = tmp_path / "dout.txt"
    subprocess.run([str(binary), "+clocks=400", "+skip=0", "+burst_start=200", "+burst_clocks=64",
                    "+burst=0.5", f"+out={out}"], capture_output=True, text=True, check=True, cwd=tmp_path)
    bits = [int(line) for line in out.read_text().split()]
    assert sum(bits[100:200]) == pytest.approx(50, abs=3)
    assert all(bits[210:264])


# model_figures on stand-in records with known answers: a tone at the run's
# level with white noise of a known rms for each seed (seed 6 the noisiest),
# buried in 100 times more noise from -0.5 dBFS up

NOISE_RMS = {seed: 1e-4 * (1 + 0.05 * seed) for seed in range(1, 9)}
NOISE_RMS[6] = 2e-4
LENGTH = 2 ** 18


def white_in_band(rms):
    # bins 5 to 512 less the tone's nine, 2 rms^2 / N each
    return (512 - 5 + 1 - 9) * 2 * rms ** 2 / LENGTH


def fake_run(binary, folder, params, run, keep=True):
    (folder / f"dout_{run.label}.txt").write_text("1\n")
    if run.label in ("quarter", "negative_half"):
        ones = 160 if run.label == "quarter" else 64
        return np.array([1.0] * ones + [-1.0] * (run.clocks - ones))
    if run.label.startswith("overload"):
        tail = 12 if run.seed == 3 else 5
        bits = [1, 0] * 512 + [1] * (64 + tail) + ([1, 0] * 600)[:1024 - tail]
        return np.array(bits) * 2.0 - 1
    rng = np.random.default_rng(run.seed * 1000 + int(round(run.amplitude * 1e6)) % 997)
    rms = NOISE_RMS[run.seed] * (100 if run.level_dbfs is not None and run.level_dbfs >= -0.5 else 1)
    n = np.arange(run.clocks)
    return run.amplitude / 0.5 * np.sin(2 * np.pi * 250 * n / 512e3 + 0.4) + rng.normal(0, rms, run.clocks)


def test_model_figures_on_known_records(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "run_model", fake_run)
    found = model_bench.model_figures("binary", tmp_path, tmp_path / "p.txt")
    mean_noise = np.mean([white_in_band(rms) for rms in NOISE_RMS.values()])
    assert found["density_quarter"] == 0.625
    assert found["density_negative_half"] == 0.25
    assert found["sndr_db"] == pytest.approx(10 * math.log10(0.125 / mean_noise), abs=0.15)
    assert found["sndr_worst_seed"] == 6
    assert found["sndr_worst_seed_db"] == pytest.approx(10 * math.log10(0.125 / white_in_band(2e-4)), abs=0.6)
    assert found["tone_dbfs"] == pytest.approx(-6.02, abs=0.02)
    assert found["dr_db"] == pytest.approx(10 * math.log10(0.5 / mean_noise), abs=0.15)
    assert found["dr_worst_seed"] == 6
    assert found["dr_worst_seed_db"] == pytest.approx(10 * math.log10(0.5 / white_in_band(2e-4)), abs=0.6)
    assert found["largest_stable_input_dbfs"] == -1.0
    assert found["sweep_sndr_db_m20"] == pytest.approx(found["dr_db"] - 20, abs=0.3)
    assert found["overload_recovery_clocks"] == 10
    assert found["overload_recovery_mean_clocks"] == pytest.approx((7 * 3 + 10) / 8)
    assert (tmp_path / "dout_sndr.txt").exists()
    table = (tmp_path / "sndr_amplitude.txt").read_text().splitlines()
    assert table[0] == "level_dbfs sndr_db worst_seed_sndr_db"
    assert len(table) == 1 + len(model_bench.SWEEP_DBFS)


def test_relative_includes_point_at_the_deck_folder(tmp_path):
    lines = ["title", ".include ota1_noise_circuit.spice", '.include "/abs/x.lib"', "R1 a b 1k"]
    out = model_bench.absolute_includes(lines, tmp_path)
    assert out[1] == f'.include "{(tmp_path / "ota1_noise_circuit.spice").resolve()}"'
    assert out[2] == '.include "/abs/x.lib"'
    assert out[0] == "title" and out[3] == "R1 a b 1k"


def test_include_without_a_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="without a file"):
        model_bench.absolute_includes([".include \"\""], tmp_path)
