#!/usr/bin/env tclsh
# Setup and hold of one cell at one corner from two characterisation runs, side by side
#
#   tclsh char/agreement.tcl CELL BEFORE.lib AFTER.lib SEARCHES
#
# SEARCHES is the searches.txt that the run behind AFTER.lib left in its work
# folder (build/char/CORNER/CELL/constraint/); it gives each table point's
# resolution, the bracket width over 2^7, and the runs after the bracket ends.
# A point agrees when the two values lie within 3 ps of each other, or within
# the resolution where that is coarser, give or take 0.001 ps for the rounding
# of the Liberty's six significant digits. The table goes to standard output as
# Markdown; a missing or unreadable input stops with a message.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char liberty_read.tcl]

namespace eval agreement {
    # Liberty table of each test: timing type and table group
    variable tables {
        setup_rise {setup_rising rise_constraint}
        setup_fall {setup_rising fall_constraint}
        hold_rise  {hold_rising rise_constraint}
        hold_fall  {hold_rising fall_constraint}
    }
    # least bound in ns
    variable least 0.003
    # Liberty values carry six significant digits, so a difference may exceed its bound by this
    variable rounding 1e-6
}

proc agreement::stop {message} {
    puts stderr "agreement: $message"
    exit 1
}

# The 3 by 3 values of each test, with the D and CLK slews of the rows and columns
proc agreement::constraints {file cell} {
    variable tables
    if {[catch {libread::cell [libread::load $file $cell] $cell} group]} { error "$file: $group" }
    set pins [libread::find $group pin D]
    if {[llength $pins] != 1} { error "$file: no pin D of $cell" }
    set found {}
    foreach timing [libread::find [lindex $pins 0] timing] {
        set type [libread::attr $timing timing_type]
        dict for {test place} $tables {
            lassign $place wanted kind
            if {$type ne $wanted} continue
            set groups [libread::find $timing $kind]
            if {[llength $groups] != 1} { error "$file: $wanted has [llength $groups] $kind tables" }
            if {[catch {libread::table [lindex $groups 0]} table]} { error "$file: $table" }
            if {[llength [dict get $table values]] != 9} { error "$file: $test is not 3 by 3" }
            dict set found $test $table
        }
    }
    dict for {test place} $tables {
        if {![dict exists $found $test]} { error "$file: no $test table" }
    }
    return $found
}

# Resolution and runs of each search, by {i j test}
proc agreement::searches {file} {
    if {![file readable $file]} { error "no search record $file" }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {
            set key [lindex $line 0]
            set fields [lrange $line 1 end]
            if {[llength $key] != 3 || [llength $fields] % 2} { error "not a search" }
            lassign $key i j test
            set resolution [dict get $fields resolution]
            set steps [dict get $fields steps]
            if {![string is double -strict $resolution] || $resolution <= 0 || ![string is integer -strict $steps]} {
                error "resolution $resolution, steps $steps"
            }
            dict set found $key [list $resolution $steps]
        } problem]} {
            error "$file line $number: $problem"
        }
    }
    return $found
}

# Markdown rows and the count of points that agree
proc agreement::table {before after searches} {
    variable tables
    variable least
    variable rounding
    set rows {}
    set agree 0
    set total 0
    set runs {}
    dict for {test place} $tables {
        set old [dict get $before $test]
        set new [dict get $after $test]
        foreach index {index_1 index_2} {
            if {[dict get $old $index] ne [dict get $new $index]} { error "$test: the two runs have other $index slews" }
        }
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                set key [list $i $j $test]
                if {![dict exists $searches $key]} { error "no search record of $test at ($i, $j)" }
                lassign [dict get $searches $key] resolution steps
                set k [expr {3 * $i + $j}]
                set was [lindex [dict get $old values] $k]
                set now [lindex [dict get $new values] $k]
                set difference [expr {$now - $was}]
                set bound [expr {max($least, $resolution)}]
                set within [expr {abs($difference) <= $bound + $rounding}]
                incr agree $within
                incr total
                lappend runs [expr {$steps + 2}]
                lappend rows [format "| %s | %s | %s | %.1f | %.1f | %+.1f | %.1f | %s | %d |" $test \
                    [lindex [dict get $old index_1] $i] [lindex [dict get $old index_2] $j] \
                    [expr {$was * 1000}] [expr {$now * 1000}] [expr {$difference * 1000}] \
                    [expr {$resolution * 1000}] [expr {$within ? "yes" : "no"}] [expr {$steps + 2}]]
            }
        }
    }
    return [list $rows $agree $total $runs]
}

proc agreement::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh char/agreement.tcl CELL BEFORE.lib AFTER.lib SEARCHES"
        exit 2
    }
    lassign $arguments cell old new record
    if {[catch {
        set before [constraints $old $cell]
        set after [constraints $new $cell]
        set searches [searches $record]
        lassign [table $before $after $searches] rows agree total runs
    } problem]} {
        stop $problem
    }
    set mean [expr {double([tcl::mathop::+ {*}$runs]) / [llength $runs]}]
    puts "| Test | D slew (ns) | CLK slew (ns) | Before (ps) | After (ps) | Difference (ps) | Resolution (ps) | Within | Runs |"
    puts "|---|---|---|---|---|---|---|---|---|"
    puts [join $rows \n]
    puts ""
    puts [format "Runs per search: %.2f on average, %d at the least, %d at the most." $mean \
        [tcl::mathfunc::min {*}$runs] [tcl::mathfunc::max {*}$runs]]
    puts ""
    puts "$agree of $total points agree."
}

if {[info script] eq $::argv0} {
    agreement::main $::argv
}
