#!/bin/bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# every run starts clean, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

# abc hangs on a long TMPDIR
export TMPDIR=/tmp
cores=$(nproc)
export NUM_CORES=$(( cores < 2 ? cores : 2 ))

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow: routed, reports in build/flow/reports, log in build/flow/flow.log"
