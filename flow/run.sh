#!/usr/bin/env bash
# Runs the logic through the stock OpenROAD flow for asap7, then times the routed block at the slow and
# fast corner, one corner loaded at a time. usage: flow/run.sh WORK_FOLDER [CORES]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
cores=${2:-1}
: "${FLOW_HOME:?FLOW_HOME is not set}"
command -v openroad >/dev/null || { echo "missing tool: openroad"; exit 1; }
command -v yosys >/dev/null || { echo "missing tool: yosys"; exit 1; }

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")
"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, log in $work/flow.log"; exit 1; }

results="$work/results/asap7/fwdclk_logic/base"
logs="$work/logs/asap7/fwdclk_logic/base"
[ -f "$results/6_final.odb" ] && [ -f "$results/6_final.spef" ] || { echo "flow left no routed database"; exit 1; }

# detailed routing's last count of violations
grep -h "Number of violations" "$logs/5_2_route.log" | tail -1 | sed -E 's/^.*= *([0-9]+)\.?$/route_violations = \1/'

for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$libs" ] || { echo "no Liberty files for the $corner corner"; exit 1; }
  FWDCLK_CORNER=$corner FWDCLK_LIBS="$libs" FWDCLK_RESULTS="$results" FWDCLK_SDC="$root/flow/fwdclk_logic.sdc" \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log"; echo "timing at the $corner corner failed"; exit 1; }
  # a constraint that matches nothing leaves its paths at the default, so it fails here
  if grep -v "STA-1212" "$work/sta_$corner.log" | grep -E "^\[(WARNING|ERROR) STA"; then
    echo "the constraints do not read cleanly at the $corner corner"; exit 1
  fi
  grep -E "^(corner|[a-z_]+_(ps|registers)) = " "$work/sta_$corner.log"
done
