#!/bin/sh
# Controller testbench in Icarus
set -eu
run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"

# Compile and run the self-checking bench
echo "compiling tb/cuasdac_cal_tb.sv with Icarus"
iverilog -g2012 -o "$run/cuasdac_cal_tb" tb/cuasdac_cal_tb.sv rtl/cuasdac_cal.sv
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
echo "failures = $errors"
echo "unknown_outputs = $unknown"
