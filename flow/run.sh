#!/usr/bin/env bash
# Controller through the stock ORFS flow on sky130hd: flow/run.sh [WORK_HOME] [TARGET...]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
shift || true
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$flow_home/Makefile" ]; then
    echo "run.sh: no ORFS Makefile in $flow_home (FLOW_HOME)" >&2
    exit 1
fi

mkdir -p "$work"
make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    "${@:-finish}"
