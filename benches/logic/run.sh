#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run.sh                       encoder testbench and reset test in Icarus
# ------------------------------------------------------------------------------------------------
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
total=0

for bench in tb_unawin_encoder tb_unawin_reset; do
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" rtl/unawin_encoder.sv "benches/logic/$bench.sv"
  vvp -n "$work/$bench.vvp" > "$work/$bench.log"
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$bench.log")
  if [ -z "$count" ]; then
    echo "run.sh: $bench printed no failure count" >&2
    exit 1
  fi
  grep '^FAIL' "$work/$bench.log" >&2 || true
  total=$((total + count))
done

echo "failures = $total"
