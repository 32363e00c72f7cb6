#!/bin/sh
# Stand-in simulator: whole log, normal exit

here=$(dirname "$0")
log=run.log
while [ $# -gt 0 ]; do
    if [ "$1" = -o ]; then
        log=$2
        shift
    fi
    shift
done

cp "$here/complete.log" "$log"
