#!/bin/sh
# Runs a command while it holds one of as many lock files in DIR as the machine has cores.
# usage: [TSENSE_SLOTS=N] slot.sh DIR COMMAND [ARG...]
#
# Every whole-sensor ngspice process of every bench takes a slot, so that all
# benches together never run more of them than there are cores. Without it,
# signoff's eight benches at a time started about 35 processes on 8 cores.

if [ $# -lt 2 ]; then
    echo "slot.sh: usage: slot.sh DIR COMMAND [ARG...]" >&2
    exit 2
fi
dir=$1
shift
command -v flock >/dev/null || { echo "slot.sh: flock (util-linux) is not installed" >&2; exit 127; }

# SLOT COUNT
# TSENSE_SLOTS, or the cores that this process may run on. signoff sets
# OMP_NUM_THREADS=1 for its runs, which nproc would take as the count.
if [ -n "${TSENSE_SLOTS:-}" ]; then
    case $TSENSE_SLOTS in
        *[!0-9]* | 0*) echo "slot.sh: TSENSE_SLOTS must be a count of at least 1, got \"$TSENSE_SLOTS\"" >&2; exit 2 ;;
    esac
    cores=$TSENSE_SLOTS
else
    cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc) || { echo "slot.sh: nproc gave no core count" >&2; exit 127; }
fi
mkdir -p "$dir" || { echo "slot.sh: cannot make $dir" >&2; exit 2; }

# WAIT FOR A FREE SLOT
# Waiting processes queue on one lock, so that only the first of them looks
# for a free slot. The slot's lock stays on descriptor 9, which the command
# inherits, until both end.
exec 8>>"$dir/queue" || { echo "slot.sh: cannot open $dir/queue" >&2; exit 2; }
flock 8 || { echo "slot.sh: cannot lock $dir/queue" >&2; exit 2; }
while :; do
    slot=0
    while [ "$slot" -lt "$cores" ]; do
        exec 9>>"$dir/slot$slot" || { echo "slot.sh: cannot open $dir/slot$slot" >&2; exit 2; }
        if flock -n 9; then
            exec 8>&-
            "$@"
            exit $?
        fi
        exec 9>&-
        slot=$((slot + 1))
    done
    sleep 0.5
done
