#!/usr/bin/env bash
# =============================================================================
# run.sh        stock ORFS flow on dsm2_ctrl, slack and violations
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: the ORFS run failed, see $work/flow.log" >&2
    exit 1
fi

python3 flow/flow_figures.py "$work"
