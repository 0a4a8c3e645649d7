#!/bin/sh
# Port map check of the calibration controller under d_cosim

set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/cosim"
mkdir -p "$build"

# Compile the wrapper for ivlng
echo "compiling cuasdac_cal_cosim with Icarus"
iverilog -g2012 -o "$build/cuasdac_cal_cosim" \
    "$root/rtl/cuasdac_cal_cosim.sv" "$root/rtl/cuasdac_cal.sv"

# Set ngspice options before the deck is parsed
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$build/.spiceinit"

# Run the deck from the build folder, where sim_args finds the compiled file
echo "running cosim_map.sp in $build"
cd "$build"
ngspice -b "$root/tests/cosim/cosim_map.sp" > cosim_map.log 2>&1 || true
grep -E '^ +digital_out|^map_errors|^cal_time_ns|samples between|not found' cosim_map.log || true

# Fail unless every bit was found where expected
if grep -q '^map_errors = 0$' cosim_map.log && grep -q '^cal_time_ns = [0-9]' cosim_map.log; then
    echo "cosim map PASS"
else
    echo "cosim map FAIL (log in $build/cosim_map.log)"
    exit 1
fi
