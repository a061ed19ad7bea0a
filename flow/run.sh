#!/bin/sh
# usage: flow/run.sh, from the project root
set -e
: "${FLOW_HOME:?is not set, it must name the ORFS flow folder}"

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/tileclock_seq/base
logs=$work/logs/sky130hd/tileclock_seq/base
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish

# ORFS steps can log an error and still return 0
if grep -l '^\[ERROR' "$logs"/*.log; then
    echo "flow: errors in the logs above" >&2
    exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
    if ! test -s "$results/$file"; then
        echo "flow: $results/$file is missing" >&2
        exit 1
    fi
done
for cell in "dlxtp_1 gate_hold" "dlclkp_1 clock_gate" "dlxtn_1 gate_mirror"; do
    if ! grep -q "sky130_fd_sc_hd__$cell " "$results/6_final.v"; then
        echo "flow: sky130_fd_sc_hd__$cell is not in the routed netlist" >&2
        exit 1
    fi
done
