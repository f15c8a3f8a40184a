#!/bin/bash
# Stock OpenROAD flow of the sequencer for sky130hd, then its routing and slack figures.
# The flow's own LVS (make lvs) fails as installed, so it is left out here.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:?give a run folder or run this bench through signoff}}
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Every output of the flow goes under the run folder, which is also the working folder.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
cd "$run"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$run" NUM_CORES=2 \
        finish > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "seq_flow: the flow failed; see $run/flow.log" >&2
    exit 1
fi

cd "$root"
python3 -m hemqad.flow "$run"
