#!/usr/bin/env tclsh
# Tables of the DD-SAFF sizing study
#
#   tclsh benches/sizing/table.tcl ?-groups NAME,...? RESULTS REFERENCE NAME ...
#
# The saving at activity 1/10 is taken against the candidate REFERENCE, and the
# breakdown covers the -groups candidates, or every candidate that has one.

namespace eval table {}

proc table::fail {message} {
    error "table: $message"
}

# RESULTS as a dict: name -> figure -> value
proc table::read_results {file} {
    if {![file readable $file]} { fail "no results $file" }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set results {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} { fail "$file:$number: not NAME FIGURE VALUE: $line" }
        lassign $line name figure value
        set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
        if {![regexp $decimal $value] && $value ni {yes no none}} {
            fail "$file:$number: $figure of $name is $value"
        }
        if {[dict exists $results $name $figure]} { fail "$file:$number: $figure of $name given twice" }
        dict set results $name $figure $value
    }
    if {[dict size $results] == 0} { fail "$file holds no result" }
    return $results
}

proc table::get {results name figure} {
    if {![dict exists $results $name $figure]} { fail "no $figure for $name" }
    return [dict get $results $name $figure]
}

# Saving in percent of the candidate against the reference at one corner
proc table::saving {results name reference corner} {
    set ours [get $results $name energy_a10_$corner]
    set theirs [get $results $reference energy_a10_$corner]
    if {$theirs <= 0} { fail "$reference has no positive energy at $corner" }
    return [format %.1f [expr {100.0 * (1 - double($ours) / $theirs)}]]
}

# Corners where a 3 ns high phase did not complete a capture, or "all"
proc table::phase {results name} {
    set missed {}
    foreach key [lsort [dict keys [dict get $results $name] phase_*]] {
        if {[dict get $results $name $key] ne "yes"} { lappend missed [string range $key 6 end] }
    }
    if {[llength [dict keys [dict get $results $name] phase_*]] == 0} { fail "no high-phase runs for $name" }
    return [expr {[llength $missed] ? "misses [join $missed {, }]" : "all"}]
}

proc table::main {arguments} {
    set breakdown ""
    if {[lindex $arguments 0] eq "-groups"} {
        set arguments [lassign $arguments - breakdown]
        set breakdown [split $breakdown ,]
    }
    if {[llength $arguments] < 3} { fail "usage: table.tcl ?-groups NAME,...? RESULTS REFERENCE NAME ..." }
    set names [lassign $arguments file reference]
    foreach name $breakdown {
        if {$name ni $names} { fail "-groups names $name, which the table does not" }
    }
    set results [read_results $file]
    set lines {}
    lappend lines "| Candidate | CLK pin fF (rise/fall) | D pin fF | clock-to-Q ps, Q rise/fall, tt 1.2 V | tt 0.8 V | ss 0.8 V -40 C, 1 ns CLK slew | setup ps, D rise/fall | idle / toggling / 1/10 fJ, tt 1.2 V | tt 0.8 V | saving at 1/10, tt 1.2 V / tt 0.8 V | 3 ns high phase | keeper race ps, sf 0.8 V -40 C |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach name $names {
        set row [list $name]
        set r $results
        lappend row "[get $r $name cap_clk_rise] / [get $r $name cap_clk_fall]" \
            "[get $r $name cap_d_rise] / [get $r $name cap_d_fall]"
        foreach tag {tt_1p20V_25C tt_0p80V_25C ss_0p80V_m40C_1ns} {
            lappend row "[get $r $name ckq_rise_$tag] / [get $r $name ckq_fall_$tag]"
        }
        lappend row "[get $r $name setup_rise] / [get $r $name setup_fall]"
        foreach corner {tt_1p20V_25C tt_0p80V_25C} {
            lappend row "[get $r $name energy_a0_$corner] / [get $r $name energy_a100_$corner] / [get $r $name energy_a10_$corner]"
        }
        if {$name eq $reference} {
            lappend row "(reference)" "-" "-"
        } else {
            lappend row "[saving $r $name $reference tt_1p20V_25C]% / [saving $r $name $reference tt_0p80V_25C]%" \
                [phase $r $name] [get $r $name keeper_race]
        }
        lappend lines "| [join $row { | }] |"
    }
    set groups {clock gating sense latch buffers data}
    if {$breakdown eq ""} {
        set broken [lmap name $names {expr {[dict exists $results $name group_clock_idle_tt_1p20V_25C] ? $name : [continue]}}]
    } else {
        set broken $breakdown
    }
    if {[llength $broken]} {
        lappend lines "" "| Candidate | corner | cycle | [join $groups { | }] | sum |" "|---|---|---|[string repeat ---| [llength $groups]]---|"
        foreach name $broken {
            foreach corner {tt_1p20V_25C tt_0p80V_25C} {
                foreach cycle {idle capture} {
                    set sum 0.0
                    set row [list $name $corner $cycle]
                    foreach group $groups {
                        set value [get $results $name group_${group}_${cycle}_$corner]
                        set sum [expr {$sum + $value}]
                        lappend row $value
                    }
                    lappend row [format %.2f $sum]
                    lappend lines "| [join $row { | }] |"
                }
            }
        }
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {table::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
