#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run.sh                       stock OpenROAD flow and its routed figures
# ------------------------------------------------------------------------------------------------
set -euo pipefail

root=$PWD
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)

# flow
# Every result, log, object and report goes under WORK_HOME, so neither the tree nor the flow's
# own folder is written.
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" UNAWIN_ROOT="$root"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)
"${flow[@]}" clean_all > "$work/clean.log" 2>&1
if ! /usr/bin/time -f "flow: %e s wall, %U s user, %S s system" -o "$work/time.txt" \
     "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
cat "$work/time.txt" >&2

results=$work/results/sky130hd/unawin_digital/base
route_metrics=$work/logs/sky130hd/unawin_digital/base/5_2_route.json

# routed figures, one corner a session
# Both corners are timed on the one SPEF that the flow extracts at nominal RC, so neither carries
# an RC corner; the 5 % derate of the constraints is the only margin on the wires. Antennas do not
# depend on the corner and are counted once.
antenna=1
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  lib=$("${flow[@]}" -s "print-$key" | sed -n "s/^$key: //p")
  [ -f "$lib" ] || { echo "run.sh: no Liberty for the $corner corner" >&2; exit 1; }
  FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef CORNER_LIB=$lib \
    SDC=$root/flow/unawin_digital.sdc ANTENNA=$antenna \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/final_checks.tcl" \
    > "$work/final_$corner.log" 2>&1 || { tail -n 20 "$work/final_$corner.log" >&2; exit 1; }
  antenna=0
done

python3 "$root/flow/figures.py" "$work" "$route_metrics"

# CPU of this script and its children, as bash's times gives it
times > "$work/times.txt"
awk '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } }
     END { printf "cpu_s = %.2f\n", total }' "$work/times.txt"
