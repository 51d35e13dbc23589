#!/bin/sh
# Run a command in one of a fixed number of simulation slots shared by every bench of a run.
# Usage: slot.sh DIR COUNT COMMAND [ARG ...]; exits with the command's status.
#
# A sign-off run starts some fifty simulations at once on eight cores. Each then spent about 1.3
# times the CPU it spends alone (24 copies of one oscillator run beside one another against eight),
# so the benches' own runs wait for a slot. A slot is a lock on DIR/slotN, held by this shell while
# the command runs and released by the kernel however the command ends.
set -u
dir=$1
count=$2
shift 2
mkdir -p "$dir"
while :; do
    i=0
    while [ "$i" -lt "$count" ]; do
        exec 9>>"$dir/slot$i"
        if flock -n 9; then
            "$@" 9>&-
            exit $?
        fi
        exec 9>&-
        i=$((i + 1))
    done
    sleep 0.5
done
