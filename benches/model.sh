#!/bin/sh
# cuasdac model bench
set -eu
run=${SIGNOFF_DIR:?}
root=$(pwd)
corner=${SIGNOFF_CORNER:?}
seed=${SIGNOFF_SEED:-0}
feed=${MODEL_FEED:-1}
charge=${MODEL_CHARGE:-1}

. benches/blocks.sh

# Measure the legs, one tap's edges and the comparator
block legs benches/model_legs.sp
block edges benches/model_edges.sp
block offset benches/comp_offset.sp
block noise benches/comp_noise.sp

# Write the corner's parameters
python3 tools/model_params.py fit --legs "$run/legs.log" --edges "$run/edges.log" \
    --offset "$run/offset.log" --noise "$run/noise.log" --vrefp "${SIGNOFF_VREFP:-1.2}" \
    --vrefn "${SIGNOFF_VREFN:-0}" --seed "$((seed + 101))" --corner "$corner sample $seed" \
    --feed "$feed" --charge-scale "$charge" --out "$run/model.params"

# Calibrate the model and play both records
echo "compiling the model"
iverilog -g2012 -o "$run/record" tb/model_record_tb.sv model/cuasdac_model.sv rtl/cuasdac_cal.sv
for record in two_tone_m10dbfs_model tone_m4dbfs_model; do
    echo "playing $record"
    vvp -n "$run/record" +model_params="$run/model.params" +bits="build/streams/$record.bits" \
        +flush=16 +record="$run/$record.txt" > "$run/$record.log"
    cat "$run/$record.log"
    grep -q 'cal_fail 0' "$run/$record.log" || { echo "error: calibration failed in $record" >&2; exit 1; }
done
sed -n 's/.*trim \([0-9]*\),.*/trim_code = \1/p' "$run/tone_m4dbfs_model.log"

# Measure the records
python3 tools/measure.py model "$run/two_tone_m10dbfs_model.txt" "$run/tone_m4dbfs_model.txt" \
    --two-tone-bits build/streams/two_tone_m10dbfs_model.bits --tone-bits build/streams/tone_m4dbfs_model.bits
