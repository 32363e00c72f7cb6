# Proving bench counts

# schedule of benches/proving.sp
set edges_expected 153
set held_expected 128
set changes_least 18
set cells {saff ddsaff}
set columns {saff {xsaff.s xsaff.r q_saff} ddsaff {xdd.s xdd.r q_dd}}

proc fail {message} {
    puts stderr "proving: $message"
    exit 1
}

# Read the waveform table that the deck writes with wrdata
proc load {file} {
    if {![file isfile $file]} { fail "no waveform file $file" }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 3} { fail "$file holds [llength $lines] lines" }
    set names {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        regsub {^v\((.*)\)$} [string tolower $word] {\1} word
        lappend names $word
    }
    if {[lindex $names 0] ne "time"} { fail "$file: the first column is [lindex $names 0], not time" }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$file line $number: [llength $values] values for [llength $names] columns"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "$file line $number: \"$value\" is not a number"
            }
        }
        lappend rows $values
    }
    return [list $names $rows]
}

# Times at which a column rises through a level, interpolated
proc rising {rows index level} {
    set times {}
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set v0 [lindex $previous $index]
            set v1 [lindex $row $index]
            if {$v0 < $level && $v1 >= $level} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                lappend times [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        set previous $row
    }
    return $times
}

# Index of the first row at or after a time
proc locate {rows time} {
    set low 0
    set high [llength $rows]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Value of a column at a time, interpolated
proc sample {rows index time} {
    set at [locate $rows $time]
    if {$at >= [llength $rows]} {
        fail "no sample at [format %.4g $time] s, the waveform ends at [lindex $rows end 0] s"
    }
    set row [lindex $rows $at]
    if {$at == 0 || [lindex $row 0] == $time} { return [lindex $row $index] }
    set previous [lindex $rows $at-1]
    lassign [list [lindex $previous 0] [lindex $previous $index] [lindex $row 0] [lindex $row $index]] t0 v0 t1 v1
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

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
    # Find the run's folder and supply
    if {[llength $argv] == 1} {
        set file [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set file [file join $env(SIGNOFF_DIR) proving.dat]
    } else {
        fail "no waveform: give a file or set SIGNOFF_DIR"
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0} {
        fail "SIGNOFF_VDD is not a supply voltage"
    }
    set vdd $env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]

    lassign [load $file] names rows
    foreach name [concat clk d {*}[dict values $columns]] {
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
    foreach cell $cells {
        lassign [dict get $columns $cell] s r q
        lassign [crossings $rows [lsearch -exact $names $s] $half $windows] s_count s_lowest
        lassign [crossings $rows [lsearch -exact $names $r] $half $windows] r_count r_lowest
        set errors 0
        set column [lsearch -exact $names $q]
        foreach edge $edges value $values {
            set level [sample $rows $column [expr {$edge + 0.95 * $period}]]
            if {abs($level - $value * $vdd) > 0.1 * $vdd} { incr errors }
        }
        puts "${cell}_held_crossings = [expr {$s_count + $r_count}]"
        puts "${cell}_held_lowest_v = [format %.4f [expr {min($s_lowest, $r_lowest)}]]"
        puts "${cell}_capture_errors = $errors"
    }
    puts "held_cycles = [llength $windows]"
    puts "data_changes = $changes"
}
