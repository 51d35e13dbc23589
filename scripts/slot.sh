#!/bin/sh
# Run a command in one of a fixed number of simulation slots shared by every bench of a run.
# Usage: slot.sh DIR COUNT CLASS COMMAND [ARG ...]; CLASS is first or later; exits with the
# command's status.
#
# A sign-off run starts several dozen simulations at once on eight cores, and 16 copies of one
# oscillator run beside one another each took 1.3 times the CPU of eight, so the benches' own runs
# wait for a slot. A slot is a lock on DIR/slotN, held by this shell while the command runs and
# released by the kernel however the command ends. A later run takes a slot only while no first
# run waits; a first run marks itself in DIR/waiting while it waits, and a mark whose process has
# gone is cleared by whoever finds it.
#
# Runs that take no slot (the sign-off tool's own decks, the settling run, the flow) load the cores
# too, so a run also waits while SKILO_SLOT_LOAD or more other processes are runnable (procs_running
# in SKILO_SLOT_STAT, /proc/stat unless set): by default the count of online cores, and 0 for no
# limit. One run at a time looks, under DIR/gate, and near the limit it keeps the gate for 0.3 s
# after it starts, so that the next one counts it.
set -u
dir=$1
count=$2
class=$3
shift 3
case $class in
    first | later) ;;
    *) echo "slot: the class must be first or later, not '$class'" >&2; exit 2 ;;
esac
limit=${SKILO_SLOT_LOAD:-$(getconf _NPROCESSORS_ONLN)}
stat=${SKILO_SLOT_STAT:-/proc/stat}
case $limit in
    '' | *[!0-9]*) echo "slot: SKILO_SLOT_LOAD must be a count, not '$limit'" >&2; exit 2 ;;
esac
mkdir -p "$dir/waiting"

mark=$dir/waiting/$$
if [ "$class" = first ]; then
    : > "$mark"
    trap 'rm -f "$mark"' EXIT
    trap 'exit 143' HUP INT TERM
fi

firstWaiting() {
    for entry in "$dir"/waiting/*; do
        [ -e "$entry" ] || continue
        if kill -0 "${entry##*/}" 2>/dev/null; then
            return 0
        fi
        rm -f "$entry"
    done
    return 1
}

# runnable processes other than the one that reads the count
others() {
    while read -r key value rest; do
        if [ "$key" = procs_running ]; then
            echo $((value - 1))
            return 0
        fi
    done < "$stat"
    return 1
}

running=0
loadAllows() {
    [ "$limit" -eq 0 ] && return 0
    if ! running=$(others); then
        echo "slot: $stat has no procs_running line" >&2
        exit 2
    fi
    [ "$running" -lt "$limit" ]
}

exec 8>>"$dir/gate"
while :; do
    flock 8
    if { [ "$class" = first ] || ! firstWaiting; } && loadAllows; then
        i=0
        while [ "$i" -lt "$count" ]; do
            exec 9>>"$dir/slot$i"
            if flock -n 9; then
                rm -f "$mark"
                "$@" 8>&- 9>&- &
                child=$!
                trap 'kill "$child" 2>/dev/null' HUP INT TERM
                [ "$limit" -eq 0 ] || [ $((running + 3)) -lt "$limit" ] || sleep 0.3
                flock -u 8
                # a signal ends the wait early; the command's own status comes from the next
                while :; do
                    wait "$child"
                    status=$?
                    kill -0 "$child" 2>/dev/null || exit $status
                done
            fi
            exec 9>&-
            i=$((i + 1))
        done
    fi
    flock -u 8
    sleep 0.5
done
