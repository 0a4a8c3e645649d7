#!/bin/sh
# cuasdac agreement bench
set -eu
run=${SIGNOFF_DIR:?}
root=$(pwd)
corner=${SIGNOFF_CORNER:?}
stream=${AGREEMENT_STREAM:-tone_m4dbfs_core}

. benches/blocks.sh

# Run the schematic datapath on the extracted core
# bypass is safe here, with no comparator in the deck, and saves about a third.
sed "s|tests/cases/tone_m4dbfs_core.pwl|tests/cases/$stream.pwl|" benches/core.sp > "$run/core_deck.sp"
block core "$run/core_deck.sp" ".options bypass=1"

# Measure the legs and one tap's edges, and write the corner's parameters
# The trim is held, so the comparator is not needed.
block legs benches/model_legs.sp
block edges benches/model_edges.sp
python3 tools/model_params.py fit --legs "$run/legs.log" --edges "$run/edges.log" \
    --vrefp "${SIGNOFF_VREFP:-1.2}" --vrefn "${SIGNOFF_VREFN:-0}" --corner "$corner" \
    --out "$run/model.params"

# Play the same bits through the model, trim held at 32 as in the deck
echo "compiling the model"
iverilog -g2012 -P model_record_tb.FORCED_TRIM=32 -o "$run/record" tb/model_record_tb.sv \
    model/cuasdac_model.sv rtl/cuasdac_cal.sv
vvp -n "$run/record" +model_params="$run/model.params" +bits="tests/cases/$stream.bits" \
    +wave="$run/model.dat"

# Compare the carriers over 16 periods after the 16 flush symbols
python3 tools/measure.py tone "$run/core.dat" --column 1 --minus 2 --freq 100e6 --start 42.5e-9 \
    --periods 16 --name carrier_mv
python3 tools/measure.py tone "$run/model.dat" --column 1 --minus 2 --freq 100e6 --start 42.5e-9 \
    --periods 16 --name carrier_model_mv
python3 tools/measure.py ratio "$run/model.dat" --column 1 --minus 2 --freq 100e6 --start 42.5e-9 \
    --periods 16 --ref-file "$run/core.dat" --ref-column 1 --ref-minus 2 --ref-freq 100e6 \
    --ref-start 42.5e-9 --ref-periods 16 --name carrier_error_db
