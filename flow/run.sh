#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh                   Control logic through the stock OpenROAD flow
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for folder in "$FLOW_HOME/platforms/ihp-sg13g2" "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"; do
    [ -d "$folder" ] || { echo "error: $folder is missing" >&2; exit 1; }
done

# A report left from an earlier run must never be read as this one's.
rm -rf "$work"
mkdir -p "$work"

# make all runs the flow before any simulation, so it takes every core.
# The steps run one after another whatever jobs an outer make was given.
unset MAKEFLAGS MFLAGS
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$(nproc)" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow stopped, see build/flow/flow.log" >&2
    exit 1
fi
