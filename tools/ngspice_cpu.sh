#!/bin/sh
# Prints the CPU time (user and system, in seconds) of the ngspice run that called it through its
# control block's `shell`, as "cpu_s = N": the first ngspice among the caller's ancestors.
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
        echo "cpu_s = $(ps -o times= -p "$pid" | tr -d ' ')"
        exit 0
    fi
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "error: ngspice_cpu.sh found no ngspice above it" >&2
exit 1
