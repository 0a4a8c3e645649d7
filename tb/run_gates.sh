#!/bin/sh
# Controller testbench on a gate-level netlist
set -eu
[ $# -eq 1 ] || { echo "usage: sh tb/run_gates.sh NETLIST" >&2; exit 2; }
netlist=$1
[ -s "$netlist" ] || { echo "error: no netlist at $netlist" >&2; exit 1; }
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
run=${SIGNOFF_DIR:-build/gates}
mkdir -p "$run"

# Compile the bench with the kit's functional cell models
# The flops switch in zero time (UNIT_DELAY empty), as in the RTL, because the bench checks
# that trim, cal_done and cal_fail move exactly on a falling clk_cal edge.
echo "compiling tb/cuasdac_cal_tb.sv with $netlist"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$run/cuasdac_cal_gates" \
    tb/cuasdac_cal_tb.sv "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist"
echo "running the controller bench on the netlist"
vvp -n "$run/cuasdac_cal_gates" > "$run/gates.log"
cat "$run/gates.log"

# Count failed checks and unknown outputs; a bench that did not finish is an error
if ! grep -q '^BENCH \(PASS\|FAIL\)$' "$run/gates.log"; then
    echo "error: the bench ended without a verdict" >&2
    exit 1
fi
errors=$(sed -n 's/^\([0-9][0-9]*\) errors$/\1/p' "$run/gates.log")
if [ -z "$errors" ]; then
    echo "error: the bench printed no error count" >&2
    exit 1
fi
unknown=$(grep -c 'FAIL at .*: unknown output' "$run/gates.log" || true)
echo "gate_failures = $errors"
echo "gate_unknown_outputs = $unknown"
