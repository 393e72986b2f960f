#!/usr/bin/env bash
# Runs the controller through the stock flow into WORK (default build/flow/run).
set -euo pipefail
cd "$(dirname "$0")/.."

work="$(realpath -m "${1:-build/flow/run}")"
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"

# abc hangs under a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$PWD/flow/config.mk" \
    WORK_HOME="$work" \
    RESULTS_DIR="$work/results" \
    LOG_DIR="$work/logs" \
    REPORTS_DIR="$work/reports" \
    OBJECTS_DIR="$work/objects" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: failed, see $work/flow.log" >&2; exit 1; }
