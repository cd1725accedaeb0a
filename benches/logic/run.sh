#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run.sh                       logic testbenches, reset test and frame decoding
# ------------------------------------------------------------------------------------------------
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
export PYTHONPATH="$PWD${PYTHONPATH:+:$PYTHONPATH}"

encoder=(rtl/unawin_encoder.sv)
digital=(rtl/unawin_encoder.sv rtl/unawin_histogram.sv rtl/unawin_digital.sv)
total=0

# One failure count a log, or the run stops with an error.
add_failures() {
  local log=$1 count
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
    echo "run.sh: $log holds no single failure count" >&2
    exit 1
  fi
  grep '^FAIL' "$log" >&2 || true
  total=$((total + count))
}

# encoder and reset test in Icarus
iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_unawin_encoder.vvp" \
  "${encoder[@]}" benches/logic/tb_unawin_encoder.sv
vvp -n "$work/tb_unawin_encoder.vvp" > "$work/tb_unawin_encoder.log"
add_failures "$work/tb_unawin_encoder.log"

iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_unawin_reset.vvp" \
  "${digital[@]}" benches/logic/tb_unawin_reset.sv
vvp -n "$work/tb_unawin_reset.vvp" > "$work/tb_unawin_reset.log"
add_failures "$work/tb_unawin_reset.log"

# histogram engine in Verilator
rm -f "$work/frames.txt"
verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 --top-module tb_unawin_digital \
  -Mdir "$work/tb_unawin_digital" "${digital[@]}" benches/logic/tb_unawin_digital.sv \
  > "$work/verilator.log" 2>&1 || { cat "$work/verilator.log" >&2; exit 1; }
"$work/tb_unawin_digital/Vtb_unawin_digital" +frames="$work/frames.txt" \
  > "$work/tb_unawin_digital.log"
add_failures "$work/tb_unawin_digital.log"

# shift-out decoded by the package
python3 benches/logic/decode_frames.py "$work/frames.txt" > "$work/decode_frames.log"
add_failures "$work/decode_frames.log"

echo "failures = $total"

# CPU of this script and its children, as bash's times gives it
times > "$work/times.txt"
awk '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } }
     END { printf "cpu_s = %.2f\n", total }' "$work/times.txt"
