#!/bin/bash
# Calibration logic testbench and reset test in Icarus, from source, with their figures
set -uo pipefail
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/logic}
strict=0
[ "${1:-}" = "--strict" ] && strict=1
status=0

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic: $tool is not on PATH" >&2
        exit 1
    fi
done
mkdir -p "$out" || exit 1

# run NAME TOP FIGURE SOURCE...
run() {
    local name=$1 top=$2 figure=$3
    shift 3

    if ! iverilog -g2012 -o "$out/$name.vvp" -s "$top" "$@"; then
        echo "logic: $name did not compile" >&2
        status=1
        return
    fi

    timeout 600 vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    local code=$?
    cat "$out/$name.log"
    if [ "$code" -ne 0 ]; then
        echo "logic: $name stopped with exit code $code" >&2
        status=1
        return
    fi

    # exactly one figure line, or the run is void
    local lines
    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$name.log")
    if [ "$lines" -ne 1 ]; then
        echo "logic: $name printed $lines lines of $figure" >&2
        status=1
        return
    fi
    if [ "$strict" -eq 1 ] && ! grep -q "^$figure = 0\$" "$out/$name.log"; then
        status=1
    fi
}

run offset_search_tb offset_search_tb failures \
    tests/logic/offset_search_tb.sv rtl/offset_search.sv model/tulvga_model.sv
run offset_search_reset_tb offset_search_reset_tb unknown_outputs \
    tests/logic/offset_search_reset_tb.sv rtl/offset_search.sv

exit $status
