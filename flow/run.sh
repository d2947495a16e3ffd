#!/usr/bin/env bash
# Stock OpenROAD flow on the logic
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=build/flow

# Check the flow and its tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/platforms/asap7/config.mk" ] || { echo "flow: FLOW_HOME has no asap7 platform" >&2; exit 1; }
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# Start from an empty work area, so that no stage is taken from an earlier run
rm -rf "$work"
mkdir -p "$work"

# Copy both corners' Liberty without the cells that the platform marks as not to be used
echo "flow: stock flow on clamon_logic, log in $work/flow.log"
variables=(DONT_USE_CELLS FILL_CELLS ADDER_MAP_FILE LATCH_MAP_FILE CLKGATE_MAP_FILE WC_NLDM_LIB_FILES BC_NLDM_LIB_FILES)
{
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
        "${variables[@]/#/print-}" >"$work/platform.txt" &&
    python3 flow/trim_liberty.py "$work/platform.txt" "$work/lib"
} >>"$work/flow.log" 2>&1 || {
    echo "flow: the Liberty copies failed, last lines of $work/flow.log:" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
}

# Run the flow on one thread, first to the clock tree and then to the final GDS
export TMPDIR=/tmp
stage() {
    make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" FLOW_VARIANT=base NUM_CORES=1 \
        OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
        "$@" >>"$work/flow.log" 2>&1 || {
        echo "flow: the stock flow failed, last lines of $work/flow.log:" >&2
        tail -n 30 "$work/flow.log" >&2
        exit 1
    }
}
stage cts

# Stop where the hook after the tree found setup far out of reach
stop=$work/reports/asap7/clamon_logic/base/cts_stop.rpt
if [ -f "$stop" ]; then
    echo "flow: stopped after the clock tree, setup far out of reach ($stop)"
    exit 0
fi
stage
echo "flow: finished"
