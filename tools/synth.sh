#!/usr/bin/env bash
# Synthesises the logic in Yosys, fails on any latch, and prints the cell count.
set -euo pipefail
cd "$(dirname "$0")/.."
command -v yosys >/dev/null || { echo "missing tool: yosys"; exit 1; }
mkdir -p build/rtl
rm -f build/rtl/stat.txt build/rtl/fwdclk_logic.v

if ! yosys -q -l build/rtl/synth.log rtl/synth.ys; then
  tail -20 build/rtl/synth.log
  echo "synthesis failed, log in build/rtl/synth.log"
  exit 1
fi

# the select in synth.ys has already refused latches; count them again from the netlist
latches=$(grep -c -E '\$_?(a?dlatch|DLATCH)' build/rtl/fwdclk_logic.v || true)
cells=$(awk '/^ +[0-9]+ +cells$/ {print $1; exit}' build/rtl/stat.txt)
[ -n "$cells" ] || { echo "no cell count in build/rtl/stat.txt"; exit 1; }
echo "cells = $cells"
echo "latches = $latches"
[ "$latches" -eq 0 ]
