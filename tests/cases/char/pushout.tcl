#!/usr/bin/env tclsh
# Stand-in simulator for setup and hold decks.
#
# It reads the trial notes of a deck and answers each trial by a formula: a
# test at data time t captures when t is at least its edge, with clock-to-Q
#     nominal * (1 + amplitude * exp(-(t - edge) / decay))
# or, with shape power, nominal * (1 + amplitude / (1 + (t - edge) / decay)^2),
# and does not capture below it. A slot of two tests whose D level to capture
# lies between their edges (upper bracket ends) captures when both would;
# one whose level to capture lies outside them (lower bracket ends) captures
# when either would, because the flip-flop samples D at one instant. The
# clock-to-Q is the later one. Q is followed from slot to slot: a restore pulse
# sets it to the level the test starts from, and a slot that starts from the
# other level leaves it alone. A D-equals-Q trial leaves Q alone when its
# data time is at least its edge; below it, Q flips, and its lowest and
# highest levels span both rails. The response comes from the dict in
# OVELA_STANDIN: nominal, amplitude and decay in ns, edges (a dict of test
# name to edge in ns), equal (the same for D-equals-Q tests), and, to garble a
# run, garble N with counter FILE: the Nth deck run writes its first
# clock-to-Q as nan, or garble_equal N: it writes the lowest level of Q of its
# first D-equals-Q trial as nan.

set log run.log
set at [lsearch -exact $argv -o]
if {$at >= 0} { set log [lindex $argv $at+1] }
set channel [open [lindex $argv end]]
set deck [read $channel]
close $channel
set response $env(OVELA_STANDIN)
regexp -line {^vvdd vdd 0 (\S+)} $deck -> vdd

set count 0
if {[dict exists $response counter]} {
    set file [dict get $response counter]
    if {[file exists $file]} {
        set channel [open $file]
        set count [string trim [read $channel]]
        close $channel
    }
    incr count
    set channel [open $file w]
    puts $channel $count
    close $channel
}
set garble [expr {[dict exists $response garble] && [dict get $response garble] == $count}]
set garble_equal [expr {[dict exists $response garble_equal] && [dict get $response garble_equal] == $count}]

# Q before the test edge, Q at the check, and the clock-to-Q in s
proc answer {parts restore before after edge} {
    global response q
    if {$restore} { set q $before }
    set start $q
    set delay 0.0
    set setup ""
    set hold ""
    set alone {}
    foreach {test value} $parts {
        set threshold [dict get $response edges $test]
        set captures [expr {$value >= $threshold}]
        lappend alone $captures
        if {$captures} {
            set x [expr {($value - $threshold) / [dict get $response decay]}]
            if {[dict exists $response shape] && [dict get $response shape] eq "power"} {
                set pushout [expr {[dict get $response amplitude] / (1 + $x) ** 2}]
            } else {
                set pushout [expr {[dict get $response amplitude] * exp(-$x)}]
            }
            set delay [expr {max($delay, [dict get $response nominal] * (1 + $pushout))}]
        }
        if {[string match setup* $test]} { set setup [expr {-$value}] } else { set hold $value }
    }
    if {[llength $alone] == 1} {
        set captured [lindex $alone 0]
    } elseif {$setup < $hold} {
        set captured [expr {[lindex $alone 0] && [lindex $alone 1]}]
    } else {
        set captured [expr {[lindex $alone 0] || [lindex $alone 1]}]
    }
    if {$captured && $q == $before} {
        set q $after
        return [list $start $after [expr {$delay * 1e-9}]]
    }
    return [list $start $q 100e-9]
}

# Q before the test edge, and the lowest and highest levels of Q and Q_N
proc stays {test value restore before} {
    global response q
    if {$restore} { set q $before }
    set start $q
    if {$q == $before && $value < [dict get $response equal $test]} {
        set q [expr {!$q}]
        return [list $start 0 1 0 1]
    }
    return [list $start $q $q [expr {!$q}] [expr {!$q}]]
}

set tests {setup_rise {0 1} setup_fall {1 0} hold_fall {0 1} hold_rise {1 0} hold_fall_equal {1 1} hold_rise_equal {0 0}}
set q 0
set lines {}
foreach {line name body} [regexp -all -inline -line {^\* trial (\S+): (.*)$} $deck] {
    set parts [regexp -all -inline {(\w+) at (\S+) ns} [lindex [split [string map {", D slew" \x01} $body] \x01] 0]]
    set pairs {}
    foreach {whole test value} $parts { lappend pairs $test $value }
    regexp {clock edge at (\S+) ns} $body -> edge
    set restore [string match "*after a restore*" $body]
    lassign [dict get $tests [lindex $pairs 0]] before after
    if {[string match *_equal [lindex $pairs 0]]} {
        lassign [stays {*}$pairs $restore $before] start q_min q_max q_n_min q_n_max
        lappend lines [format "%-20s= %e" ${name}_before [expr {$start * $vdd}]]
        foreach measure {q_min q_max q_n_min q_n_max} {
            set value [format %e [expr {[set $measure] * $vdd}]]
            if {$garble_equal} {
                set value nan
                set garble_equal 0
            }
            lappend lines [format "%-20s= %s" ${name}_$measure $value]
        }
        continue
    }
    lassign [answer $pairs $restore $before $after $edge] start level delay
    if {$garble && ![llength $lines]} {
        set delay nan
    } else {
        set delay [format %.12e $delay]
    }
    lappend lines [format "%-20s= %e" ${name}_before [expr {$start * $vdd}]]
    lappend lines [format "%-20s= %s" ${name}_delay $delay]
    lappend lines [format "%-20s= %e" ${name}_level [expr {$level * $vdd}]]
}

set channel [open $log w]
puts $channel "\n  Measurements for Transient Analysis\n\n[join $lines \n]\n\nTotal elapsed time (seconds) = 0.010"
close $channel
