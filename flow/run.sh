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
# Antennas do not depend on the corner and are counted once.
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

python3 - "$work" "$route_metrics" <<'PY'
import json
import math
import sys

work, route_metrics = sys.argv[1:]
with open(route_metrics) as handle:
    drc = json.load(handle)["detailedroute__route__drc_errors"]
if not isinstance(drc, int) or drc < 0:
    sys.exit(f"run.sh: route DRC count {drc!r} in {route_metrics}")

figures = {}
for corner in ("slow", "fast"):
    with open(f"{work}/final_{corner}.log") as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "result":
                figures[(corner, fields[1])] = float(fields[2])

electrical = ("max_slew", "max_capacitance", "max_fanout")
needed = [(corner, name) for corner in ("slow", "fast")
          for name in ("period", "setup_slack", "hold_slack") + electrical] + [("slow", "antenna")]
missing = [f"{corner} {name}" for corner, name in needed
           if not math.isfinite(figures.get((corner, name), math.nan))]
if missing:
    sys.exit(f"run.sh: no figure for {', '.join(missing)}")

setup = min(figures[(corner, "setup_slack")] for corner in ("slow", "fast"))
hold = min(figures[(corner, "hold_slack")] for corner in ("slow", "fast"))
violations = drc + int(figures[("slow", "antenna")])
violations += sum(int(figures[(corner, name)])
                  for corner in ("slow", "fast") for name in electrical)

print(f"period_ns = {figures[('slow', 'period')]:g}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {violations}")
PY
