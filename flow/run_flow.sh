#!/bin/sh
# Controller flow
set -eu

work=build/flow
log=$work/make.log
figures=$work/figures.txt

# Start clean so that no earlier result stands in for this one
rm -rf "$work"
mkdir -p "$work"

# Give the tools a home where none is set, and a short TMPDIR, without which yosys-abc can hang
if [ -z "${HOME:-}" ]; then
    HOME=$PWD/$work/home
    mkdir -p "$HOME"
fi
export HOME
export TMPDIR=/tmp

# Run one make target of the stock flow
flow() {
    label=$1
    shift
    echo "== $label"
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=1 \
        "$@" >>"$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "error: $label failed; see $log" >&2
        exit 1
    fi
}

flow synthesis synth
flow floorplan floorplan
flow placement place
flow "clock tree" cts
flow routing route
flow finishing finish
FLOW_FIGURES=$figures flow "timing and power" run RUN_SCRIPT=flow/report.tcl RUN_LOG_NAME_STEM=report

# Print figures
if [ "$(grep -c ' = ' "$figures")" -ne 5 ]; then
    echo "error: $figures does not hold the five figures" >&2
    exit 1
fi
cat "$figures"
