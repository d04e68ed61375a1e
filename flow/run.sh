#!/bin/bash
# Works on a copy of the sources in the folder given as its argument, so the repository is never written.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"

# SOURCES
rm -rf "$work/src" "$work/orfs"
mkdir -p "$work/src/rtl" "$work/src/flow" "$work/src/tb" "$work/src/model"
cp "$root/rtl/correction.sv" "$work/src/rtl/"
cp "$root/flow/config.mk" "$root/flow/correction.sdc" "$root/flow/timing.tcl" "$work/src/flow/"
cp "$root/tb/correction_bench.sv" "$work/src/tb/"
cp "$root/model/pipeline.sv" "$work/src/model/"
cd "$work"

# PLACE AND ROUTE
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/src/flow/config.mk" WORK_HOME="$work/orfs" \
        NUM_CORES=1 finish > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "the ORFS flow failed, see $work/flow.log"
    exit 1
fi
results=$work/orfs/results/sky130hd/correction/base
drc_report=$work/orfs/reports/sky130hd/correction/base/5_route_drc.rpt
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$drc_report"; do
    test -f "$file" || { echo "the flow wrote no $file"; exit 1; }
done

# TIMING
# Each corner and period gets a session of its own, so the two Liberty views never mix.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
setup=() hold=() setup_20msps=() antenna=()
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do   # the views of config.mk
    for period in 66.667 50; do
        log=timing_${corner%%:*}_$period.log
        LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib ODB=$results/6_final.odb SPEF=$results/6_final.spef \
            SDC=$work/src/flow/correction.sdc DCLK_PERIOD_NS=$period \
            openroad -no_init -exit "$work/src/flow/timing.tcl" > "$log" 2>&1 || { tail -n 20 "$log"; exit 1; }
        for name in setup hold antenna; do
            grep -q "^$name " "$log" || { echo "no $name figure in $log"; exit 1; }
        done
        if [ "$period" = 50 ]; then
            setup_20msps+=("$(awk '/^setup /{print $2}' "$log")")
        else
            setup+=("$(awk '/^setup /{print $2}' "$log")")
            hold+=("$(awk '/^hold /{print $2}' "$log")")
        fi
        antenna+=("$(awk '/^antenna /{print $2}' "$log")")
    done
done
minimum() { printf '%s\n' "$@" | sort -g | head -n 1; }
maximum() { printf '%s\n' "$@" | sort -g | tail -n 1; }

# GATE-LEVEL SIMULATION
# The kit's functional cell models need UNIT_DELAY, which gives every register a 1 ns clock-to-output delay.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o gate.vvp src/tb/correction_bench.sv src/model/pipeline.sv \
    "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n gate.vvp > gate.log
gate_failures=$(awk '/^failures = /{print $3}' gate.log)
test -n "$gate_failures" || { echo "the gate-level bench printed no failure count"; exit 1; }
grep "^FAIL" gate.log | head -n 20 || true

echo "setup_slack_ns = $(minimum "${setup[@]}")"
echo "hold_slack_ns = $(minimum "${hold[@]}")"
echo "setup_slack_20msps_ns = $(minimum "${setup_20msps[@]}")"
echo "violations = $(($(grep -c "violation type" "$drc_report" || true) + $(maximum "${antenna[@]}")))"
echo "gate_failures = $gate_failures"
