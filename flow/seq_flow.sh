#!/bin/bash
# Stock OpenROAD flow of the sequencer for sky130hd, then its routing and slack figures and LVS.
# The flow's own LVS (make lvs) fails as installed, so Magic and netgen compare the final layout here.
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

# LVS, in the run folder as well, since Magic writes its .ext files where it runs
final="$run/results/sky130hd/qdac_seq/base"
kit="$PDK_ROOT/sky130A"
lvs="$run/lvs"
rm -rf "$lvs"
mkdir -p "$lvs"
export LVS_TOP=qdac_seq LVS_ODB="$final/6_final.odb" LVS_GDS="$final/6_final.gds" \
    LVS_NETLIST="$lvs/qdac_seq.v" LVS_LAYOUT="$lvs/qdac_seq.spice" LVS_REPORT="$lvs/lvs.out" \
    LVS_CELLS="$kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    LVS_SETUP="$kit/libs.tech/netgen/sky130A_setup.tcl"

step() {
    local name=$1
    shift
    if ! (cd "$lvs" && "$@" < /dev/null > "$lvs/$name.log" 2>&1); then
        tail -n 20 "$lvs/$name.log" >&2
        echo "seq_flow: LVS step $name failed; see $lvs/$name.log" >&2
        exit 1
    fi
}
step netlist openroad -no_init -exit "$root/flow/lvs_netlist.tcl"
step extract magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/sky130A.magicrc" "$root/flow/lvs_extract.tcl"
step compare netgen -batch source "$root/flow/lvs_compare.tcl"

cd "$root"
python3 -m hemqad.flow "$run"
python3 -m hemqad.seq_lvs "$lvs"
