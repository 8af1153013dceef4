#!/usr/bin/env bash
# Gerspan control logic through the kit's OpenROAD flow: flow/run.sh [WORK_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
if [ -z "${FLOW_HOME:-}" ]; then
    echo "FLOW_HOME is not set: it must name the OpenROAD flow of the PDK" >&2
    exit 1
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# A fresh run each time, so that no result of an earlier configuration is reused.
rm -rf "$work"/{logs,objects,reports,results}

# The flow's lvs target fails as installed, so the run stops at finish (route, fill, extraction, reports).
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" finish
