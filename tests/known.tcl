# Known misses of the project's own tests

# Names of the cases that signoff/pending lists as tests:NAME rows
proc listed_misses {root} {
    set names {}
    set channel [open [file join $root signoff pending]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)} $line -> name]} { lappend names $name }
    }
    close $channel
    return $names
}

# Count and print one outcome; a listed miss that fails does not fail the run,
# and one that passes does, so that its row is removed
proc settle {name held problem} {
    global passed failed listed known
    if {$held} {
        incr passed
        if {$name in $known} {
            incr failed
            puts [format "%-28s PASS, but listed in signoff/pending: remove the row tests:%s" $name $name]
        } else {
            puts [format "%-28s PASS" $name]
        }
    } elseif {$name in $known} {
        incr listed
        puts [format "%-28s FAIL (listed miss) %s" $name $problem]
    } else {
        incr failed
        puts [format "%-28s FAIL %s" $name $problem]
    }
    flush stdout
}
