#!/bin/sh
# core bench figures
set -eu
run=${SIGNOFF_DIR:?}

# carrier over 16 periods of 100 MHz after the 16 flush symbols
python3 tools/measure.py tone "$run/core.dat" --column 1 --minus 2 --freq 100e6 --start 42.5e-9 \
    --periods 16 --name carrier_mv

# reference rails of the drawn core
"${PYTHON_EXE:-python3}" tools/rails.py build/layout/cuasdac_core.gds --cell cuasdac_core
