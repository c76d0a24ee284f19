#!/bin/sh
# Trim logic bench and reset test

set -u
if [ $# -eq 0 ]; then
    set -- rtl/photorx_trim.sv
fi
work=${SIGNOFF_DIR:-build/logic}
here=$(dirname "$0")
mkdir -p "$work"

# Compile and run one testbench, then find its figure
run() {
    name=$1
    bench=$2
    figure=$3
    shift 3
    echo "$name: compiling with $*"
    if ! iverilog -g2012 -o "$work/$name.vvp" "$bench" "$@"; then
        echo "$name: compile failed"
        exit 1
    fi
    echo "$name: running"
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
    status=$?
    cat "$work/$name.log"
    if [ $status -ne 0 ]; then
        echo "$name: simulation failed with status $status"
        exit 1
    fi
    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$work/$name.log")
    if [ "$lines" -ne 1 ]; then
        echo "$name: expected one line '$figure = N', found $lines"
        exit 1
    fi
}

run bench "$here/photorx_trim_tb.sv" failures "$@"
run reset "$here/photorx_trim_reset_tb.sv" unknown_outputs "$@"
