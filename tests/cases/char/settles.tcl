#!/usr/bin/env tclsh
# Stand-in simulator: every constraint test settles at once

set log run.log
set at [lsearch -exact $argv -o]
if {$at >= 0} { set log [lindex $argv $at+1] }
set channel [open [lindex $argv end]]
set deck [read $channel]
close $channel
regexp -line {^vvdd vdd 0 (\S+)} $deck -> vdd

# answer Q crossings 0.15 ns after the start of their search, levels at the right rail
set lines {}
foreach {line name start} [regexp -all -inline -line {^\.meas tran (\S+) when .* td=(\S+)$} $deck] {
    lappend lines [format "%-20s= %e" $name [expr {$start + 0.15e-9}]]
}
foreach {line name} [regexp -all -inline -line {^\.meas tran (\S+)_level find } $deck] {
    set level [expr {$name in {setup_rise hold_fall} ? $vdd : 0.0}]
    lappend lines [format "%-20s= %e" ${name}_level $level]
}

set channel [open $log w]
puts $channel "\n  Measurements for Transient Analysis\n\n[join $lines \n]\n\nTotal elapsed time (seconds) = 0.010"
close $channel
