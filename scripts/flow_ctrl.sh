#!/bin/sh
# Take the controller through the stock OpenROAD flow on sky130hd
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=${1:-$ROOT/build/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

test -f "$FLOW_HOME/Makefile" || { echo "missing flow: $FLOW_HOME/Makefile"; exit 1; }

# Start clean, since make would keep results from an older netlist
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results"
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)

# Stop at the final report, because no check reads the GDS. Stop a stuck run
# after 160 minutes, three times the slowest run seen on a host 1.73 times slower.
# One thread, because every thread's CPU time counts and a second one adds to it.
echo "running the flow for txpll_ctrl into $WORK"
timeout -k 30 9600 make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" NUM_CORES=1 \
  "$WORK/logs/sky130hd/txpll_ctrl/base/6_report.log" > "$WORK/flow.log" 2>&1 || {
  status=$?
  tail -n 30 "$WORK/flow.log"
  echo "flow failed with exit status $status"
  exit $status
}
echo "flow finished"
