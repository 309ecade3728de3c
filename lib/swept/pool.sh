#!/bin/sh
# The ngspice pool behind runner.tcl (one concern: running deck folders and
# never outliving the SWEPT process that asked for them).
#
#   setsid sh pool.sh ENGINE LIST JOBS LIMIT [SSHLOGINFILE]
#
# ENGINE is local (xargs -P JOBS) or parallel (GNU parallel -j JOBS, with
# --sshloginfile when given).  LIST names one run folder per line.  Each deck
# runs as `ngspice -b` under a wall-clock limit of LIMIT seconds (`timeout -v`
# writes "sending signal" to timeout.log in the run folder when it is hit)
# and one line "status folder" is printed on stdout as each ends.
#
# runner.tcl starts this under setsid, so this shell leads a process group
# of its own holding xargs/parallel and every ngspice; a Ctrl-C at the
# terminal reaches SWEPT, not the pool.  Our stdin is a pipe from SWEPT: a
# line on it ("stop") is SWEPT stopping the pool itself; end of file without
# a line means the SWEPT process ended (interrupted, killed, crashed).  Either
# way the whole group is stopped; in the second case this shell also removes
# the run folders and says what happened, as SWEPT no longer can.
engine=$1 list=$2 jobs=$3 limit=$4 hosts=${5:-}
run='cd "$1" && timeout -v --foreground -k 5 "$0" ngspice -b -o ngspice.log deck.sp >/dev/null 2>timeout.log; echo "$? $1"'

exec 3<&0
case $engine in
    local)
        xargs -a "$list" -d '\n' -n 1 -P "$jobs" sh -c "$run" "$limit" </dev/null 3<&- &
        ;;
    parallel)
        set -- parallel --will-cite -j "$jobs"
        [ -n "$hosts" ] && set -- "$@" --sshloginfile "$hosts"
        "$@" "sh -c '$run' $limit {}" :::: "$list" </dev/null 3<&- &
        ;;
    *)
        echo "pool.sh: unknown engine $engine" >&2
        exit 2
        ;;
esac
worker=$!

# The watcher: waits on the pipe from SWEPT.
{
    trap '' INT TERM HUP
    if read -r _; then owner_gone=0; else owner_gone=1; fi
    kill -TERM 0 2>/dev/null
    # Give ngspice a moment to leave on TERM, then KILL any left in the group.
    n=0
    while [ $n -lt 20 ] && pgrep -g $$ -x ngspice >/dev/null; do
        sleep 0.1
        n=$((n + 1))
    done
    pkill -KILL -g $$ -x ngspice 2>/dev/null
    if [ $owner_gone = 1 ]; then
        n=0
        while IFS= read -r d; do
            [ -d "$d" ] && n=$((n + 1))
        done < "$list"
        xargs -a "$list" -d '\n' rm -rf
        rm -f "$list"
        echo "SWEPT: interrupted: the SWEPT process ended while its ngspice pool ran;" \
             "stopped the pool and removed the $n run folders left" >&2
    fi
} <&3 >/dev/null &
watcher=$!
exec 3<&-

wait $worker
rc=$?
kill -KILL $watcher 2>/dev/null
exit $rc
