#!/bin/bash
# Build and run the controller testbench under Verilator: tb/logic_bench.sh [build_dir]
set -u

build_dir=${1:-build/logic}
mkdir -p "$build_dir" || exit 2

if ! verilator --binary --timing -Wall -Wno-fatal --top-module ctrl_tb \
    -Mdir "$build_dir" -o ctrl_tb rtl/ctrl.sv tb/ctrl_tb.sv >"$build_dir/build.log" 2>&1; then
  echo "logic_bench: build failed, see $build_dir/build.log" >&2
  exit 2
fi

"$build_dir/ctrl_tb" >"$build_dir/run.log" 2>&1
status=$?
grep '^FAIL' "$build_dir/run.log" >&2

# A bench that stopped early has no count line and is never a pass.
result=$(grep -E '^failures = [0-9]+$' "$build_dir/run.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$result" ]; then
  echo "logic_bench: bench did not finish (exit $status), see $build_dir/run.log" >&2
  exit 2
fi

echo "$result"
[ "$result" = "failures = 0" ]
