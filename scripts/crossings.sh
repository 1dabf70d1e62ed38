#!/bin/bash
# Shortest benches at the crossings of the specification's ranges, once, outside CI
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossings/tulvga_crossings.toml
out=build/crossings
jobs=${JOBS:-4}
mkdir -p "$out"
status=0

run() {
    local name=$1
    shift
    echo "== $name: signoff sim $config $*" | tee "$out/$name.log"
    signoff sim "$config" "$@" -j "$jobs" --out "$out/$name" 2>&1 | tee -a "$out/$name.log" || status=1
}

for corner in ss_bcs_hot ff_wcs_cold ff_low_hot sf fs; do
    run "$corner" ac stability dac power thd cmfb_amp_ac --corner "$corner"
done
run tt_supply ac stability thd --corner tt --at vdd=1.08,1.32
run thd_codes thd --corner ss_cold --at gain_code=0,7
run thd_mismatch thd --corner ss_cold --samples 20

exit $status
