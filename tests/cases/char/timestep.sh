#!/bin/sh
# Stand-in simulator: whole log with a timestep failure, normal exit

here=$(dirname "$0")
log=run.log
while [ $# -gt 0 ]; do
    if [ "$1" = -o ]; then
        log=$2
        shift
    fi
    shift
done

sed '/^No. of Data Rows/a\
doAnalyses: TRAN:  Timestep too small; time = 1.87233e-08, timestep = 2.05e-22: trouble with node "x1.r"' "$here/complete.log" > "$log"
