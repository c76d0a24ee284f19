#!/bin/sh
# Trim logic through the stock flow

set -u
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-2}
libs=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/lib

# Yosys's abc hangs with a long TMPDIR.
TMPDIR=/tmp
export TMPDIR

# Start from an empty folder
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
cd "$work/orfs" || exit 1

# Synthesise, place and route
echo "flow: running the stock flow on $cores cores in $work/orfs"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" > flow.log 2>&1; then
    tail -40 flow.log
    echo "flow: the stock flow failed"
    exit 1
fi
results=results/ihp-sg13g2/photorx_trim/base
logs=logs/ihp-sg13g2/photorx_trim/base
echo "flow: $(awk '$3 == "cells" {print $1}' reports/ihp-sg13g2/photorx_trim/base/synth_stat.txt) cells after synthesis"

# Time the routed block at each corner
reports=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    echo "flow: timing at $corner"
    if ! RESULTS=$results LIBERTY="$libs/sg13g2_stdcell_$corner.lib" SDC="$root/flow/constraint.sdc" \
        CORNER=$corner REPORT="timing_$corner.txt" \
        openroad -no_init -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1; then
        tail -20 "timing_$corner.log"
        echo "flow: timing failed at $corner"
        exit 1
    fi
    reports="$reports timing_$corner.txt"
done

# Read the figures
python3 "$root/flow/flow_figures.py" --timing $reports --route "$logs/5_2_route.json"
