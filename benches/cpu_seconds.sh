#!/bin/sh
# ------------------------------------------------------------------------------------------------
# cpu_seconds.sh               CPU seconds of the calling ngspice
# ------------------------------------------------------------------------------------------------
# ngspice's shell command runs this under sh -c, so the simulator is a parent, not always the
# direct one. An Error line voids the run in signoff, as a missing figure must.

pid=$$
while [ "$pid" -gt 1 ]; do
  stat=$(cat "/proc/$pid/stat") || break

  # fields after the command name: 3 state, 4 ppid, 14 utime, 15 stime
  set -- ${stat##*) }
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    echo "cpu_s = $(awk -v ticks="$(getconf CLK_TCK)" -v user="${12}" -v kernel="${13}" \
      'BEGIN { printf "%.2f", (user + kernel) / ticks }')"
    exit 0
  fi
  pid=$2
done
echo "Error: cpu_seconds.sh: no ngspice among the parents of process $$"
exit 1
