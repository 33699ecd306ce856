#!/usr/bin/env bash
# ============================================================================
# crossings.sh   block benches, converter and loop coefficient at the crossings
# ============================================================================
set -euo pipefail

config=benches/crossings.toml
out=${1:-build/crossings}
jobs=${JOBS:-2}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
crossings=(
    "slow_cold_high_supply  --corner slow_cold --at vdd=1.98"
    "fast_hot_low_supply    --corner fast_hot --at vdd=1.62"
    "slow_low_passives      --corner slow_low_passives"
    "fast_high_passives     --corner fast_high_passives"
)
corners=(
    "typical                --corner typical"
    "slow_cold              --corner slow_cold"
    "fast_hot               --corner fast_hot"
)

# ----------------------------------------------------------------------------
# One signoff sim call a line, each in its own folder
# ----------------------------------------------------------------------------
# signoff refuses --samples 1, so offset and gain run without mismatch, and
# --samples 0 also drops the row that sets their range, so hirange is given
# on the command line. power runs in both ranges.
run_one() {
    local condition=$1 bench=$2
    shift 2
    local folder=$out/$condition/$bench
    mkdir -p "$out/$condition"
    if signoff sim "$config" "$bench" "$@" --out "$folder" -j 1 >"$folder.log" 2>&1; then
        echo "done    $condition $bench"
    else
        echo "FAILED  $condition $bench (see $folder.log)"
        return 1
    fi
}
export -f run_one
export config out

# The power runs and the supply and temperature sweeps of the passives
# crossings are listed first because they are the longest.
{
    for line in "${crossings[@]}"; do
        read -r condition arguments <<<"$line"
        echo "$condition power $arguments --at hirange=0,1"
    done
    for condition in slow_low_passives fast_high_passives; do
        echo "${condition}_sweep loop_coefficient --corner $condition --at vdd=1.62,1.98 --at temp=-40,85"
    done
    for line in "${crossings[@]}"; do
        read -r condition arguments <<<"$line"
        for bench in ico_span loop_coefficient ico_start ota_loop icm_loop ratio; do
            echo "$condition $bench $arguments"
        done
        echo "$condition offset $arguments --samples 0 --at hirange=0"
        echo "$condition gain $arguments --samples 0 --at hirange=0"
        echo "$condition startup $arguments"
        echo "$condition converter $arguments"
    done
    for line in "${corners[@]}"; do
        read -r condition arguments <<<"$line"
        echo "$condition loop_coefficient $arguments"
    done
} | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' run_one && status=0 || status=1

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
for log in "$out"/*/*.log; do
    grep -v "^Not a sign-off" "$log" || true
done
exit $status
