#!/bin/sh
# transmit figures
set -eu
run=${SIGNOFF_DIR:?}
normal="--freq 100e6 --start 42.5e-9 --periods 32"
mixing="--freq 300e6 --start 367.5e-9 --periods 96"

# carrier and mixing tone
python3 tools/measure.py tone "$run/transmit.dat" --column 1 --minus 2 $normal --name carrier_mv
python3 tools/measure.py ratio "$run/transmit.dat" --column 1 --minus 2 $mixing \
    --ref-freq 100e6 --ref-start 42.5e-9 --ref-periods 32 --name mixing_delta_db

# power in mixing mode, in all and by supply
window="--source-current --start 367.5e-9 --stop 687.5e-9"
python3 tools/measure.py power "$run/power.dat" $window --name power_mw
for supply in vdd vrefp vrefn; do
    python3 tools/measure.py power "$run/power_$supply.dat" $window --name "power_${supply}_mw"
done
