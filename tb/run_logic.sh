#!/bin/sh
# Controller testbench in Icarus
set -eu
run=${SIGNOFF_DIR:-build/logic}
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$run"

# Choose the RTL, or a synthesised netlist with the kit's functional cell models
# On a netlist the flops switch in zero time (UNIT_DELAY empty), as in the RTL, because the
# bench checks that trim, cal_done and cal_fail move exactly on a falling clk_cal edge.
if [ $# -eq 0 ]; then
    set -- rtl/cuasdac_cal.sv
    prefix=
elif [ $# -eq 1 ] && [ -s "$1" ]; then
    set -- -DFUNCTIONAL -DUNIT_DELAY= "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$1"
    prefix=gate_
else
    echo "usage: sh tb/run_logic.sh [NETLIST]" >&2
    exit 2
fi

# Compile and run the self-checking bench
echo "compiling tb/cuasdac_cal_tb.sv with Icarus"
iverilog -g2012 -o "$run/cuasdac_cal_tb" tb/cuasdac_cal_tb.sv "$@"
echo "running the controller bench"
vvp -n "$run/cuasdac_cal_tb" > "$run/bench.log"
cat "$run/bench.log"

# Count failed checks and unknown outputs; a bench that did not finish is an error
if ! grep -q '^BENCH \(PASS\|FAIL\)$' "$run/bench.log"; then
    echo "error: the bench ended without a verdict" >&2
    exit 1
fi
errors=$(sed -n 's/^\([0-9][0-9]*\) errors$/\1/p' "$run/bench.log")
if [ -z "$errors" ]; then
    echo "error: the bench printed no error count" >&2
    exit 1
fi
unknown=$(grep -c 'FAIL at .*: unknown output' "$run/bench.log" || true)
echo "${prefix}failures = $errors"
echo "${prefix}unknown_outputs = $unknown"
