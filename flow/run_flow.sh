#!/bin/bash
# Controller through the stock OpenROAD flow: flow/run_flow.sh [work_dir]
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

work=${1:-build/flow}
mkdir -p "$work" || exit 2
work=$(cd "$work" && pwd)

for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 2; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME names no OpenROAD-flow-scripts tree" >&2; exit 2; }

# A fresh start every time, so no report is left from an earlier run.
rm -rf "$work/orfs"

# The flow's own make lvs fails as installed, so the run ends at the final report.
TIMEFORMAT='%R %U %S'
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; } 2>"$work/time.txt"
status=$?
if [ $status -ne 0 ]; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: make finish failed (exit $status), see $work/flow.log" >&2
  exit 2
fi

# The user and system times include every tool that make started.
read -r wall user system <"$work/time.txt"
echo "# flow cpu ${user} s user, ${system} s system, wall ${wall} s"

/usr/bin/python3 -m radial_trip.flow_reports "$work/orfs" ihp-sg13g2 ctrl
