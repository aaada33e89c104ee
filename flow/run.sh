#!/bin/bash
# ctrl through the stock OpenROAD flow for ihp-sg13g2, into build/flow
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export WORK_HOME=$root/build/flow
export NUM_CORES=${NUM_CORES:-2}
export PYTHON=${PYTHON:-python3}

if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: no $FLOW_HOME/Makefile" >&2
    exit 1
fi

# a fresh run each time, so a stale result never stands in for a failed step
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"

# the stock flow's makefile breaks under a caller's parallel jobs, so it gets none of its flags
unset MAKEFLAGS MFLAGS MAKELEVEL

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$WORK_HOME" \
    NUM_CORES="$NUM_CORES" finish 2>&1 | tee "$WORK_HOME/flow.log"
echo "flow time: $(( $(date +%s) - start )) s" | tee -a "$WORK_HOME/flow.log"

results=$WORK_HOME/results/ihp-sg13g2/ctrl/base
"$PYTHON" -m wattsense.gates "$results/6_final.v" "$WORK_HOME/ctrl.spice"
