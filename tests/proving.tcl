# Proving bench script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches proving.tcl]
set scratch [file join $root build tests proving]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set passed 0
set failed 0

# Load the script's procedures without running it
set argv0 ""
source $script

proc miss {reason} {
    return -code error -errorcode {TEST MISS} $reason
}

# Let a stop of the loaded procedures fail the case, not the run
proc fail {message} {
    miss "the script stopped: $message"
}

proc case {name body} {
    global passed failed
    if {[catch {uplevel #0 [list apply [list {} $body]]} problem options] == 0} {
        puts [format "%-32s PASS" $name]
        incr passed
    } else {
        if {[dict get $options -errorcode] ne {TEST MISS}} { set problem "runner error: $problem" }
        puts [format "%-32s FAIL  %s" $name $problem]
        incr failed
    }
}

proc write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Stand-in waveform of the decks' schedule at 1.2 V. A saff cell pulls S or R
# down after every edge, a dd cell leaves both precharged. Changes is a dict
# of {column edge} -> level held over that edge's held window (s or r) or at
# its sampling time (q).
proc waveform {kind changes} {
    set vdd 1.2
    set lines [list "time v(clk) v(d) v(xff.s) v(xff.r) v(q)"]
    for {set step 0} {$step < 12280} {incr step} {
        set t [expr {$step * 0.25}]

        # clock and data
        set phase [expr {fmod($t - 10.0 + 200.0, 20.0)}]
        set clk [expr {$t >= 10.0 && $phase < 10.0 ? $vdd : 0.0}]
        if {$t < 41.0} {
            set d 0
        } elseif {$t < 1341.0} {
            set d 1
        } elseif {$t < 2641.0} {
            set d 0
        } else {
            set d [expr {fmod($t - 2641.0, 40.0) < 20.0}]
        }

        # last edge and the data it captured
        set edge [expr {$t < 10.0 ? 0 : int(floor(($t - 10.0) / 20.0)) + 1}]
        set since [expr {$t - 10.0 - ($edge - 1) * 20.0}]
        set captured [data_at $edge]
        set q [expr {$edge > 0 && $since >= 1.0 ? $captured : ($edge > 1 ? [data_at [expr {$edge - 1}]] : 0)}]
        set q [expr {$q * $vdd}]

        # a saff cell: S falls for a 1 and R for a 0 until the clock falls
        set s $vdd
        set r $vdd
        if {$kind eq "saff" && $edge > 0 && $since >= 0.5 && $since < 10.5} {
            if {$captured} { set s 0.0 } else { set r 0.0 }
        }
        foreach {key level} $changes {
            lassign $key column at
            set centre [expr {10.0 + ($at - 1) * 20.0}]
            if {$column in {s r} && $t > $centre && $t < $centre + 5.0} { set $column $level }
            if {$column eq "q" && abs($t - ($centre + 19.0)) < 0.6} { set q $level }
        }
        lappend lines [format "%.4e %.6f %.6f %.6f %.6f %.6f" \
            [expr {$t * 1e-9}] $clk [expr {$d * $vdd}] $s $r $q]
    }
    return [join $lines \n]\n
}

# Data of the schedule at clock edge k, counted from 1
proc data_at {k} {
    if {$k < 3} { return 0 }
    if {$k < 68} { return 1 }
    if {$k < 133} { return 0 }
    return [expr {($k - 133) % 2 == 0}]
}

# Run the script on a file and return its figures, or the reason it stopped
proc figures {file {vdd 1.2}} {
    global env script
    if {$vdd eq ""} { unset -nocomplain env(SIGNOFF_VDD) } else { set env(SIGNOFF_VDD) $vdd }
    set status [catch {exec tclsh $script $file 2>@1} output]
    set found {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return [list $status $found $output]
}

proc expect {found name wanted} {
    if {![dict exists $found $name]} { miss "no $name" }
    if {abs([dict get $found $name] - $wanted) > 1e-6} { miss "$name is [dict get $found $name], not $wanted" }
}

set clean [file join $scratch clean.dat]
write $clean [waveform dd {}]

case clean_dd_counts {
    lassign [figures $::clean] status found output
    if {$status} { miss "stopped: $output" }
    expect $found held_crossings 0
    expect $found capture_errors 0
    expect $found held_lowest_v 1.2
    expect $found held_cycles 128
}

# Run the script on a stand-in waveform with changes and compare its figures
proc counted {name kind changes wanted} {
    set file [file join $::scratch $name.dat]
    write $file [waveform $kind $changes]
    lassign [figures $file] status found output
    if {$status} { miss "stopped: $output" }
    foreach {figure value} $wanted { expect $found $figure $value }
}

# One of S and R falls in each held cycle of a SAFF and recovers
case clean_saff_counts {
    counted saff saff {} {held_crossings 256 capture_errors 0 held_lowest_v 0 held_cycles 128}
}

# A dip of S just past VDD/2 in one held cycle crosses twice, one just short never
case dip_just_past_half {
    counted past dd [list {s 30} 0.599] {held_crossings 2}
}

case dip_of_r_just_past_half {
    counted r_past dd [list {r 45} 0.599] {held_crossings 2}
}

case dip_just_short_of_half {
    counted short dd [list {r 100} 0.601] {held_crossings 0 held_lowest_v 0.601}
}

# The lowest level is the lower of S and R, in both orders
case lowest_s_below_r {
    counted lowest_s dd [list {s 20} 0.8 {r 90} 0.9] {held_lowest_v 0.8}
}

case lowest_r_below_s {
    counted lowest_r dd [list {s 20} 0.9 {r 90} 0.8] {held_lowest_v 0.8}
}

# Q more than 10% of VDD from its rail after an edge is a wrong capture
case q_wrong_after_edge {
    counted wrong dd [list {q 140} [expr {(1 - [data_at 140]) * 1.2}]] {capture_errors 1}
}

case q_just_past_rail {
    counted saff_wrong saff [list {q 50} 1.07 {q 80} 0.13] {capture_errors 2 held_crossings 256}
}

case q_just_inside_rail {
    counted inside saff [list {q 50} 1.09 {q 80} 0.11] {capture_errors 0}
}

# Inputs that must stop the script
proc refused {file pattern {vdd 1.2}} {
    lassign [figures $file $vdd] status found output
    if {!$status} { miss "ran to the end: $output" }
    if {![string match $pattern $output]} { miss "stopped with \"[string trim $output]\"" }
}

case missing_file {
    refused [file join $::scratch none.dat] "*no waveform file*"
}

case truncated_mid_line {
    set text [waveform dd {}]
    set file [file join $::scratch cut.dat]
    set cut [string first \n $text [expr {[string length $text] / 2}]]
    write $file [string range $text 0 [expr {$cut + 20}]]
    refused $file "*values for 6 columns*"
}

case truncated_at_line {
    set lines [split [string trimright [waveform dd {}] \n] \n]
    set file [file join $::scratch early.dat]
    write $file [join [lrange $lines 0 10000] \n]\n
    refused $file "*clock edges, the deck gives 153*"
}

case garbled_number {
    set text [waveform dd {}]
    set file [file join $::scratch garbled.dat]
    write $file [regsub {\n(\S+) } $text "\nnan "]
    refused $file "*is not a number*"
}

case missing_column {
    set text [waveform dd {}]
    set file [file join $::scratch column.dat]
    write $file [regsub {v\(xff\.r\)} $text {v(xff.x)}]
    refused $file "*no column xff.r*"
}

case missing_supply {
    refused $::clean "*SIGNOFF_VDD*" ""
}

# Second count: ngspice finds each crossing of S and R of the extracted
# ovela_saff_1 over five held cycles by its own measures, one measure a
# crossing, and the script's count of the waveform of that run must agree
case saff_count_against_meas {
    global root scratch env
    set netlist [file join $root build extracted ovela_saff_1.spice]
    if {![file isfile $netlist]} { miss "no extracted netlist at $netlist" }
    set folder [file join $scratch saff_short]
    file mkdir $folder
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set channel [open [file join $root tests cases proving saff_short.sp]]
    set deck [string map [list %MODELS% $models %NETLIST% $netlist] [read $channel]]
    close $channel
    write [file join $folder deck.sp] $deck
    set init "set num_threads=1\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append init "osdi '[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]'\n"
    }
    write [file join $folder .spiceinit] $init
    cd $folder
    if {[catch {exec timeout 300 ngspice -b -o run.log deck.sp} problem]} { miss "ngspice: $problem" }

    # count the measures that found their crossing before the stop
    set channel [open run.log]
    set log [read $channel]
    close $channel
    set measured 0
    foreach node {s r} {
        for {set k 1} {$k <= 12} {incr k} {
            if {[regexp -line "^$node$k\\s+=\\s+(\\S+)" $log -> time] && [string is double -strict $time]} { incr measured }
        }
    }

    # count the same windows with the script
    lassign [load saff_short.dat] names rows
    set edges [rising $rows [lsearch -exact $names clk] 0.6]
    if {[llength $edges] != 6} { miss "[llength $edges] clock edges in the short run, not 6" }
    set windows {}
    foreach edge [lrange $edges 1 end] { lappend windows [list [expr {$edge - 5e-9}] [expr {$edge + 15e-9}]] }
    set counted 0
    foreach node {x1.s x1.r} {
        incr counted [lindex [crossings $rows [lsearch -exact $names $node] 0.6 $windows] 0]
    }
    puts "    measures found $measured crossings, the script counts $counted"
    if {$measured != 10} { miss "ngspice measured $measured crossings over five held cycles, not 10" }
    if {$counted != $measured} { miss "the script counts $counted crossings, ngspice measured $measured" }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
