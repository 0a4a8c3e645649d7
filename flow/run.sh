#!/bin/sh
# cuasdac_cal flow bench
set -eu

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
root=$(pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/cuasdac_cal/base
logs=$work/logs/sky130hd/cuasdac_cal/base

fail() {
    echo "error: $*" >&2
    exit 1
}

# Read one "key value" line from a log
figure() {
    value=$(sed -n "s/^$1 \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    printf '%s\n' "$value" | grep -Eq '^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$' \
        || fail "no $1 in $2"
    printf '%s\n' "$value"
}

# Run the stock flow from a clean folder
echo "running the flow in $work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" NUM_CORES="$(nproc)" > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "flow failed, log in $work/flow.log"; }
echo "flow done in $(( $(date +%s) - start )) s"
for file in 6_final.odb 6_final.spef 6_final.v 1_2_yosys.v; do
    [ -s "$results/$file" ] || fail "flow left no $results/$file"
done

# Count the violations left by detailed routing
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$drc" ] || fail "no violation count in $logs/5_2_route.json"

# Time each corner on its own
for corner in slow fast typical; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        typical) liberty=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib ;;
    esac
    echo "timing the routed design at the $corner corner"
    CORNER_LIB=$liberty RESULTS=$results SDC=$root/flow/cuasdac_cal.sdc CORNER=$corner \
        openroad -no_init -no_splash -exit "$root/flow/corner.tcl" > "$work/$corner.log" 2>&1 \
        || fail "openroad failed at the $corner corner, log in $work/$corner.log"
    ! grep -q '^\[ERROR' "$work/$corner.log" || fail "errors in $work/$corner.log"
done

setup_slow=$(figure setup_slack "$work/slow.log")
setup_fast=$(figure setup_slack "$work/fast.log")
hold_slow=$(figure hold_slack "$work/slow.log")
hold_fast=$(figure hold_slack "$work/fast.log")
power=$(figure total_power "$work/typical.log")

# Run the controller bench on the synthesised netlist
echo "running the controller bench on $results/1_2_yosys.v"
SIGNOFF_DIR=$work/gates sh tb/run_logic.sh "$results/1_2_yosys.v" > "$work/gates.out" 2>&1 \
    || { cat "$work/gates.out" >&2; fail "gate-level bench did not finish"; }
grep -e 'FAIL' -e '^gate_' "$work/gates.out"

# Print the figures
echo "route_violations = $drc"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", a < b ? a : b }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", a < b ? a : b }'
awk -v p="$power" 'BEGIN { printf "# power_uw = %.2f\n", p * 1e6 }'
