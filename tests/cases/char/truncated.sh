#!/bin/sh
# Stand-in simulator: log cut before its closing lines, normal exit

here=$(dirname "$0")
log=run.log
while [ $# -gt 0 ]; do
    if [ "$1" = -o ]; then
        log=$2
        shift
    fi
    shift
done

sed '/Total elapsed time/,$d' "$here/complete.log" > "$log"
