#!/bin/sh
# Prints the CPU time that the ngspice process running this script has used so far, for the CI record.
# A deck calls it last, through ngspice's shell command: shell sh $ROOT/bench/cpu_time.sh
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(cut -d ' ' -f 4 "/proc/$pid/stat")
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    # Fields 14 and 15 of /proc/PID/stat are user and system time in clock ticks.
    awk -v ticks="$(getconf CLK_TCK)" '{ printf "\nngspice CPU time: %.1f s\n", ($14 + $15) / ticks }' "/proc/$pid/stat"
    exit 0
  fi
done
echo "cpu_time.sh: no ngspice process above this script" >&2
exit 1
