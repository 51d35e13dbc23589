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
set -u
dir=$1
count=$2
class=$3
shift 3
case $class in
    first | later) ;;
    *) echo "slot: the class must be first or later, not '$class'" >&2; exit 2 ;;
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

while :; do
    if [ "$class" = first ] || ! firstWaiting; then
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
