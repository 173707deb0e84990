#!/usr/bin/env bash
# Calibration logic benches

set -euo pipefail

fail() {
  echo "logic: error: $*" >&2
  exit 2
}

# Work from the project root
cd "$(dirname "${BASH_SOURCE[0]}")/.."
source_file=rtl/offset_calibration.sv
bench_file=tests/logic/offset_calibration_bench.cpp
reset_file=tests/logic/offset_calibration_reset_test.sv

# Check the tools and sources
for tool in verilator make g++ iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for file in "$source_file" "$bench_file" "$reset_file"; do
  [[ -f $file ]] || fail "$file is missing"
done

# Start from an empty run folder
run_dir=${SIGNOFF_DIR:-build/logic}
rm -rf "$run_dir/verilator" "$run_dir/icarus"
mkdir -p "$run_dir/verilator" "$run_dir/icarus"
echo "logic: run folder $run_dir"

# Build the Verilator bench
# OBJCACHE is cleared and ccache disabled so that no object is taken from an earlier run.
echo "logic: building the Verilator bench"
export CCACHE_DISABLE=1
verilator --cc --exe --build -j 2 -MAKEFLAGS "OBJCACHE=" \
  --x-assign unique --x-initial unique \
  --top-module offset_calibration --Mdir "$run_dir/verilator" -o logic_bench \
  "$source_file" "$bench_file" > "$run_dir/verilator/build.log" 2>&1 \
  || { tail -20 "$run_dir/verilator/build.log" >&2; fail "the Verilator bench did not build (see $run_dir/verilator/build.log)"; }
[[ -x $run_dir/verilator/logic_bench ]] || fail "the Verilator build left no executable"

# Build the Icarus reset test
echo "logic: building the Icarus reset test"
iverilog -g2012 -s offset_calibration_reset_test -o "$run_dir/icarus/reset_test.vvp" \
  "$reset_file" "$source_file" > "$run_dir/icarus/build.log" 2>&1 \
  || { cat "$run_dir/icarus/build.log" >&2; fail "the Icarus reset test did not build"; }

# Read a count from a log and check it against the exit status
# A run passes with status 0, and fails its checks with status 1 and a count above
# zero. Anything else is a crash, and never a count.
read_count() {
  local name=$1 log=$2 status=$3 count
  count=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
  [[ $(printf '%s\n' "$count" | grep -c .) -eq 1 ]] || fail "no single '$name' line in $log (exit status $status)"
  if [[ $status -eq 0 && $count -eq 0 ]] || [[ $status -eq 1 && $count -gt 0 ]]; then
    echo "$count"
  else
    fail "exit status $status does not match $name $count in $log"
  fi
}

# Run the Verilator bench
echo "logic: running the Verilator bench"
status=0
"$run_dir/verilator/logic_bench" > "$run_dir/verilator/run.log" 2>&1 || status=$?
failures=$(read_count failures "$run_dir/verilator/run.log" "$status")
awk '!/^(failures = |FAIL )/ { print "logic: " $0 }' "$run_dir/verilator/run.log"
if [[ $failures -gt 0 ]]; then
  echo "logic: first failed checks, all of them in $run_dir/verilator/run.log"
  awk '/^FAIL / && ++shown <= 20' "$run_dir/verilator/run.log"
fi

# Run the Icarus reset test
echo "logic: running the Icarus reset test"
status=0
vvp -n "$run_dir/icarus/reset_test.vvp" > "$run_dir/icarus/run.log" 2>&1 || status=$?
unknown_outputs=$(read_count unknown_outputs "$run_dir/icarus/run.log" "$status")
awk '/^(reset test|UNKNOWN)/ { print "logic: " $0 }' "$run_dir/icarus/run.log"

# Print the figures
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
