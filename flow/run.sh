#!/usr/bin/env bash
# sequencer through the stock ORFS flow for sky130hd
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# A target of the project's Makefile would hand its own variables down to the flow's make.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Every run starts empty, so the figures never come from an older layout.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow prints "name = value" lines of its own, so its output goes to the log alone.
status=0
/usr/bin/time -v -o "$work/time.log" \
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    all drc > "$work/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed with status $status, log in $work/flow.log" >&2
  exit "$status"
fi
