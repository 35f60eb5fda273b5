#!/usr/bin/env bash
# jacmod_test through the stock ORFS flow, then timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
cores=2

for tool in openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "missing flow: $flow_home" >&2; exit 1; }

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"

# The flow's log goes to a file, and its tail to stderr when a step fails.
flow() {
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES="$cores" "$@" >> "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow step failed: make $*" >&2
    exit 1
  fi
}

start=$(date +%s)
: > "$work/flow.log"
flow finish
flow drc
# make lvs is left out: it fails as installed on this platform.

results=$work/results/ihp-sg13g2/jacmod_test/base
mkdir -p "$work/timing"
for corner in slow fast; do
  case "$corner" in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -f "$liberty" ] || { echo "missing Liberty: $liberty" >&2; exit 1; }
  JACMOD_RESULTS=$results JACMOD_LIBERTY=$liberty JACMOD_SDC=$root/flow/jacmod_test.sdc \
    JACMOD_REPORT=$work/timing/$corner.rpt \
    openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 || {
      tail -n 20 "$work/timing/$corner.log" >&2
      echo "timing at $corner failed" >&2
      exit 1
    }
  if grep -q '^\[ERROR' "$work/timing/$corner.log"; then
    grep '^\[ERROR' "$work/timing/$corner.log" >&2
    exit 1
  fi
done

PYTHONPATH=$root/python python3 -m jacmod.flow_report "$work"
echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))"
