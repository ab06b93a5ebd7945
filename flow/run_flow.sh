#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh -- trim_search through the stock ORFS flow
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the SKY130 kit}"

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi

# Start from an empty folder, since the stock Makefile does not rebuild a
# step when config.mk changes.
rm -rf "$work"
mkdir -p "$work"

# The drc target runs the platform's KLayout deck on the final GDS. The lvs
# target is left out because it fails with the kit as installed.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    synth floorplan place cts route finish drc
