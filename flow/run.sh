#!/bin/bash
# rx_logic through the kit's stock ORFS flow
# flow/run.sh WORK [CORES]: RTL to routed GDS in WORK (emptied first), then KLayout DRC.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK [CORES]}")
export TMPDIR=/tmp NUM_CORES=${2:-$(nproc)}

# WORK is emptied, so it must lie under build/
case "$work" in "$root"/build/?*) ;; *) echo "flow: $work is not under $root/build"; exit 2 ;; esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"; }

echo "flow: ORFS from rtl/ in $work on $NUM_CORES cores"
orfs > flow.log 2>&1 || { tail -30 flow.log; echo "flow: ORFS failed (flow.log)"; exit 1; }
echo "flow: KLayout DRC of 6_final.gds"
orfs drc > drc.log 2>&1 || { tail -30 drc.log; echo "flow: DRC run failed (drc.log)"; exit 1; }
echo "flow: done"
