#!/bin/bash
# Comparator offset over mismatch seeds
set -euo pipefail

bench_dir=$(cd "$(dirname "$0")" && pwd)
cell_dir=$(cd "$bench_dir/../cells" && pwd)
# read the run folder and the seed range
run_dir=${1:-/tmp/cuasdac_comp_offset}
first=${2:-1}
last=${3:-30}
mkdir -p "$run_dir"

# write one deck per seed with the cell path made absolute
run_seed() {
    local seed=$1
    sed -e "s/^\.option seed=.*/.option seed=$seed/" \
        -e "s|\.\./cells/|$cell_dir/|" \
        "$bench_dir/comp_offset.sp" > "$run_dir/offset_$seed.sp"
    ngspice -b "$run_dir/offset_$seed.sp" > "$run_dir/offset_$seed.log" 2>&1 || true
    local value failed
    value=$(sed -n 's/^offset_mv = //p' "$run_dir/offset_$seed.log")
    failed=$(sed -n 's/^range_failed = //p' "$run_dir/offset_$seed.log")
    if [ -z "$value" ] || [ "$failed" != "0" ]; then
        echo "seed $seed failed, see $run_dir/offset_$seed.log"
        echo "$seed nan" > "$run_dir/offset_$seed.txt"
    else
        echo "seed $seed offset_mv = $value"
        echo "$seed $value" > "$run_dir/offset_$seed.txt"
    fi
}

# run the seeds in pairs
seed=$first
while [ "$seed" -le "$last" ]; do
    run_seed "$seed" &
    if [ $((seed + 1)) -le "$last" ]; then
        run_seed $((seed + 1)) &
    fi
    wait
    seed=$((seed + 2))
done

# summarise
cat $(seq -f "$run_dir/offset_%g.txt" "$first" "$last") | python3 -c '
import math, sys
values = [float(line.split()[1]) for line in sys.stdin]
good = [v for v in values if not math.isnan(v)]
count = len(good)
mean = sum(good) / count
sigma = math.sqrt(sum((v - mean) ** 2 for v in good) / (count - 1))
print("samples = %d" % count)
print("failed_samples = %d" % (len(values) - count))
print("offset_mean_mv = %.4f" % mean)
print("offset_sigma_mv = %.4f" % sigma)
print("offset_3sigma_mv = %.4f" % (3 * sigma))
print("offset_max_abs_mv = %.4f" % max(abs(v) for v in good))
'
