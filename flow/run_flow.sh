#!/usr/bin/env bash
# ctrl place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/ctrl/base
logs=$work/logs/ihp-sg13g2/ctrl/base
reports=$work/reports/ihp-sg13g2/ctrl/base
export TMPDIR=/tmp

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

# Start from an empty work area, so every run is the whole flow
rm -rf "$work"
mkdir -p "$work"

# Name the gate netlist's module ctrl, as in the SPICE subcircuit
netlist=$root/build/ctrl_gates.v
[ -f "$netlist" ] || fail "$netlist is missing (run make ctrl)"
sed 's/^module ctrl_gates(/module ctrl(/' "$netlist" > "$work/ctrl.v"
grep -q '^module ctrl(' "$work/ctrl.v" || fail "no module ctrl_gates in $netlist"

# Run the stock flow through to the final layout
echo "logic_flow: placing and routing ctrl (log in build/flow/flow.log)"
start=$(date +%s)
if ! env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
        make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed"
fi
echo "logic_flow: flow finished in $(( $(date +%s) - start )) s"

# Count the violations left by the detailed router's last pass
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"

# Time the routed block at the slow and fast corners
echo "logic_flow: timing the routed block at slow and fast"
FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$root/flow/ctrl.sdc \
SLOW_LIB=$cells/sg13g2_stdcell_slow_1p08V_125C.lib FAST_LIB=$cells/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 \
    || { tail -n 30 "$work/timing.log" >&2; fail "timing failed"; }
grep -q '^\[ERROR' "$work/timing.log" && fail "timing reported an error (see build/flow/timing.log)"
electrical=$(awk '$1 == "electrical" { print $2 }' "$work/timing.log")
echo "logic_flow: ${electrical:-unknown} slew, capacitance or fanout violations"

# Read one slack, refusing a missing or unconstrained one
slack() {
    local value
    value=$(awk -v kind="$1" -v corner="$2" '$1 == "slack" && $2 == kind && $3 == corner { print $4 }' "$work/timing.log")
    [ -n "$value" ] || fail "no $1 slack at $2 in build/flow/timing.log"
    awk -v v="$value" 'BEGIN { exit !(v ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ && v + 0 > -1e6 && v + 0 < 1e6) }' \
        || fail "$1 slack at $2 is unconstrained or unreadable ($value)"
    printf '%.3f' "$value"
}

setup_slow=$(slack max slow)
hold_slow=$(slack min slow)
setup_fast=$(slack max fast)
hold_fast=$(slack min fast)

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
