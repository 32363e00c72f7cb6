# Proving bench counts

# schedule of the proving decks, one flip-flop each
set edges_expected 153
set held_expected 128
set changes_least 18
set columns {xff.s xff.r q}

proc fail {message} {
    puts stderr "proving: $message"
    exit 1
}

source [file join [file dirname [info script]] waveform.tcl]

# Crossings of a level and the lowest value of a column inside windows
proc crossings {rows index level windows} {
    set count 0
    set lowest ""
    foreach window $windows {
        lassign $window from to
        set side ""
        for {set at [locate $rows $from]} {$at < [llength $rows]} {incr at} {
            if {[lindex $rows $at 0] >= $to} break
            set value [lindex $rows $at $index]
            if {$lowest eq "" || $value < $lowest} { set lowest $value }
            set now [expr {$value >= $level}]
            if {$side ne "" && $now != $side} { incr count }
            set side $now
        }
    }
    return [list $count $lowest]
}

# Run only when called, so tests can load the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Find the run's waveform and supply
    lassign [run_inputs proving.dat] file vdd
    set half [expr {$vdd / 2.0}]

    lassign [load $file] names rows
    foreach name [concat clk d $columns] {
        if {[lsearch -exact $names $name] < 0} { fail "$file has no column $name" }
    }
    set clock [lsearch -exact $names clk]
    set data [lsearch -exact $names d]

    # Find the clock edges and the data at each
    set edges [rising $rows $clock $half]
    if {[llength $edges] != $edges_expected} {
        fail "[llength $edges] clock edges, the deck gives $edges_expected"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set values {}
    foreach edge $edges {
        lappend values [expr {[sample $rows $data $edge] >= $half}]
    }

    # Sort the edges: held after the first change of D, or a change
    set windows {}
    set changes 0
    set changed 0
    for {set index 1} {$index < [llength $edges]} {incr index} {
        if {[lindex $values $index] != [lindex $values $index-1]} {
            incr changes
            set changed 1
        } elseif {$changed} {
            set edge [lindex $edges $index]
            lappend windows [list [expr {$edge - $period / 4}] [expr {$edge + 3 * $period / 4}]]
        }
    }
    if {[llength $windows] != $held_expected} {
        fail "[llength $windows] held cycles, the deck gives $held_expected"
    }
    if {$changes < $changes_least} {
        fail "D changes at $changes edges, the deck gives at least $changes_least"
    }

    # Count crossings on S and R while D is held, and wrong Q after every edge
    lassign $columns s r q
    lassign [crossings $rows [lsearch -exact $names $s] $half $windows] s_count s_lowest
    lassign [crossings $rows [lsearch -exact $names $r] $half $windows] r_count r_lowest
    set errors 0
    set column [lsearch -exact $names $q]
    foreach edge $edges value $values {
        set level [sample $rows $column [expr {$edge + 0.95 * $period}]]
        if {abs($level - $value * $vdd) > 0.1 * $vdd} { incr errors }
    }
    puts "held_crossings = [expr {$s_count + $r_count}]"
    puts "held_lowest_v = [format %.4f [expr {min($s_lowest, $r_lowest)}]]"
    puts "capture_errors = $errors"
    puts "held_cycles = [llength $windows]"
    puts "data_changes = $changes"
}
