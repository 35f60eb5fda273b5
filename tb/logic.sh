#!/usr/bin/env bash
# Test-mode logic benches in Icarus: the reset test and the bench around the model
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$work"

command -v iverilog > /dev/null || { echo "missing tool: iverilog" >&2; exit 1; }
command -v vvp > /dev/null || { echo "missing tool: vvp" >&2; exit 1; }

compile() {
  local name=$1
  shift
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$name.vvp" "$@" > "$name.compile.log" 2>&1; then
    cat "$name.compile.log" >&2
    echo "$name does not compile" >&2
    exit 1
  fi
  cat "$name.compile.log"
}

# A run counts only if it printed its end line and met no runtime error,
# since vvp carries on after some of them.
run() {
  local log=$1 bench=$2
  shift 2
  vvp -n "$bench.vvp" "$@" > "$log" 2>&1 || true
  if grep -E -q 'VVP ERROR|^ERROR|FATAL|error:' "$log"; then
    grep -E 'VVP ERROR|^ERROR|FATAL|error:' "$log" | head -n 5 >&2
    echo "$log: runtime error" >&2
    exit 1
  fi
  grep -q "^end of $bench\$" "$log" || { tail -n 20 "$log" >&2; echo "$log: $bench did not reach its end" >&2; exit 1; }
}

figure() {
  local log=$1 name=$2 value
  value=$(grep -E "^$name = [0-9]+\$" "$log" | tail -n 1 | sed 's/.* = //')
  [ -n "$value" ] || { echo "$log: no $name" >&2; exit 1; }
  echo "$value"
}

compile jacmod_test_reset_tb "$root/tb/jacmod_test_reset_tb.sv" "$root/rtl/jacmod_test.sv"
compile jacmod_test_tb "$root/tb/jacmod_test_tb.sv" "$root/model/jacmod_model.sv" "$root/rtl/jacmod_test.sv"

run reset.log jacmod_test_reset_tb
run bench.log jacmod_test_tb +model_seed=1

# a unit 0 of half or twice the others' capacitance must fail the self-test
echo "unit0_weight 0.5" > weight_low.txt
echo "unit0_weight 2.0" > weight_high.txt
run weight_low.log jacmod_test_tb +cases=weight +expect_pass=0 +model_params=weight_low.txt +model_seed=1
run weight_high.log jacmod_test_tb +cases=weight +expect_pass=0 +model_params=weight_high.txt +model_seed=1

grep -h -E '^FAIL|^ *[0-9]+ .*: ' reset.log bench.log weight_low.log weight_high.log || true

failures=0
for log in reset.log bench.log weight_low.log weight_high.log; do
  failures=$(( failures + $(figure "$log" failures) ))
done
echo "failures = $failures"
echo "unknown_outputs = $(figure reset.log unknown_outputs)"
echo "bench_runs = $(( $(figure bench.log runs) + $(figure weight_low.log runs) + $(figure weight_high.log runs) ))"
