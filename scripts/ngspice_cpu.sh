#!/bin/sh
# Prints the CPU time (user + system, in clock ticks) that the nearest ngspice process above this
# shell has used so far, for ngspice's `shell` command in a control deck right after the circuit
# and its models are sourced: Wulk's NgspiceRunner reads the line to split each run's CPU into
# model loading and simulation (ngspice's own rusage figures are elapsed time, not CPU).
pid=$$
while [ "$pid" -gt 1 ]; do
  stat=$(cat "/proc/$pid/stat") || { echo "ngspice cpu ticks: cannot read /proc/$pid/stat"; exit 1; }
  comm=${stat#*\(}
  comm=${comm%%\)*}
  rest=${stat##*\) }
  # shellcheck disable=SC2086
  set -- $rest
  # After the command name: state, ppid, ... utime is field 14 and stime field 15 of the line.
  if [ "$comm" = "ngspice" ]; then
    echo "ngspice cpu ticks: $(( ${12} + ${13} )) per second: $(getconf CLK_TCK)"
    exit 0
  fi
  pid=$2
done
echo "ngspice cpu ticks: no ngspice process above $$"
exit 1
