#!/bin/sh
# Raises the scheduling priority of the ngspice process that runs this script through its shell command.
# The wakeup bench is the longest run of CI, and signoff starts every run at once; at the default priority
# it would get a small share of a core while the many shorter runs beside it are alive, and end long after
# them. Priority changes only when the run ends, never what it computes. Without the privilege to raise it
# (renice needs root), the run goes on at the default priority, and says so.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(cut -d ' ' -f 4 "/proc/$pid/stat")
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    if renice -n -10 -p "$pid" >/dev/null 2>&1; then
      echo "raise_priority.sh: ngspice now runs at nice -10"
    else
      echo "raise_priority.sh: no privilege to raise the priority; ngspice runs at its default"
    fi
    exit 0
  fi
done
echo "raise_priority.sh: no ngspice process above this script" >&2
exit 1
