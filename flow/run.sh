#!/bin/bash
# Place and route offset_search with ORFS and print its violations and worst slacks
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${WORK_HOME:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

stem=ihp-sg13g2/offset_search/base
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="${NUM_CORES:-3}")

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp

# Results of an earlier run would let make skip steps, so every run starts afresh.
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/$stem"
done

start=$(date +%s)
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "run.sh: flow wall time $(( $(date +%s) - start )) s" >&2

if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures > "$work/figures.log" 2>&1; then
  tail -n 30 "$work/figures.log" >&2
  echo "run.sh: figures.tcl failed, see $work/figures.log" >&2
  exit 1
fi

python3 "$root/flow/flow_figures.py" "$work/reports/$stem/5_route_drc.rpt" "$work/logs/$stem/figures.log"
