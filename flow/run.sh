#!/bin/sh
# Trim logic through the stock flow

set -u
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
# One core by default, so that the run folder's time is its CPU time
cores=${NUM_CORES:-1}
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

# Run the logic bench on the routed netlist
# Strip the specify blocks from a copy of the kit's cell models, because Icarus
# can't read them, and tie the delayed pins that they drive to the pins.
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' \
    -e '/^[[:space:]]*wire delayed_/s/delayed_\([A-Za-z_0-9]*\)/delayed_\1 = \1/g' \
    "$models/sg13g2_stdcell.v" > sg13g2_cells.v
echo "flow: logic bench on the routed netlist"
SIGNOFF_DIR="$work/orfs/gate" sh "$root/benches/logic/run.sh" \
    "$results/6_final.v" sg13g2_cells.v "$models/sg13g2_udp.v" > gate.log 2>&1
status=$?
failures=$(sed -n 's/^failures = //p' gate.log)
unknown=$(sed -n 's/^unknown_outputs = //p' gate.log)
if [ $status -ne 0 ] || [ "$failures" != 0 ] || [ "$unknown" != 0 ]; then
    tail -30 gate.log
    echo "flow: the routed netlist fails the logic bench"
    exit 1
fi
echo "flow: routed netlist has 0 bench failures and 0 unknown outputs after reset"

# Read the figures
python3 "$root/flow/flow_figures.py" --timing $reports --route "$logs/5_2_route.json"
