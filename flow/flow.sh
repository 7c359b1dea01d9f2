#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/opal_logic/base
reports=$work/reports/ihp-sg13g2/opal_logic/base
logs=$work/logs/ihp-sg13g2/opal_logic/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

number() {
    [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2 unreadable: '$1'"
}

# ORFS's make follows the RTL, SDC and Liberty but not the design config or its hooks, so a change
# there starts the flow afresh
mkdir -p "$work"
inputs=(config.mk opal_logic.sdc tracks.tcl fastroute.tcl post_cts.tcl)
stamp=$(cat "${inputs[@]/#/$root/flow/}" "$root"/rtl/*.sv | sha256sum | cut -d' ' -f1)
if [[ ! -f $work/inputs.sha256 || $(cat "$work/inputs.sha256") != "$stamp" ]]; then
    rm -rf "$work"/{results,logs,reports,objects} "$work"/inputs.sha256 "$work"/opal_logic.{v,spef}
fi
rm -f "$work"/timing_*.log

# stock flow, rerun only where its inputs changed
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS flow failed, see build/flow/flow.log"
fi
echo "$stamp" > "$work/inputs.sha256"

# routed netlist and parasitics, replaced in one step since other benches may be reading them
for suffix in v spef; do
    if ! cmp -s "$results/6_final.$suffix" "$work/opal_logic.$suffix"; then
        cp "$results/6_final.$suffix" "$work/opal_logic.$suffix.new"
        mv -f "$work/opal_logic.$suffix.new" "$work/opal_logic.$suffix"
    fi
done

# routing: the DRC report lists each violation, and is empty when there is none
[[ -f $reports/5_route_drc.rpt ]] || fail "no detailed-route DRC report"
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no DRC count in the detailed route's metrics"
[[ $drc == "$metric" ]] || fail "the DRC report holds $drc violations and the route's metrics $metric"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
number "$antenna" "antenna check after the detailed route"

echo "route_drc_violations = $drc"
echo "route_antenna_violations = $antenna"
echo "route_violations = $((drc + antenna))"

# slack with one corner's Liberty at a time
for corner in slow fast; do
    case $corner in
        slow) library=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) library=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/timing_$corner.log
    FLOW_LIBERTY=$liberty/$library FLOW_RESULTS=$results FLOW_SDC=$root/flow/opal_logic.sdc \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1 || fail "timing at $corner failed, see $log"
    if grep -E '^(Warning: There|Error)' "$log" >&2; then
        fail "timing at $corner is not fully constrained, see $log"
    fi
    setup=$(sed -n 's/^setup_ns = //p' "$log")
    hold=$(sed -n 's/^hold_ns = //p' "$log")
    number "$setup" "setup slack at $corner"
    number "$hold" "hold slack at $corner"
    echo "slack_${corner}_setup_ns = $setup"
    echo "slack_${corner}_hold_ns = $hold"
    echo "slack_${corner}_ns = $(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')"
done
