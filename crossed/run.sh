#!/bin/sh
set -u
cd "$(dirname "$0")/.."

out=build/crossed
rm -rf "$out"
mkdir -p "$out"

crossed="ss_hot_low ff_cold_high ff_hot_low sf_cold sf_hot fs_cold fs_hot"
locked="typical slow_cold fast_hot"

# longest first, so that the three slots stay full
{
    for bench in settling mdac_offset subadc_thresholds stb caps ota_gain comp_noise sarcomp_offset sardac_bbm startup; do
        for corner in $crossed; do
            echo "$bench $corner $bench"
        done
    done
    for corner in $crossed $locked; do
        echo "startup $corner startup_ramp_1ms --at tramp=1e-3"
    done
} > "$out/jobs"

# three runs at a time; a failed run stays in the table and is never retried
xargs -P 3 -L 1 sh -c '
    bench=$0 corner=$1 label=$2
    shift 2
    signoff sim crossed/crossed.toml "$bench" --corner "$corner" --schematic --samples 0 -j 1 \
        --out "build/crossed/$label.$corner" "$@" > "build/crossed/$label.$corner.log" 2>&1
' < "$out/jobs"

python3 crossed/table.py "$out" > doc/crossed_corners.rst
