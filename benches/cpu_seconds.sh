#!/bin/sh
# CPU seconds, user and system, that the calling ngspice has used; its shell escape may put a shell between
pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu_seconds.sh: no ngspice among the callers" >&2; exit 1; }
awk -v tick="$(getconf CLK_TCK)" '{ printf "run cpu seconds: %.1f\n", ($14 + $15) / tick }' /proc/"$pid"/stat
