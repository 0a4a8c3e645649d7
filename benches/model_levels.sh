#!/bin/sh
# cuasdac model static levels
set -eu
run=${SIGNOFF_DIR:?}
root=$(pwd)
corner=${SIGNOFF_CORNER:?}

. benches/blocks.sh

# Measure the legs and one tap's edges, and write the corner's parameters
block legs benches/model_legs.sp
block edges benches/model_edges.sp
python3 tools/model_params.py fit --legs "$run/legs.log" --edges "$run/edges.log" \
    --vrefp "${SIGNOFF_VREFP:-1.2}" --vrefn "${SIGNOFF_VREFN:-0}" --corner "$corner" \
    --out "$run/model.params"

# Hold each D's pattern in the network, trim at 32 as in the levels bench
python3 tools/model_levels.py stream "$run/patterns.bits"
iverilog -g2012 -P model_record_tb.FORCED_TRIM=32 -o "$run/record" tb/model_record_tb.sv \
    model/cuasdac_model.sv rtl/cuasdac_cal.sv
vvp -n "$run/record" +model_params="$run/model.params" +bits="$run/patterns.bits" \
    +record="$run/patterns.txt"
python3 tools/model_levels.py table "$run/patterns.txt" "$run/levels.dat"
python3 tools/measure.py inl "$run/levels.dat" --name model_inl_pct
