#!/bin/sh
# whole macro figures
set -eu
run=${SIGNOFF_DIR:?}

# read the windows that the deck placed after cal_done
if [ ! -s "$run/windows.txt" ]; then
    echo "error: the deck wrote no windows.txt" >&2
    exit 1
fi
set -- $(cat "$run/windows.txt")
if [ $# -ne 3 ]; then
    echo "error: windows.txt holds '$*', expected three numbers" >&2
    exit 1
fi
normal_start=$1
mixing_start=$2
late=$3
if [ "$late" != "0" ]; then
    echo "error: calibration ended too late for the carrier window before the mode change" >&2
    exit 1
fi
echo "normal window from $normal_start s, mixing window from $mixing_start s"

# carrier after calibration and the mixing tone against it
normal="--freq 100e6 --start $normal_start --periods 16"
python3 tools/measure.py tone "$run/whole.dat" --column 1 --minus 2 $normal --name carrier_mv
python3 tools/measure.py ratio "$run/whole.dat" --column 1 --minus 2 --freq 300e6 --start "$mixing_start" \
    --periods 48 --ref-freq 100e6 --ref-start "$normal_start" --ref-periods 16 --name mixing_delta_db

# power in mixing mode, in all and by supply
mixing_stop=$(python3 -c "print($mixing_start + 160e-9)")
window="--source-current --start $mixing_start --stop $mixing_stop"
python3 tools/measure.py power "$run/power.dat" $window --name power_mw
for supply in vdd vrefp vrefn; do
    python3 tools/measure.py power "$run/power_$supply.dat" $window --name "power_${supply}_mw"
done

# deepest dip of the core's reference, in each mode
normal_stop=$(python3 -c "print($normal_start + 160e-9)")
python3 tools/measure.py dip "$run/reference.dat" --column 1 --minus 2 --start "$normal_start" \
    --stop "$normal_stop" --name reference_dip_normal_mv
python3 tools/measure.py dip "$run/reference.dat" --column 1 --minus 2 --start "$mixing_start" \
    --stop "$mixing_stop" --name reference_dip_mixing_mv
