#!/bin/sh
# Run a command in one of a fixed number of simulation slots shared by every bench of a run.
# Usage: slot.sh DIR COUNT CLASS COMMAND [ARG ...]; CLASS is first or later; exits with the
# command's status.
#
# A sign-off run starts several dozen simulations at once on eight cores, and 24 copies of one
# oscillator run beside one another each took 1.29 times the CPU of eight, so the benches' own runs
# wait for a slot. A slot is a lock on DIR/slotN, held by this shell while the command runs and
# released by the kernel however the command ends. A later run takes a slot only while no first
# run waits; a first run marks itself in DIR/waiting while it waits, and a mark whose process has
# gone is cleared by whoever finds it.
#
# A later run yields so for SKILO_SLOT_YIELD seconds at most (300 unless set), and then takes any
# free slot. Without that bound, first runs that came one after another kept every
# later run out of the slots: on a slower machine (run ci25) the oscillator bench's runs waited from
# the start of the sign-off run and the bandwidth bench ran out of its time.
#
# First runs take the slots in the order they asked: a first run's mark holds the time it asked, and
# it takes a free slot only while no live mark is older than its own (a mark still being written, with
# no time in it yet, is passed over). When every waiting run polled for a free slot by chance, one run
# of the loop bench's transistor pair waited 7.6 minutes while runs that asked after it took slot after
# slot (run ci27). A later run that has yielded long enough takes a free slot outside that order.
set -u
dir=$1
count=$2
class=$3
shift 3
case $class in
    first | later) ;;
    *) echo "slot: the class must be first or later, not '$class'" >&2; exit 2 ;;
esac
yield=${SKILO_SLOT_YIELD:-300}
case $yield in
    '' | *[!0-9]*) echo "slot: SKILO_SLOT_YIELD must be a count of seconds, not '$yield'" >&2; exit 2 ;;
esac
mkdir -p "$dir/waiting"

mark=$dir/waiting/$$
asked=$(date +%s%N)
if [ "$class" = first ]; then
    echo "$asked" > "$mark"
    trap 'rm -f "$mark"' EXIT
    trap 'exit 143' HUP INT TERM
fi

# whether a live first run waits ahead of this one: for a later run any, for a first run one that
# asked before it (by the time of asking, then by process number). A mark whose process has gone is
# cleared.
waitingAhead() {
    for entry in "$dir"/waiting/*; do
        [ -e "$entry" ] || continue
        pid=${entry##*/}
        [ "$pid" = $$ ] && continue
        if ! kill -0 "$pid" 2>/dev/null; then
            rm -f "$entry"
            continue
        fi
        [ "$class" = later ] && return 0
        other=
        read -r other 2>/dev/null < "$entry"
        case $other in
            '' | *[!0-9]*) continue ;;
        esac
        if [ "$other" -lt "$asked" ] || { [ "$other" -eq "$asked" ] && [ "$pid" -lt $$ ]; }; then
            return 0
        fi
    done
    return 1
}

# a later run that has yielded for long enough takes any free slot
started=${asked%?????????}
patient() {
    [ $(($(date +%s) - started)) -lt "$yield" ]
}

while :; do
    if ! waitingAhead || { [ "$class" = later ] && ! patient; }; then
        i=0
        while [ "$i" -lt "$count" ]; do
            exec 9>>"$dir/slot$i"
            if flock -n 9; then
                rm -f "$mark"
                "$@" 9>&-
                exit $?
            fi
            exec 9>&-
            i=$((i + 1))
        done
    fi
    sleep 0.5
done
