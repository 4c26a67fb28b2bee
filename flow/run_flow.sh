#!/bin/sh
# Sequencer through the OpenROAD flow
#
# Usage: flow/run_flow.sh [WORK]. Runs rtl/sram_seq.sv through the kit's stock OpenROAD
# flow into WORK (build/flow unless given), then writes the routed design's worst slacks,
# pin holds and output delays at the slow, typical and fast Liberty there.
set -e

# locate the project and start from an empty work folder
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
export PROJECT_ROOT="$root"
export FLOW_WORK="$work"

# run the stock flow to the routed, filled design
# One thread keeps the CPU time low; on six threads global placement alone spent two
# CPU-minutes on this small block. The platform sets its own latch map after the design's
# configuration, so the project's map (flow/cells_latch.v) is given on the command line.
echo "run_flow: stock flow into $work"
make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    LATCH_MAP_FILE="$root/flow/cells_latch.v" \
    WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "run_flow: the flow failed, see $work/flow.log"
    exit 1
}

# write slacks, holds and delays of the routed design
echo "run_flow: slacks, holds and delays of the routed design"
openroad -no_init -exit "$root/flow/delays.tcl" > "$work/delays.log" 2>&1 || {
    tail -n 40 "$work/delays.log"
    echo "run_flow: the delay step failed, see $work/delays.log"
    exit 1
}

# copy the routed netlist beside its delays
cp "$work/results/ihp-sg13g2/sram_seq/base/6_final.v" "$work/6_final.v"
echo "run_flow: wrote 6_final.v, slacks.rpt, holds.rpt and outputs.rpt in $work"
