#!/bin/bash
# Controller testbench under Verilator and reset test under Icarus: tb/logic_bench.sh [build_dir]
set -u

build_dir=${1:-build/logic}
mkdir -p "$build_dir" || exit 2

# self-checking bench
if ! verilator --binary --timing -Wall -Wno-fatal --top-module ctrl_tb \
    -Mdir "$build_dir" -o ctrl_tb rtl/ctrl.sv tb/ctrl_tb.sv >"$build_dir/build.log" 2>&1; then
  echo "logic_bench: build failed, see $build_dir/build.log" >&2
  exit 2
fi
"$build_dir/ctrl_tb" >"$build_dir/run.log" 2>&1
status=$?
grep '^FAIL' "$build_dir/run.log" >&2

# A bench that stopped early has no count line and is never a pass.
failures=$(grep -E '^failures = [0-9]+$' "$build_dir/run.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$failures" ]; then
  echo "logic_bench: bench did not finish (exit $status), see $build_dir/run.log" >&2
  exit 2
fi

# reset test
if ! iverilog -g2012 -Wall -o "$build_dir/reset.vvp" rtl/ctrl.sv tb/ctrl_reset_tb.sv \
    >"$build_dir/reset_build.log" 2>&1; then
  echo "logic_bench: reset test build failed, see $build_dir/reset_build.log" >&2
  exit 2
fi
vvp -n "$build_dir/reset.vvp" >"$build_dir/reset.log" 2>&1
status=$?
grep '^FAIL' "$build_dir/reset.log" >&2
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$build_dir/reset.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$unknown" ]; then
  echo "logic_bench: reset test did not finish (exit $status), see $build_dir/reset.log" >&2
  exit 2
fi

# The counts are the figures, so a bench that ran exits 0 whatever it found.
echo "$failures"
echo "$unknown"
