#!/bin/sh
# core bench figures
set -eu
run=${SIGNOFF_DIR:?}

# carrier over 16 periods of 100 MHz after the 16 flush symbols
python3 tools/measure.py tone "$run/core.dat" --column 1 --minus 2 --freq 100e6 --start 42.5e-9 \
    --periods 16 --name carrier_mv

# output and reference wiring of the netlist that the benches simulate
python3 tools/wires.py figures build/extracted/cuasdac_core_wired.spice
