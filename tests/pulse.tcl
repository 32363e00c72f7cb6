# Pulse bench script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches pulse.tcl]
set scratch [file join $root build tests pulse]
file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0

proc miss {reason} {
    return -code error -errorcode {TEST MISS} $reason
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

# Stand-in schedule of benches/pulse.sp at 1.2 V, in ns
set vdd 1.2
set half 0.6
set stop 84.0
set edges {5.0 15.0 25.0 35.0 45.0 55.0 65.0 75.0}
set data {0 1 1 0 0 1 0 1}
set runs {1f 1s 8f 8s}

# Stand-in pulse of each run: delay from the edge to the start of the rise,
# width from the start of the rise to the start of the fall, height, the two
# ramps, and the time from the start of the rise to the start of the latch flip
set standard {
    1f {delay 0.10 width 0.30 height 1.20 rise 0.10 fall 0.10 flip 0.10}
    1s {delay 0.20 width 0.35 height 1.18 rise 0.10 fall 0.10 flip 0.10}
    8f {delay 0.25 width 0.30 height 1.15 rise 0.15 fall 0.15 flip 0.15}
    8s {delay 0.35 width 0.40 height 1.10 rise 0.15 fall 0.20 flip 0.15}
}

# Pulse of a run at edge k (from 1), with the changes of a case
proc stand_pulse {changes run k} {
    set pulse [dict get $::standard $run]
    set key [list pulse $run $k]
    if {[dict exists $changes $key]} { set pulse [dict merge $pulse [dict get $changes $key]] }
    return $pulse
}

# Width, delay and margin of one stand-in pulse in ps, from its ramps
proc stand_figures {changes run k} {
    set pulse [stand_pulse $changes $run $k]
    dict with pulse {}
    set rise_crossing [expr {$delay + $rise * $::half / $height}]
    set fall_crossing [expr {$delay + $width + $fall * ($height - $::half) / $height}]
    set flip_crossing [expr {$delay + $flip + 0.05}]
    return [dict create \
        width [expr {($fall_crossing - $rise_crossing) * 1000}] \
        delay [expr {$rise_crossing * 1000}] \
        margin [expr {($fall_crossing - $flip_crossing) * 1000}]]
}

# Clock rising through VDD/2 at every edge, high for 5 ns
proc clock_trace {ramp} {
    set points {0 0.0}
    foreach edge $::edges {
        lappend points [expr {$edge - $ramp / 2}] 0.0 [expr {$edge + $ramp / 2}] $::vdd
        lappend points [expr {$edge + 5 - $ramp / 2}] $::vdd [expr {$edge + 5 + $ramp / 2}] 0.0
    }
    return $points
}

# D, or DN when inverted, moving 2.5 ns before each edge that changes it
proc data_trace {inverted} {
    set held [expr {[lindex $::data 0] != $inverted}]
    set points [list 0 [expr {$held * $::vdd}]]
    foreach edge $::edges value $::data {
        set value [expr {$value != $inverted}]
        if {$value != $held} {
            lappend points [expr {$edge - 2.5}] [expr {$held * $::vdd}] [expr {$edge - 2.4}] [expr {$value * $::vdd}]
        }
        set held $value
    }
    return $points
}

# Ramp a trace from one level to another, starting at a time
proc ramp {trace start from to} {
    upvar 1 $trace points
    lappend points $start [expr {$from * $::vdd}] [expr {$start + 0.1}] [expr {$to * $::vdd}]
}

# Pulse, probed latch and every Q of one run. Changes is a dict of
# {pulse run k} -> pulse parameters that differ from the standard,
# {stuck run k} -> 1 where the probed latch misses edge k, and
# {q run flop k} -> level of that Q around its sampling time.
proc run_traces {changes run} {
    set count [string index $run 0]
    set pulse {0 0.0}
    set qi {0 0.0}
    set qbi [list 0 $::vdd]
    for {set flop 1} {$flop <= $count} {incr flop} {
        set q($flop) {0 0.0}
        set state($flop) 0
    }
    foreach edge $::edges value $::data k {1 2 3 4 5 6 7 8} {
        set parameters [stand_pulse $changes $run $k]
        dict with parameters {}
        set start [expr {$edge + $delay}]
        if {$height > 0} {
            lappend pulse $start 0.0 [expr {$start + $rise}] $height
            lappend pulse [expr {$start + $width}] $height [expr {$start + $width + $fall}] 0.0
        }

        # capture where the pulse passes VDD/2, unless the case holds the latch
        for {set flop 1} {$flop <= $count} {incr flop} {
            set wanted [expr {$flop % 2 ? $value : !$value}]
            set stuck [expr {$flop == 1 && [dict exists $changes [list stuck $run $k]]}]
            if {$height > $::half && $wanted != $state($flop) && !$stuck} {
                if {$flop == 1} {
                    ramp qi [expr {$start + $flip}] $state(1) $wanted
                    ramp qbi [expr {$start + $flip}] $wanted $state(1)
                }
                ramp q($flop) [expr {$start + $flip + 0.2}] $state($flop) $wanted
                set state($flop) $wanted
            }

            # move Q off its level for the nanosecond around the sampling time
            set key [list q $run $flop $k]
            if {[dict exists $changes $key]} {
                set level [expr {$state($flop) * $::vdd}]
                lappend q($flop) [expr {$edge + 8.5}] $level [expr {$edge + 8.55}] [dict get $changes $key]
                lappend q($flop) [expr {$edge + 9.45}] [dict get $changes $key] [expr {$edge + 9.5}] $level
            }
        }
    }

    set traces [list $pulse $qi $qbi]
    for {set flop 1} {$flop <= $count} {incr flop} { lappend traces $q($flop) }
    return $traces
}

# Values of a piecewise-linear trace {t v t v ...} at sorted times
proc evaluate {points times} {
    set values {}
    set at 0
    set last [expr {[llength $points] - 2}]
    foreach t $times {
        while {$at < $last && [lindex $points $at+2] <= $t + 1e-9} { incr at 2 }
        lassign [lrange $points $at $at+3] t0 v0 t1 v1
        if {$at == $last || $t <= $t0 + 1e-9} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Stand-in waveform table in the deck's column order. It holds a row at every
# breakpoint of every trace and every 1 ns between, so the script's
# interpolated crossings fall exactly where the ramps put them.
proc waveform {changes} {
    set header "time v(d) v(dn) v(clk_f) v(clk_s)"
    set traces [list [data_trace 0] [data_trace 1] [clock_trace 0.1] [clock_trace 4.0]]
    foreach run $::runs {
        set probed [expr {[string index $run 0] == 1 ? "xff_$run" : "xff_${run}_1"}]
        append header " v(p_$run) v($probed.qi) v($probed.qbi)"
        if {[string index $run 0] == 1} {
            append header " v(q_$run)"
        } else {
            foreach flop {1 2 3 4 5 6 7 8} { append header " v(q_${run}_$flop)" }
        }
        lappend traces {*}[run_traces $changes $run]
    }

    # collect the row times
    set times {}
    for {set t 0} {$t <= $::stop} {incr t} { lappend times [format %.6f $t] }
    foreach trace $traces {
        foreach {t value} $trace {
            if {$t <= $::stop} { lappend times [format %.6f $t] }
        }
    }
    set times [lsort -real -unique $times]

    # write a row at each time
    set columns {}
    foreach trace $traces { lappend columns [evaluate $trace $times] }
    set lines [list $header]
    for {set index 0} {$index < [llength $times]} {incr index} {
        set line [format %.9e [expr {[lindex $times $index] * 1e-9}]]
        foreach column $columns { append line " " [format %.6f [lindex $column $index]] }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# Run the script on a file and return its figures, or the reason it stopped
proc figures {file {vdd 1.2}} {
    global env script
    if {$vdd eq ""} { unset -nocomplain env(SIGNOFF_VDD) } else { set env(SIGNOFF_VDD) $vdd }
    set arguments [expr {$file eq "" ? {} : [list $file]}]
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output]
    set found {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return [list $status $found $output]
}

proc expect {found name wanted {tolerance 1e-6}} {
    if {![dict exists $found $name]} { miss "no $name" }
    if {abs([dict get $found $name] - $wanted) > $tolerance} { miss "$name is [dict get $found $name], not $wanted" }
}

# Run the script on a stand-in waveform with changes and return its figures
proc measured {name changes} {
    set file [file join $::scratch $name.dat]
    write $file [waveform $changes]
    lassign [figures $file] status found output
    if {$status} { miss "stopped: $output" }
    return $found
}

set clean_text [waveform {}]
set clean [file join $scratch clean.dat]
write $clean $clean_text

case clean_figures {
    lassign [figures $::clean] status found output
    if {$status} { miss "stopped: $output" }
    foreach run $::runs { set stand($run) [stand_figures {} $run 1] }
    expect $found capture_errors_load1 0
    expect $found capture_errors_load8 0
    expect $found width_load1_sharp_ps [dict get $stand(1f) width] 1.0
    expect $found width_load1_slow_ps [dict get $stand(1s) width] 1.0
    expect $found width_load8_sharp_ps [dict get $stand(8f) width] 1.0
    expect $found width_load8_slow_ps [dict get $stand(8s) width] 1.0
    expect $found width_load1_ps [dict get $stand(1f) width] 1.0
    expect $found width_load8_ps [dict get $stand(8f) width] 1.0
    expect $found width_load8_sharp_2_ps [dict get $stand(8f) width] 1.0
    expect $found delay_load8_sharp_2_ps [dict get $stand(8f) delay] 1.0
    expect $found margin_load8_sharp_2_ps [dict get $stand(8f) margin] 1.0
    expect $found peak_load8_sharp_2_v 1.15
    expect $found widest_ps [dict get $stand(8s) width] 1.0
    expect $found delay_load8_sharp_ps [dict get $stand(8f) delay] 1.0
    expect $found delay_load8_slow_ps [dict get $stand(8s) delay] 1.0
    expect $found delay_load8_ps [dict get $stand(8s) delay] 1.0
    expect $found margin_load1_ps [dict get $stand(1f) margin] 1.0
    expect $found margin_load8_sharp_ps [dict get $stand(8f) margin] 1.0
    expect $found margin_load8_slow_ps [dict get $stand(8s) margin] 1.0
    expect $found margin_load8_ps [dict get $stand(8f) margin] 1.0
    expect $found peak_load1_v 1.18
    expect $found peak_load8_v 1.1
    expect $found pulses 32
}

case folder_from_signoff_dir {
    set folder [file join $::scratch corner]
    file mkdir $folder
    file copy -force $::clean [file join $folder pulse.dat]
    set ::env(SIGNOFF_DIR) $folder
    lassign [figures {}] status found output
    unset ::env(SIGNOFF_DIR)
    if {$status} { miss "stopped: $output" }
    expect $found pulses 32
}

# A missing pulse leaves every flip-flop of the run holding its old data
case pulse_missing {
    set found [measured missing {{pulse 8f 2} {height 0}}]
    expect $found width_load8_ps 0
    expect $found width_load8_sharp_ps 0
    expect $found width_load8_sharp_2_ps 0
    expect $found delay_load8_sharp_2_ps 10000 1.0
    expect $found margin_load8_sharp_2_ps -10000 1.0
    expect $found capture_errors_load8 8
    expect $found capture_errors_load1 0
    expect $found margin_load8_sharp_ps -10000 1.0
    expect $found delay_load8_sharp_ps [dict get [stand_figures {} 8f 1] delay] 1.0
}

# A run without a single pulse reads as late as a whole window
case pulses_all_missing {
    set changes {}
    foreach k {1 2 3 4 5 6 7 8} { lappend changes [list pulse 8s $k] {height 0} }
    set found [measured no_pulses $changes]
    expect $found delay_load8_slow_ps 10000 1.0
    expect $found delay_load8_ps 10000 1.0
    expect $found delay_load8_sharp_ps [dict get [stand_figures {} 8f 1] delay] 1.0
    expect $found width_load8_slow_ps 0
}

case pulse_short_of_half {
    set found [measured short {{pulse 1s 5} {height 0.59}}]
    expect $found width_load1_slow_ps 0
    expect $found width_load1_ps 0
    expect $found peak_load1_v 0.59
    expect $found capture_errors_load1 0
}

case pulse_just_past_half {
    set changes {{pulse 1s 5} {height 0.61}}
    set found [measured past $changes]
    set width [dict get [stand_figures $changes 1s 5] width]
    if {$width <= 0} { miss "the stand-in pulse has no width" }
    expect $found width_load1_slow_ps $width 1.0
    expect $found peak_load1_v 0.61
}

case pulse_held_to_end {
    set found [measured held {{pulse 1f 8} {width 30.0}}]
    expect $found widest_ps [expr {($::stop - [lindex $::edges end]) * 1000 - [dict get [stand_figures {} 1f 8] delay]}] 1.0
    expect $found width_load1_sharp_ps [dict get [stand_figures {} 1f 1] width] 1.0
}

# The least and greatest figures pick the right run in both orders
set narrow {delay 0.50 width 0.20}
set wide {delay 0.45 width 0.25}

proc extremes {name changes} {
    set found [measured $name $changes]
    foreach {run k} {1f 2 1s 7 8f 4 8s 6} { set stand($run) [stand_figures $changes $run $k] }
    foreach {load sharp slow} {1 1f 1s 8 8f 8s} {
        expect $found width_load${load}_ps [expr {min([dict get $stand($sharp) width], [dict get $stand($slow) width])}] 1.0
        expect $found margin_load${load}_ps [expr {min([dict get $stand($sharp) margin], [dict get $stand($slow) margin])}] 1.0
    }
    expect $found delay_load8_ps [expr {max([dict get $stand(8f) delay], [dict get $stand(8s) delay])}] 1.0
    expect $found width_load8_sharp_ps [dict get $stand(8f) width] 1.0
    expect $found width_load8_slow_ps [dict get $stand(8s) width] 1.0
    expect $found delay_load8_sharp_ps [dict get $stand(8f) delay] 1.0
    expect $found delay_load8_slow_ps [dict get $stand(8s) delay] 1.0
    expect $found margin_load8_sharp_ps [dict get $stand(8f) margin] 1.0
    expect $found margin_load8_slow_ps [dict get $stand(8s) margin] 1.0
    return $found
}

case extremes_sharp_first {
    set found [extremes sharp_first [list {pulse 1f 2} $::narrow {pulse 1s 7} $::wide {pulse 8f 4} $::narrow {pulse 8s 6} $::wide]]
    expect $found width_load8_ps [dict get [stand_figures [list {pulse 8f 4} $::narrow] 8f 4] width] 1.0
    expect $found delay_load8_ps [dict get [stand_figures [list {pulse 8f 4} $::narrow] 8f 4] delay] 1.0
    expect $found margin_load1_ps [dict get [stand_figures [list {pulse 1f 2} $::narrow] 1f 2] margin] 1.0
}

case extremes_slow_first {
    set found [extremes slow_first [list {pulse 1f 2} $::wide {pulse 1s 7} $::narrow {pulse 8f 4} $::wide {pulse 8s 6} $::narrow]]
    expect $found width_load8_ps [dict get [stand_figures [list {pulse 8s 6} $::narrow] 8s 6] width] 1.0
    expect $found delay_load8_ps [dict get [stand_figures [list {pulse 8s 6} $::narrow] 8s 6] delay] 1.0
    expect $found margin_load1_ps [dict get [stand_figures [list {pulse 1s 7} $::narrow] 1s 7] margin] 1.0
}

# Q more than 10% of VDD from its data is a wrong capture
case q_just_outside {
    set found [measured outside {{q 1f 1 3} 1.079 {q 8s 2 1} 1.079 {q 8f 3 4} 0.121}]
    expect $found capture_errors_load1 1
    expect $found capture_errors_load8 2
}

case q_just_inside {
    set found [measured inside {{q 1f 1 3} 1.081 {q 8s 2 1} 1.081 {q 8f 3 4} 0.119}]
    expect $found capture_errors_load1 0
    expect $found capture_errors_load8 0
}

case latch_not_flipping {
    set found [measured stuck {{stuck 8s 6} 1}]
    expect $found margin_load8_slow_ps -10000 1.0
    expect $found margin_load8_ps -10000 1.0
    expect $found capture_errors_load8 1
}

# Worked from the ramps: the rise runs 0.30 to 0.45 ns after the edge up to
# 0.9 V and passes 0.6 V two thirds along, at 0.400 ns. The fall runs 0.70 to
# 0.95 ns and passes 0.6 V one third along, at 0.7833 ns. The width is 383.3 ps.
case width_by_hand {
    set found [measured hand {{pulse 8f 2} {delay 0.30 width 0.40 height 0.90 rise 0.15 fall 0.25}}]
    expect $found width_load8_sharp_2_ps 383.3 0.5
    expect $found delay_load8_sharp_ps 400.0 0.5
    expect $found delay_load8_sharp_2_ps 400.0 0.5
    expect $found peak_load8_sharp_2_v 0.9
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

# Keep the lines of the clean table before a time in ns
proc lines_before {time} {
    set kept {}
    foreach line [split [string trimright $::clean_text \n] \n] {
        set first [lindex $line 0]
        if {[string is double -strict $first] && $first >= $time * 1e-9} break
        lappend kept $line
    }
    return [join $kept \n]\n
}

case truncated_mid_line {
    set text $::clean_text
    set file [file join $::scratch cut.dat]
    set middle [string first \n $text [expr {[string length $text] / 2}]]
    write $file [string range $text 0 [expr {$middle + 40}]]
    refused $file "*values for 35 columns*"
}

case truncated_at_line {
    set file [file join $::scratch early.dat]
    write $file [lines_before 50]
    refused $file "*5 edges of clk_f, the deck gives 8*"
}

case truncated_after_last_edge {
    set file [file join $::scratch late.dat]
    write $file [lines_before 82]
    refused $file "*no sample at 8.4e-08 s*"
}

case garbled_number {
    set text $::clean_text
    set file [file join $::scratch garbled.dat]
    write $file [regsub {\n(\S+) } $text "\nnan "]
    refused $file "*is not a number*"
}

case missing_column {
    set text $::clean_text
    set file [file join $::scratch column.dat]
    write $file [regsub {v\(xff_8s_1\.qbi\)} $text {v(xff_8s_1.qx)}]
    refused $file "*no column xff_8s_1.qbi*"
}

case missing_supply {
    refused $::clean "*SIGNOFF_VDD*" ""
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
