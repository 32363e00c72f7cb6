# Characteriser tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char run]
set corner tt_1p20V_25C
set cell ovela_saff_1
set liberty [file join $root build lib ovela_$corner.lib]
set netlist [file join $root build extracted $cell.spice]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Take another Liberty, such as one written under build/tests/char
if {[llength $argv] == 2 && [lindex $argv 0] eq "-liberty"} {
    set liberty [file normalize [lindex $argv 1]]
} elseif {[llength $argv] > 0} {
    puts stderr "usage: tclsh tests/char.tcl ?-liberty FILE?"
    exit 2
}

source [file join $root char char.tcl]
source [file join $root char liberty_read.tcl]

file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0
set listed 0
source [file join $root tests known.tcl]
set known [listed_misses $root]

# Stop a case with the reason it missed
proc miss {reason} {
    return -code error -errorcode {TEST MISS} $reason
}

# Run one case: it holds unless it calls miss or raises an error
proc case {name parameters body args} {
    if {[catch {apply [list $parameters $body] {*}$args} problem options] == 0} {
        settle $name 1 ""
    } else {
        if {[dict get $options -errorcode] ne {TEST MISS}} { set problem "runner error: $problem" }
        settle $name 0 $problem
    }
}

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value wanted} {
    return [expr {abs($value - $wanted) <= 1e-9 * max(1.0, abs($wanted))}]
}

# Give the characteriser one corner and one cell, with nothing measured yet
proc fresh {} {
    global root corner cell scratch
    set known [cells::corners [file join $root signoff ovela.limits.toml]]
    set char::corners [dict create $corner [dict get $known $corner]]
    set char::cellinfo [dict create $cell [cells::get $root $cell]]
    set char::netlists [file join $scratch netlists]
    set char::work [file join $scratch work]
    set char::results {}
    set char::searches {}
    set char::progress {}
    set pool::simulator ngspice
    write [file join $char::netlists $cell.spice] "* placeholder for stand-in simulators\n"
}

proc vdd {} {
    global corner
    return [dict get $char::corners $corner vdd]
}

# Run one deck through the pool: exit status of the wait, its message, what the callback got
proc through {name simulator deck expect} {
    global scratch
    fresh
    set pool::simulator $simulator
    set ::answer {}
    pool::start 1
    pool::submit [file join $scratch pool $name] $deck $expect {set ::answer}
    set status [catch pool::wait message]
    set pool::simulator ngspice
    return [list $status $message $::answer]
}

# Insist that a pool run stopped with a message of a pattern
proc refused {outcome pattern} {
    lassign $outcome status message answer
    if {!$status} { miss "accepted, measurements $answer" }
    if {![string match $pattern $message]} { miss "message \"$message\", expected \"$pattern\"" }
    if {$answer ne ""} { miss "the callback ran" }
}

# Run a script of char/ with its output in a folder: exit status, stdout and stderr
proc script {folder name args} {
    global root
    file mkdir $folder
    set code 0
    set command [list [info nameofexecutable] [file join $root char $name] {*}$args]
    if {[catch {exec {*}$command < /dev/null > $folder/stdout.log 2> $folder/stderr.log} problem options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} { miss "$name did not run: $problem" }
    }
    set streams {}
    foreach stream {stdout stderr} {
        set channel [open $folder/$stream.log]
        lappend streams [string trimright [read $channel] \n]
        close $channel
    }
    return [list $code {*}$streams]
}

proc characterise {name args} {
    global scratch
    return [script [file join $scratch $name] char.tcl {*}$args]
}

# Insist on exit status 1, one "char: " line of a pattern and no Liberty in a folder
proc stopped {outcome pattern out} {
    lassign $outcome code stdout stderr
    set lines [split $stderr \n]
    if {$code != 1} { miss "exit status $code, stderr \"$stderr\"" }
    if {[llength $lines] != 1} { miss "[llength $lines] lines on stderr: $stderr" }
    if {![string match $pattern $stderr]} { miss "stderr \"$stderr\", expected \"$pattern\"" }
    set left [glob -nocomplain -directory $out *.lib *.part]
    if {[llength $left]} { miss "left [join $left ", "]" }
}

# Progress lines go to a list instead of the terminal
proc char::say {line} { lappend ::said $line }

# A search at the first table point, as the bracket deck would leave it
proc search_at {low high} {
    set search [char::search_new 0.0186 0.0186 0.15]
    dict set search low $low
    dict set search high $high
    dict set search resolution [expr {($high - $low) / 2 ** $cells::steps}]
    return $search
}

# Give the characteriser the DD-SAFF as char/cells.tcl describes it; its LEF
# may not be drawn yet, and the stand-in needs no area
proc fresh_ddsaff {} {
    fresh
    set char::cellinfo [dict create ovela_ddsaff_1 [dict get $cells::known ovela_ddsaff_1]]
    write [file join $char::netlists ovela_ddsaff_1.spice] "* placeholder for stand-in simulators\n"
}

# Run every setup and hold search of the cell that a set-up command gives
#   through a stand-in simulator: exit status of the wait and its message
proc standin {name response {setup fresh}} {
    global cases corner scratch
    $setup
    set cell [dict keys $char::cellinfo]
    set ::said {}
    char::put [list probe $corner $cell unit] 0.15
    set counter [file join $scratch standin $name.count]
    file mkdir [file dirname $counter]
    file delete $counter
    return [standin_run [dict replace $response counter $counter] [list char::constraints $corner $cell]]
}

# Start decks with a command and run them through the stand-in: exit status of the wait and its message
proc standin_run {response command} {
    global cases
    set ::env(OVELA_STANDIN) $response
    set pool::simulator [file join $cases pushout.tcl]
    try {
        pool::start 4
        uplevel #0 $command
        set status [catch pool::wait message]
    } finally {
        set pool::simulator ngspice
        unset ::env(OVELA_STANDIN)
    }
    return [list $status $message]
}

# The stand-in's response: crossings well inside every bracket, each test its own
set response {nominal 0.3 amplitude 0.6 decay 0.02
    edges {setup_rise 0.0231 setup_fall -0.0957 hold_fall 0.0713 hold_rise -0.0322}}

# Where the stand-in's clock-to-Q meets the criterion, the nominal being its clock-to-Q at the upper end
proc crossing {response test high} {
    set shape exponential
    dict with response {}
    set edge [dict get $edges $test]
    set x [expr {($high - $edge) / $decay}]
    set upper [expr {1 + ($shape eq "power" ? $amplitude / (1 + $x) ** 2 : $amplitude * exp(-$x))}]
    set target [expr {($cells::pushout * $upper - 1) / $amplitude}]
    if {$shape eq "power"} {
        return [expr {$edge + $decay * (sqrt(1 / $target) - 1)}]
    }
    return [expr {$edge - $decay * log($target)}]
}

# Read back a stored log, with the text a pattern matches replaced
proc measured {name fixture expect {pattern ""} {replacement ""}} {
    global cases scratch
    set channel [open [file join $cases $fixture]]
    set text [read $channel]
    close $channel
    if {$pattern ne ""} { regsub -line $pattern $text $replacement text }
    set log [file join $scratch logs $name.log]
    write $log $text
    return [pool::measurements $log $expect]
}

# Runs that must stop

case log_complete {} {
    global cases
    lassign [through log_complete [file join $cases complete.sh] "* stand-in\n" {clock_to_q q_level}] status message answer
    if {$status} { miss "refused: $message" }
    if {$answer ne {clock_to_q 1.52340e-10 q_level 1.199998e+00}} { miss "callback got \"$answer\"" }
}

case meas_never {} {
    set deck [join {
        "* measurement that never triggers"
        "va a 0 pwl(0 0 1n 1)"
        "r1 a b 1k"
        "c1 b 0 1p"
        ".meas tran clock_to_q when v(b)=2 rise=1"
        ".meas tran q_level find v(b) at=4n"
        ".tran 10p 5n"
        ".end"
    } \n]
    refused [through meas_never ngspice $deck\n {clock_to_q q_level}] "char: */meas_never: *clock_to_q*"
}

case log_truncated {} {
    global cases
    refused [through log_truncated [file join $cases truncated.sh] "* stand-in\n" {clock_to_q q_level}] \
        "char: */log_truncated: log is truncated"
}

case run_killed {} {
    global cases
    refused [through run_killed [file join $cases killed.sh] "* stand-in\n" {clock_to_q q_level}] \
        "char: */run_killed: ngspice ended badly: child killed*"
}

case exit_nonzero {} {
    global cases
    refused [through exit_nonzero [file join $cases failing.sh] "* stand-in\n" {clock_to_q q_level}] \
        "char: */exit_nonzero: ngspice ended badly: child process exited abnormally"
}

case timestep_too_small {} {
    global cases
    refused [through timestep_too_small [file join $cases timestep.sh] "* stand-in\n" {clock_to_q q_level}] \
        "char: */timestep_too_small: log says: doAnalyses: TRAN:  Timestep too small*"
}

# A stale Liberty is planted first, because a failed run must not leave one behind
case netlist_garbled {} {
    global cases scratch corner cell
    set out [file join $scratch garbled lib]
    write [file join $out ovela_$corner.lib] "library (stale) \{\n\}\n"
    set outcome [characterise garbled -corners $corner -out $out -work [file join $scratch garbled work] \
        -netlists [file join $cases garbled] -jobs 2 $cell]
    stopped $outcome "char: */$corner/$cell/probe_*: *" $out
}

case pdk_root_default {} {
    global env scratch corner cell
    set empty [file join $scratch empty]
    file mkdir $empty
    set kit $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        set outcome [characterise unset -corners $corner -out [file join $scratch unset lib] \
            -work [file join $scratch unset work] -netlists $empty $cell]
    } finally {
        set env(PDK_ROOT) $kit
    }
    stopped $outcome "char: no extracted netlist $empty/$cell.spice" [file join $scratch unset lib]
}

# The bracket rule, each end checked in both orders of failing

foreach {name low high message} {
    bracket_low_passes  {0.15 1} {0.15 1} "hold_rise here: bracket end -0.2000 ns does not fail"
    bracket_low_late    {0.158 1} {0.15 1} ""
    bracket_high_misses {0.15 0} {0.15 0} "hold_rise here: bracket end 0.2000 ns does not capture"
    bracket_both_wrong  {0.15 1} {0.15 0} "hold_rise here: bracket end 0.2000 ns does not capture"
} {
    case $name {low high message} {
        set status [catch {char::search_ends [search_at -0.2 0.2] hold_rise here $low $high} said]
        if {$message eq "" && $status} { miss "refused: $said" }
        if {$message ne "" && !$status} { miss "accepted" }
        if {$message ne "" && $said ne $message} { miss "said \"$said\"" }
    } $low $high $message
}

# The search through the stand-in: every table point and test lands on the
# pass side of its crossing, within its resolution, for a push-out that falls
# exponentially (which the interpolation takes as its model) and for one that
# falls as a power of the data time. The crossing is computed in floating point,
# so a landing on it may lie a rounding error below.
foreach {name shape} {search_lands exponential search_lands_power power} {
  case $name {name shape} {
    global response corner cell
    lassign [standin $name [dict replace $response shape $shape]] status message
    if {$status} { miss "stopped: $message" }
    set misses {}
    foreach test {setup_rise setup_fall hold_fall hold_rise} {
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                set search [dict get $char::searches $corner $cell [list $i $j $test]]
                set wanted [crossing [dict replace $response shape $shape] $test [dict get $search high]]
                set value [char::get [list $corner $cell constraint $test $i $j]]
                set resolution [dict get $search resolution]
                if {$value < $wanted - 1e-12 || $value - $wanted > $resolution} {
                    lappend misses [format "%s (%d,%d) at %.15g ns for a crossing at %.15g ns, resolution %.5f ns" \
                        $test $i $j $value $wanted $resolution]
                }
            }
        }
    }
    if {[llength $misses]} { miss [join $misses "; "] }
  } $name $shape
}

# Fewer runs than seven bisection steps after the bracket ends, over all searches
case search_runs_fewer {} {
    global response corner cell
    lassign [standin search_runs_fewer $response] status message
    if {$status} { miss "stopped: $message" }
    set steps 0
    dict for {key search} [dict get $char::searches $corner $cell] { incr steps [dict get $search steps] }
    if {$steps >= 7 * 36} { miss "$steps steps for 36 searches" }
}

# Crossings just past each end of the bracket, and no capture anywhere, stop the run.
# The reach of the sharpest table point is 0.331 ns with the stand-in's 0.15 ns unit.
foreach {name edges pattern} {
    search_beyond_upper {setup_rise 0.3420 setup_fall -0.0957 hold_fall 0.0713 hold_rise -0.0322}
        "setup_rise at D slew 0.0186 ns, CLK slew 0.0186 ns: bracket end 0.3310 ns does not capture"
    search_beyond_lower {setup_rise 0.0231 setup_fall -0.0957 hold_fall 0.0713 hold_rise -0.3900}
        "hold_rise at D slew 0.0186 ns, CLK slew 0.0186 ns: bracket end -0.3310 ns does not fail, in the slot it shares with setup_fall"
    search_never_captures {setup_rise 9.0 setup_fall 9.0 hold_fall 9.0 hold_rise 9.0}
        "* bracket end * ns does not capture"
} {
    case $name {name edges pattern} {
        global response corner cell
        set reach [expr {0.0186 / 0.6 + 0.3}]
        if {abs($reach - 0.331) > 1e-9} { miss "reach is $reach ns" }
        lassign [standin $name [dict replace $response edges $edges]] status message
        if {!$status} { miss "the search finished" }
        if {![string match "char: */constraint/step0?: $pattern" $message]} { miss "message \"$message\"" }
        if {[dict exists $char::results $corner $cell constraint]} { miss "a constraint was stored" }
    } $name $edges $pattern
}

# The lower end of hold_rise passes by a hair: its crossing lies 1% of the decay
# length below the lower end
case search_just_below_lower {} {
    global response
    set reach 0.331
    set edge [expr {-$reach - 0.0002 - 0.02 * log(0.6 / 0.05)}]
    set shifted $response
    dict set shifted edges hold_rise $edge
    if {[crossing $shifted hold_rise $reach] >= -$reach} { miss "the crossing is not below the lower end" }
    lassign [standin search_just_below_lower $shifted] status message
    if {!$status} { miss "the search finished" }
    if {![string match "*hold_rise at D slew 0.0186 ns, CLK slew 0.0186 ns: bracket end -0.3310 ns does not fail, in the slot it shares with setup_fall" $message]} {
        miss "message \"$message\""
    }
}

case search_garbled {} {
    global response corner cell
    lassign [standin search_garbled [dict replace $response garble 3]] status message
    if {!$status} { miss "the search finished" }
    if {![string match "char: */constraint/step02: measurement * is nan" $message]} { miss "message \"$message\"" }
    if {[dict exists $char::results $corner $cell constraint]} { miss "a constraint was stored" }
}

# D-equals-Q hold tests

# Only the DD-SAFF has them
case equal_tests_of_cells {} {
    fresh
    foreach name [dict keys $cells::known] {
        dict set char::cellinfo $name [dict get $cells::known $name]
    }
    foreach {name wanted} {ovela_saff_1 {} sg13g2_dfrbp_1 {} ovela_ddsaff_1 {hold_fall_equal hold_rise_equal}} {
        set got [char::extra_tests $name]
        if {$got ne $wanted} { miss "$name has extra tests \"$got\"" }
    }
}

# The stand-in's D-equals-Q edges, each test its own, inside every bracket
set equal_response [dict replace $response equal {hold_fall_equal 0.0517 hold_rise_equal -0.0288}]

# Every D-equals-Q search lands on the pass side of its edge within its
# resolution, after exactly seven bisection steps
case equal_search_lands {} {
    global equal_response corner
    lassign [standin equal_search_lands $equal_response fresh_ddsaff] status message
    if {$status} { miss "stopped: $message" }
    set misses {}
    foreach test {hold_fall_equal hold_rise_equal} {
        set edge [dict get $equal_response equal $test]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                set search [dict get $char::searches $corner ovela_ddsaff_1 [list $i $j $test]]
                set value [char::get [list $corner ovela_ddsaff_1 constraint $test $i $j]]
                set resolution [dict get $search resolution]
                set modes [lsort -unique [lmap point [lrange [dict get $search points] 2 end] { lindex $point 3 }]]
                if {$value < $edge - 1e-12 || $value - $edge > $resolution} {
                    lappend misses [format "%s (%d,%d) at %.15g ns for an edge at %.15g ns, resolution %.5f ns" \
                        $test $i $j $value $edge $resolution]
                }
                if {[dict get $search steps] != 7 || $modes ne "bisect"} {
                    lappend misses "$test ($i,$j) took [dict get $search steps] steps by $modes"
                }
            }
        }
    }
    if {[llength $misses]} { miss [join $misses "; "] }
}

# The bracket deck orders the ends so that only its first slot needs a restore,
# and none runs again
case equal_bracket_order {} {
    global equal_response corner
    lassign [standin equal_bracket_order $equal_response fresh_ddsaff] status message
    if {$status} { miss "stopped: $message" }
    set folder [char::folder $corner ovela_ddsaff_1 constraint]
    set channel [open [file join $folder step00 deck.sp]]
    set bracket [read $channel]
    close $channel
    set channel [open [file join $folder step01 deck.sp]]
    set next [read $channel]
    close $channel
    set restores [regexp -all -line {^\* trial .*, after a restore, } $bracket]
    if {$restores != 1} { miss "$restores restores in the bracket deck" }
    set again [regexp -all -inline -line {^\* trial \S+_(?:low|high):} $next]
    if {[llength $again]} { miss "ran again: [join $again ", "]" }
}

# The stated hold is the larger of the two values, whichever test holds which
foreach {name test capture equal wanted by} {
    stated_fall_equal_larger   hold_fall  0.0210  0.0350  0.0350 hold_fall_equal
    stated_fall_equal_smaller  hold_fall  0.0350  0.0210  0.0350 hold_fall
    stated_rise_equal_larger   hold_rise -0.0400 -0.0120 -0.0120 hold_rise_equal
    stated_rise_equal_smaller  hold_rise -0.0120 -0.0400 -0.0120 hold_rise
} {
    case $name {test capture equal wanted by} {
        global corner
        fresh_ddsaff
        char::put [list $corner ovela_ddsaff_1 constraint $test 1 2] $capture
        char::put [list $corner ovela_ddsaff_1 constraint ${test}_equal 1 2] $equal
        lassign [char::stated_hold $corner ovela_ddsaff_1 $test 1 2] value setter
        if {$value != $wanted || $setter ne $by} { miss "stated $value by $setter" }
    } $test $capture $equal $wanted $by
}

# Whole runs with the D-equals-Q value above the capturing one in one table and
# below it in the other, then the other way round: the stated holds, the record
# of which test set them and the line that counts them
foreach {name edges counts} {
    stated_run_fall_equal {0.25 -0.1} "9 of 9 hold_fall and 0 of 9 hold_rise"
    stated_run_rise_equal {-0.1 0.25} "0 of 9 hold_fall and 9 of 9 hold_rise"
} {
    case $name {name edges counts} {
        global equal_response corner
        lassign $edges fall rise
        set shifted [dict replace $equal_response equal [list hold_fall_equal $fall hold_rise_equal $rise]]
        lassign [standin $name $shifted fresh_ddsaff] status message
        if {$status} { miss "stopped: $message" }
        set line "char: $corner ovela_ddsaff_1: D equal to Q sets the hold at $counts points"
        if {$line ni $::said} { miss "no line \"$line\" in $::said" }
        set file [char::folder $corner ovela_ddsaff_1 constraint/holds.txt]
        if {![file readable $file]} { miss "no $file" }
        set channel [open $file]
        set records {}
        foreach record [split [string trim [read $channel]] \n] { dict set records [lindex $record 0] [lrange $record 1 end] }
        close $channel
        set misses {}
        foreach {test edge} [list hold_fall $fall hold_rise $rise] {
            for {set i 0} {$i < 3} {incr i} {
                for {set j 0} {$j < 3} {incr j} {
                    set capture [char::get [list $corner ovela_ddsaff_1 constraint $test $i $j]]
                    set equal [char::get [list $corner ovela_ddsaff_1 constraint ${test}_equal $i $j]]
                    set by [expr {$edge > 0 ? "${test}_equal" : $test}]
                    set wanted [expr {$edge > 0 ? $equal : $capture}]
                    if {($edge > 0) != ($equal > $capture)} { lappend misses "$test ($i,$j): $capture against $equal" }
                    lassign [char::stated_hold $corner ovela_ddsaff_1 $test $i $j] value setter
                    if {$value != $wanted || $setter ne $by} { lappend misses "$test ($i,$j) stated $value by $setter" }
                    set record [list $test $capture ${test}_equal $equal stated $wanted by $by]
                    if {![dict exists $records [list $i $j $test]] || [dict get $records [list $i $j $test]] ne $record} {
                        lappend misses "$test ($i,$j) recorded \"[expr {[dict exists $records [list $i $j $test]] ? [dict get $records [list $i $j $test]] : ""}]\""
                    }
                }
            }
        }
        if {[dict size $records] != 18} { lappend misses "[dict size $records] records" }
        if {[llength $misses]} { miss [join $misses "; "] }
    } $name $edges $counts
}

# The bracket rule of a D-equals-Q search: outcomes are {distance stayed}
foreach {name low high message} {
    equal_bracket_holds       {1.2 0} {0.0 1} ""
    equal_bracket_low_holds   {0.0 1} {0.0 1} "hold_fall_equal here: bracket end -0.2000 ns does not fail"
    equal_bracket_high_moves  {1.2 0} {1.2 0} "hold_fall_equal here: bracket end 0.2000 ns disturbs Q"
} {
    case $name {low high message} {
        set search [search_at -0.2 0.2]
        dict set search kind equal
        set status [catch {char::search_ends $search hold_fall_equal here $low $high} said]
        if {$message eq "" && $status} { miss "refused: $said" }
        if {$message ne "" && !$status} { miss "accepted" }
        if {$message ne "" && $said ne $message} { miss "said \"$said\"" }
    } $low $high $message
}

# Edges just past each end of the bracket stop the run. The reach of the
# sharpest table point is 0.331 ns with the stand-in's 0.15 ns unit.
foreach {name equal pattern} {
    equal_beyond_upper {hold_fall_equal 0.3420 hold_rise_equal -0.0288}
        "hold_fall_equal at D slew 0.0186 ns, CLK slew 0.0186 ns: bracket end 0.3310 ns disturbs Q"
    equal_beyond_lower {hold_fall_equal 0.0517 hold_rise_equal -0.3420}
        "hold_rise_equal at D slew 0.0186 ns, CLK slew 0.0186 ns: bracket end -0.3310 ns does not fail"
} {
    case $name {name equal pattern} {
        global equal_response corner
        lassign [standin $name [dict replace $equal_response equal $equal] fresh_ddsaff] status message
        if {!$status} { miss "the search finished" }
        if {![string match "char: */constraint/step0?: $pattern" $message]} { miss "message \"$message\"" }
        if {[dict exists $char::results $corner ovela_ddsaff_1 constraint]} { miss "a constraint was stored" }
        if {[file exists [char::folder $corner ovela_ddsaff_1 constraint/holds.txt]]} { miss "holds.txt was written" }
    } $name $equal $pattern
}

case equal_garbled {} {
    global equal_response corner
    lassign [standin equal_garbled [dict replace $equal_response garble_equal 3] fresh_ddsaff] status message
    if {!$status} { miss "the search finished" }
    if {![string match "char: */constraint/step02: measurement hold_*_equal_?_?_q_min is nan" $message]} {
        miss "message \"$message\""
    }
    if {[dict exists $char::results $corner ovela_ddsaff_1 constraint]} { miss "a constraint was stored" }
}

# A line at least every tenth of the decks, and one at the end
case progress_tenths {} {
    global cases corner cell scratch
    fresh
    set ::said {}
    set pool::simulator [file join $cases complete.sh]
    try {
        pool::start 2
        for {set k 0} {$k < 25} {incr k} {
            char::run $corner $cell [file join $scratch progress $k] "* stand-in\n" {clock_to_q q_level} {apply {{values} {}}}
        }
        set status [catch pool::wait message]
    } finally {
        set pool::simulator ngspice
    }
    if {$status} { miss "stopped: $message" }
    set last 0
    foreach line $::said {
        if {[regexp {: (\d+) of 25 decks done, 0 setup and hold searches open$} $line -> done]} {
            if {$done - $last > 3} { miss "a gap from $last to $done decks" }
            set last $done
        } elseif {$line eq "char: $corner $cell: all 25 decks done"} {
            if {25 - $last > 3} { miss "a gap from $last to 25 decks" }
            set last 25
        } else {
            miss "line \"$line\""
        }
    }
    if {$last != 25} { miss "no closing line: $::said" }
}

# Limits

foreach {name factor wanted} {pushout_1.049 1.049 1 pushout_1.051 1.051 0} {
    case $name {factor wanted} {
        set nominal 0.2
        set outcome [char::passes [list [expr {$factor * $nominal}] 1] $nominal]
        if {$outcome != $wanted} { miss "passes says $outcome at $factor times the nominal" }
    } $factor $wanted
}

foreach {name share level message} {
    settle_low_9.9   0.099 0 ""
    settle_low_10.1  0.101 0 "Q is 0.121 V, not low"
    settle_high_9.9  0.099 1 ""
    settle_high_10.1 0.101 1 "Q is 1.079 V, not high"
} {
    case $name {share level message} {
        fresh
        set value [expr {$level ? (1 - $share) * [vdd] : $share * [vdd]}]
        set status [catch {char::check_level [vdd] $value $level Q} said]
        if {$message eq "" && $status} { miss "refused: $said" }
        if {$message ne "" && !$status} { miss "accepted [format %.4f $value] V" }
        if {$message ne "" && $said ne $message} { miss "said \"$said\"" }
    } $share $level $message
}

foreach {name share settled} {outcome_settle_9.9 0.099 1 outcome_settle_10.1 0.101 0} {
    case $name {share settled} {
        fresh
        foreach test {setup_rise setup_fall hold_fall hold_rise} {
            set slot [char::slot t 0.0186 0.0186 [list [list x $test 0.1]] 1]
            set before [dict get $slot before]
            set after [dict get $slot after]
            set values [dict create t_before [expr {$before ? (1 - $share) * [vdd] : $share * [vdd]}] t_delay 3e-10 \
                t_level [expr {$after ? (1 - $share) * [vdd] : $share * [vdd]}]]
            lassign [char::trial_outcome [vdd] $slot $values] ready delay got
            if {$got != $settled || $ready != $settled} { miss "$test ready $ready settled $got" }
            if {abs($delay - 0.3) > 1e-9} { miss "$test clock-to-Q $delay ns" }
        }
    } $share $settled
}

# The echo at the end of a control section closes its log
case log_control_complete {} {
    set values [measured log_control_complete control.log {state_current state_q}]
    if {$values ne {state_current 3.490869e-10 state_q 1.200000e+00}} { miss "read $values" }
}

case log_control_truncated {} {
    if {![catch {measured log_control_truncated control.log {state_current state_q} {^end of deck(.|\n)*}} said]} {
        miss "accepted $said"
    }
    if {$said ne "log is truncated"} { miss "said \"$said\"" }
}

case number_plain {} {
    set values [measured number_plain complete.log {clock_to_q q_level} {^clock_to_q .*$} "clock_to_q          =   -3.48967e-15"]
    if {[dict get $values clock_to_q] != -3.48967e-15} { miss "read $values" }
}

foreach {name line message} {
    number_suffix  "clock_to_q          =   -3.48967e-15x" "measurement clock_to_q is -3.48967e-15x"
    number_failed  "clock_to_q          =   failed"        "measurement clock_to_q is failed"
    number_nan     "clock_to_q          =   nan"           "measurement clock_to_q is nan"
    number_inf     "clock_to_q          =   inf"           "measurement clock_to_q is inf"
    number_missing ""                                      "measurement clock_to_q did not come back"
} {
    case $name {name line message} {
        if {![catch {measured $name complete.log {clock_to_q q_level} {^clock_to_q .*$} $line} said]} {
            miss "accepted $said"
        }
        if {$said ne $message} { miss "said \"$said\"" }
    } $name $line $message
}

# Picks

# Delay and slew of each output event in ns, as {c1 q} {c1 q_n} {c0 q} {c0 q_n}
foreach {name figures} {
    probe_largest_first {{0.30 0.12} {0.35 0.03} {0.25 0.09} {0.34 0.06}}
    probe_largest_last  {{0.30 0.06} {0.36 0.03} {0.25 0.09} {0.31 0.12}}
} {
    case $name {figures} {
        global corner cell
        fresh
        set half 20.0
        set values {}
        set wanted 0.0
        foreach {event time} [list c1 [expr {5 * $half}] c0 [expr {9 * $half}]] {
            foreach pin {q q_n} {
                set figures [lassign $figures figure]
                lassign $figure delay slew
                set wanted [expr {max($wanted, $delay + $slew / 0.6)}]
                dict set values ${event}_${pin}_mid [expr {($time + $delay) * 1e-9}]
                dict set values ${event}_${pin}_low [expr {($time + $delay - $slew / 2) * 1e-9}]
                dict set values ${event}_${pin}_high [expr {($time + $delay + $slew / 2) * 1e-9}]
            }
        }
        foreach {event} {hold0_rise hold0_fall capture1 hold1_rise hold1_fall capture0 fall1 fall0} {
            dict set values ${event}_supply -1e-15
            dict set values ${event}_clock 2e-15
        }
        foreach {level q q_n} {before1 0 1 after1 1 0 after0 0 1} {
            dict set values ${level}_q [expr {$q * [vdd]}]
            dict set values ${level}_q_n [expr {$q_n * [vdd]}]
        }
        char::probe_back $corner $cell fast 0.0186 0.001 $half $values
        foreach keys [list [list probe $corner $cell fast] [list probe $corner $cell unit]] {
            set worst [char::get $keys]
            if {![near $worst $wanted]} { miss "[lindex $keys end] is $worst ns, expected $wanted ns" }
        }
    } $figures
}

# The estimate takes the nearest run on each side of the criterion, whatever
# order the runs came in, and leaves out runs below the floor or unsettled
foreach {name points wanted} {
    estimate_sides_first {{0.10 0.33 1} {0.05 0.40 1} {0.20 0.309 1} {0.30 0.30 1} {-0.1 0.9 0}}
        {0.10 0.33 0.20 0.309}
    estimate_sides_last  {{-0.1 0.9 0} {0.30 0.30 1} {0.20 0.309 1} {0.05 0.40 1} {0.10 0.33 1}}
        {0.10 0.33 0.20 0.309}
    estimate_early_pair  {{0.25 0.306 1} {0.20 0.312 1} {0.40 0.3003 1}}
        {0.20 0.312 0.25 0.306}
    estimate_late_pair   {{0.05 0.50 1} {0.08 0.36 1} {0.02 0.60 0}}
        {0.05 0.50 0.08 0.36}
} {
    case $name {points wanted} {
        set nominal 0.3
        lassign $wanted t1 d1 t2 d2
        set y1 [expr {log($d1 / $nominal - 1)}]
        set y2 [expr {log($d2 / $nominal - 1)}]
        set expected [expr {$t1 + (log(0.05) - $y1) * ($t2 - $t1) / ($y2 - $y1)}]
        set got [char::estimate $points $nominal 0.01]
        if {$got eq "" || abs($got - $expected) > 1e-9} { miss "estimate $got, expected $expected" }
    } $points $wanted
}

# One run to go by: the decay length of three resolutions; none: no estimate
foreach {name points wanted} {
    estimate_single_early {{0.30 0.30 1} {0.20 0.306 1}} {0.20 0.306}
    estimate_single_late  {{0.30 0.30 1} {0.10 0.36 1}}  {0.10 0.36}
    estimate_none         {{0.30 0.30 1} {0.10 0.36 0} {0.20 0.3030 1}} {}
} {
    case $name {points wanted} {
        set got [char::estimate $points 0.3 0.01]
        if {$wanted eq ""} {
            if {$got ne ""} { miss "estimate $got from no usable run" }
            return
        }
        lassign $wanted t d
        set expected [expr {$t + 3 * 0.01 * (log($d / 0.3 - 1) - log(0.05))}]
        if {$got eq "" || abs($got - $expected) > 1e-9} { miss "estimate $got, expected $expected" }
    } $points $wanted
}

# The last step: a bracket within twice the resolution is closed by one run
# wherever the estimate lies; a wider one keeps a resolution from each end
foreach {name lower upper guess wanted} {
    next_close_low   0.100 0.115 0.101 0.105
    next_close_high  0.100 0.115 0.114 0.110
    next_wide_low    0.100 0.200 0.101 0.110
    next_wide_high   0.100 0.200 0.199 0.190
    next_outside     0.100 0.200 0.250 0.150
} {
    case $name {lower upper guess wanted} {
        set search [dict create lower $lower upper $upper resolution 0.01 stale 0 nominal 0.3 \
            points [list [list [expr {$guess - 3 * 0.01 * (log(0.02) - log(0.05))}] 0.306 1]]]
        lassign [char::next_value $search] value mode
        if {abs($value - $wanted) > 1e-9} { miss "next value $value ($mode), expected $wanted" }
    } $lower $upper $guess $wanted
}

# The next trial is expected to capture after an interpolation only
foreach {name mode wanted} {
    expect_interpolate interpolate capture
    expect_bisect      bisect      unknown
} {
    case $name {mode wanted} {
        set got [char::expectation $mode]
        if {$got ne $wanted} { miss "expected $got, wanted $wanted" }
    } $mode $wanted
}

case next_done {} {
    set search [dict create lower 0.100 upper 0.110 resolution 0.01 stale 0 nominal 0.3 points {}]
    lassign [char::next_value $search] value mode
    if {$value ne "" || $mode ne "done"} { miss "next value \"$value\" ($mode)" }
}

case next_stale_bisects {} {
    set search [dict create lower 0.100 upper 0.200 resolution 0.01 stale 3 nominal 0.3 \
        points {{0.15 0.306 1}}]
    lassign [char::next_value $search] value mode
    if {abs($value - 0.15) > 1e-9 || $mode ne "bisect"} { miss "next value $value ($mode)" }
}

# The deck puts each test D edge value ns before (setup) or after (hold) its clock edge
case deck_edges {} {
    global corner cell
    fresh
    set context [char::context $corner $cell]
    set slots [list \
        [char::slot a 0.51636 0.0186 [list [list x setup_rise 0.120]] 1] \
        [char::slot b 0.0186 2.5074 [list [list x hold_fall 0.070]] 0] \
        [char::slot c 0.0186 0.51636 [list [list x setup_fall -0.050] [list x hold_rise 0.300]] 0]]
    set deck [char::trial_deck $context 0.3 0.0075 $slots]
    set edges {}
    foreach {line name edge} [regexp -all -inline -line {^\* trial (\S+): .* clock edge at (\S+) ns$} $deck] {
        dict set edges $name $edge
    }
    regexp -line {^vd d 0 pwl\((.*)\)$} $deck -> points
    set middles {}
    set last [lindex $points 1]
    foreach {time level} $points {
        if {$level != $last && ($level == 0.0 || $level == [vdd])} { lappend middles [list $time $level] }
        set last $level
    }
    # D ramps read back at their 50% points from their ends and slews
    set found {}
    foreach {name offset slew} {a -0.120 0.51636 b 0.070 0.0186 c 0.050 0.0186 c 0.300 0.0186} {
        set wanted [expr {([dict get $edges $name] + $offset + $slew / 0.6 / 2) * 1e-9}]
        set hit 0
        foreach middle $middles {
            if {abs([lindex $middle 0] - $wanted) < 1e-14} { set hit 1 }
        }
        if {!$hit} { lappend found "$name $offset" }
    }
    if {[llength $found]} { miss "no D edge ending where [join $found ", "] puts it" }
    if {![regexp -line {^\.meas tran a_q when v\(q_rise\)=0\.6 rise=1 } $deck]} { miss "a's crossing is not a rise of Q" }
    if {![regexp -line {^\.meas tran c_q when v\(q_fall\)=0\.6 fall=1 } $deck]} { miss "c's crossing is not a fall of Q" }
}

# Slots without a restore follow a capture of the level they start from
case chain_restores {} {
    set slots [list \
        [char::slot p 0.0186 0.0186 [list [list x setup_rise 0.1]] 0 unknown] \
        [char::slot q 0.0186 0.0186 [list [list x setup_fall 0.1]] 0 capture] \
        [char::slot r 0.0186 0.0186 [list [list x hold_fall 0.1]] 0 capture]]
    set order [char::chain $slots]
    set q ""
    foreach slot $order {
        if {![dict get $slot restore] && $q ne [dict get $slot before]} {
            miss "[dict get $slot name] has no restore after [join [lmap s $order { dict get $s name }] ,]"
        }
        switch [dict get $slot expect] {
            capture { set q [dict get $slot after] }
            stay { set q [dict get $slot before] }
            default { set q "" }
        }
    }
}

# A slot expected to flip Q is followed without a restore by one that starts from the other level
case chain_flip {} {
    set slots [list \
        [char::slot p 0.0186 0.0186 [list [list x hold_fall_equal -0.3]] 0 flip] \
        [char::slot r 0.0186 0.0186 [list [list x setup_fall 0.1]] 0 capture] \
        [char::slot s 0.0186 0.0186 [list [list x setup_rise 0.1]] 0 capture]]
    set order [char::chain $slots]
    set names [lmap slot $order { dict get $slot name }]
    if {$names ne {s p r}} { miss "order [join $names ,]" }
    set restores [lmap slot $order { dict get $slot restore }]
    if {$restores ne {1 0 1}} { miss "restores $restores in the order [join $names ,]" }
}

# Times in ns where a source of a deck crosses half VDD
proc halfway {deck source} {
    if {![regexp -line "^v$source $source 0 pwl\\((.*)\\)$" $deck -> points]} { miss "no source $source" }
    set mid [expr {[vdd] / 2}]
    set times {}
    set previous {}
    foreach {time level} $points {
        if {$previous ne ""} {
            lassign $previous start from
            if {($from - $mid) * ($level - $mid) < 0 || ($level == $mid && $from != $mid)} {
                lappend times [expr {($start + ($mid - $from) * ($time - $start) / ($level - $from)) * 1e9}]
            }
        }
        set previous [list $time $level]
    }
    return $times
}

# Only the DD-SAFF's setup and hold decks add the node shunt capacitance
case deck_trial_options {} {
    global corner
    foreach {setup cell} {fresh ovela_saff_1 fresh_ddsaff ovela_ddsaff_1} {
        $setup
        set context [char::context $corner $cell]
        set slots [list [char::slot a 0.0186 0.0186 [list [list x setup_rise 0.1]] 1]]
        set deck [char::trial_deck $context 0.3 0.0075 $slots]
        if {![regexp -line {^\.options (.*)$} $deck -> options]} { miss "no .options line for $cell" }
        set want [expr {$cell eq "ovela_ddsaff_1" ? "$deck::coarse cshunt=5e-17 trtol=1" : $deck::coarse}]
        if {$options ne $want} { miss "$cell takes options {$options}, not {$want}" }
    }
}

# Only the DD-SAFF's transients start from a stored 0, and never its operating points
case deck_initial_state {} {
    global corner
    foreach {setup cell} {fresh ovela_saff_1 fresh_ddsaff ovela_ddsaff_1} {
        $setup
        set context [char::context $corner $cell]
        set transient [join [char::head $context "transient"] \n]
        set point [join [char::head $context "operating point" $deck::settled 0] \n]
        set want [expr {$cell eq "ovela_ddsaff_1" ? "\n.ic v(x1.qi)=0 v(x1.qbi)=[vdd]" : ""}]
        set found [expr {[regexp -line {^\.ic .*$} $transient line] ? "\n$line" : ""}]
        if {$found ne $want} { miss "$cell transient starts with {[string trim $found]}, not {[string trim $want]}" }
        if {[regexp -line {^\.ic } $point]} { miss "$cell operating point deck holds an .ic line" }
    }
}

# A capture's energy takes the clock fall after it, less the fall after an edge
# that captured nothing: each part less its own leakage, the edge less the load too
case capture_energy_sum {} {
    global corner cell
    fresh
    set vdd [vdd]
    foreach {state value} {{1 1 1} 2.0 {0 1 1} 1.0 {1 0 0} 4.0 {0 0 0} 3.0} {
        char::put [list $corner $cell leakage {*}$state] $value
    }
    foreach {name supply window} {capture1 20e-15 1.0 fall1 9e-15 2.0 hold1_fall 1e-15 0.5 \
            capture0 30e-15 1.0 fall0 4e-15 2.0 hold0_fall 5e-15 0.5} {
        char::put [list $corner $cell supply $name 0 0] $supply
        char::put [list $corner $cell window $name 0 0] $window
    }
    set load 0.001
    set charge [expr {$load * 1e-12 * $vdd * $vdd}]
    set rise [expr {(20e-15 - 2e-12 * 1e-9 - $charge + 9e-15 - 1e-12 * 2e-9 - 1e-15 + 1e-12 * 0.5e-9) * 1e12}]
    set fall [expr {(30e-15 - 4e-12 * 1e-9 - $charge + 4e-15 - 3e-12 * 2e-9 - 5e-15 + 3e-12 * 0.5e-9) * 1e12}]
    foreach {event want} [list c1 $rise c0 $fall] {
        set got [liberty::capture_energy $corner $cell $event 0 0 $load]
        if {abs($got - $want) > 1e-12} { miss "$event capture energy is $got pJ, not $want pJ" }
    }
}


# value ns after, keeps the clock high after that D edge at least as long as it
# was low before the test edge, and reads the extremes of Q and Q_N over the
# high phase, to the end of the clock fall
case deck_equal {} {
    global corner cell
    fresh
    set context [char::context $corner $cell]
    set slots [list \
        [char::slot a 0.0186 0.51636 [list [list x setup_rise 0.1]] 1] \
        [char::slot b 0.51636 0.51636 [list [list x hold_fall_equal 0.07]] 1 stay]]
    set deck [char::trial_deck $context 0.3 0.0075 $slots]
    set names [char::trial_names $slots]
    if {$names ne {a_before a_delay a_level b_before b_q_min b_q_max b_q_n_min b_q_n_max}} { miss "names $names" }
    if {![regexp -line {^\* trial b: .* clock edge at (\S+) ns$} $deck -> edge]} { miss "no note of b" }

    set clocks [halfway $deck clk]
    set datas [halfway $deck d]
    if {[llength $clocks] != 8 || [llength $datas] != 2} { miss "clock at $clocks, D at $datas" }
    lassign [lrange $clocks 5 7] low rise fall
    set ramp [expr {0.51636 / 0.6}]
    set moved [expr {[lindex $datas 1] + $ramp / 2}]
    if {abs($rise - $edge) > 1e-6} { miss "the test edge crosses at $rise ns, the note says $edge ns" }
    if {abs([lindex $datas 1] - $rise - 0.07) > 1e-6} { miss "D falls at [lindex $datas 1] ns for an edge at $rise ns" }
    if {$fall - $moved < $rise - $low - 1e-6} {
        miss [format "high for %.4f ns after the D edge, low for %.4f ns before the test edge" \
            [expr {$fall - $moved}] [expr {$rise - $low}]]
    }

    set from [expr {($rise - $ramp / 2) * 1e-9}]
    set to [expr {($fall + 0.0186 / 0.6 / 2) * 1e-9}]
    foreach node {q q_n} {
        foreach extreme {min max} {
            set pattern "^\\.meas tran b_${node}_$extreme $extreme v\\($node\\) from=(\\S+) to=(\\S+)$"
            if {![regexp -line $pattern $deck -> start stop]} { miss "no $extreme of $node for b" }
            if {abs($start - $from) > 1e-15 || abs($stop - $to) > 1e-15} { miss "b_${node}_$extreme from $start to $stop" }
        }
    }
    if {[regexp -line {^\.meas tran b_(q|delay|level) } $deck]} { miss "b has a crossing or level measurement" }
}

# Q and Q_N must each stay within 10% of their rails
foreach {name share stayed} {outcome_equal_9.9 0.099 1 outcome_equal_10.1 0.101 0} {
    case $name {share stayed} {
        fresh
        foreach test {hold_fall_equal hold_rise_equal} {
            set slot [char::slot t 0.0186 0.0186 [list [list x $test 0.1]] 1 stay]
            set q [dict get $slot before]
            set rails [list q_min $q q_max $q q_n_min [expr {1 - $q}] q_n_max [expr {1 - $q}]]
            foreach moved [dict keys $rails] {
                set values [dict create t_before [expr {$q * [vdd]}]]
                dict for {measure rail} $rails {
                    set off [expr {$measure eq $moved ? $share : 0.0}]
                    dict set values t_$measure [expr {$rail ? (1 - $off) * [vdd] : $off * [vdd]}]
                }
                lassign [char::trial_outcome [vdd] $slot $values] ready distance got
                if {!$ready || $got != $stayed} { miss "$test with $moved off: ready $ready, stayed $got" }
                if {abs($distance - $share * [vdd]) > 1e-9} { miss "$test with $moved off: distance $distance V" }
            }
        }
    } $share $stayed
}

# The agreement table of two runs

# A Liberty of one cell with only its setup and hold tables, each {test values}
proc constraint_liberty {file tables} {
    set index {index_1 ("0.0186, 0.51636, 2.5074");\n        index_2 ("0.0186, 0.51636, 2.5074");}
    set text "library (check) \{\n  time_unit : \"1ns\";\n  cell (ovela_saff_1) \{\n    pin (D) \{\n      direction : input;\n"
    foreach {type rise fall} {setup_rising setup_rise setup_fall hold_rising hold_rise hold_fall} {
        append text "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : $type;\n"
        foreach {kind test} [list rise_constraint $rise fall_constraint $fall] {
            if {![dict exists $tables $test]} continue
            set values [dict get $tables $test]
            set rows [join [lmap k {0 3 6} { format {"%s"} [join [lrange $values $k [expr {$k + 2}]] ", "] }] ", "]
            append text "        $kind (constraint_3x3) \{\n        [subst $index]\n        values ($rows);\n        \}\n"
        }
        append text "      \}\n"
    }
    append text "    \}\n  \}\n\}\n"
    write $file $text
}

# Search records with one resolution for every point, in ns
proc search_record {file resolution} {
    set lines {}
    foreach test {setup_rise setup_fall hold_fall hold_rise} {
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lappend lines [list [list $i $j $test] nominal 0.3 resolution $resolution value 0.1 steps 4 points {}]
            }
        }
    }
    write $file [join $lines \n]\n
}

# Run the agreement script: exit status, stdout, stderr
proc agreement {name before after record} {
    global scratch
    return [script [file join $scratch agreement $name] agreement.tcl ovela_saff_1 $before $after $record]
}

# One value moved by a difference in ps; the bound is the resolution or 3 ps
foreach {name resolution difference within} {
    agree_resolution_inside  0.010  9.9 yes
    agree_resolution_outside 0.010 10.1 no
    agree_resolution_below   0.010 -10.1 no
    agree_floor_inside       0.001  2.9 yes
    agree_floor_outside      0.001 -3.1 no
} {
    case $name {name resolution difference within} {
        global scratch
        set folder [file join $scratch agreement $name]
        set base {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
        set tables {}
        foreach test {setup_rise setup_fall hold_rise hold_fall} { dict set tables $test $base }
        constraint_liberty $folder/before.lib $tables
        dict set tables hold_fall [lreplace $base 4 4 [expr {0.5 + $difference / 1000.0}]]
        constraint_liberty $folder/after.lib $tables
        search_record $folder/searches.txt $resolution
        lassign [agreement $name $folder/before.lib $folder/after.lib $folder/searches.txt] code out err
        if {$code != 0} { miss "exit $code: $err" }
        set row [lsearch -inline -regexp [split $out \n] {^\| hold_fall \| 0.51636 \| 0.51636 \|}]
        if {[lindex [split $row |] 8] ne " $within "} { miss "row \"$row\"" }
        set wanted [expr {$within eq "yes" ? 36 : 35}]
        if {![string match "*$wanted of 36 points agree." $out]} { miss "summary [lindex [split $out \n] end]" }
    } $name $resolution $difference $within
}

foreach {name damage pattern} {
    agree_missing_after   {file delete $folder/after.lib} "agreement: *no file*after.lib"
    agree_missing_record  {file delete $folder/searches.txt} "agreement: no search record *searches.txt"
    agree_garbled_record  {write $folder/searches.txt "{0 0 setup_rise} nominal 0.3 resolution x steps 4\n"} "agreement: *searches.txt line 1: resolution x, steps 4"
    agree_missing_table   {constraint_liberty $folder/after.lib {setup_rise {1 2 3 4 5 6 7 8 9}}} "agreement: *after.lib: setup_rising has 0 fall_constraint tables"
} {
    case $name {name damage pattern} {
        global scratch
        set folder [file join $scratch agreement $name]
        set tables {}
        foreach test {setup_rise setup_fall hold_rise hold_fall} { dict set tables $test {1 2 3 4 5 6 7 8 9} }
        constraint_liberty $folder/before.lib $tables
        constraint_liberty $folder/after.lib $tables
        search_record $folder/searches.txt 0.01
        eval $damage
        lassign [agreement $name $folder/before.lib $folder/after.lib $folder/searches.txt] code out err
        if {$code != 1} { miss "exit $code" }
        if {![string match $pattern $err]} { miss "stderr \"$err\"" }
    } $name $damage $pattern
}

# Second simulations

# Piecewise-linear source from 0 V, toggling at the 50% points of a list of times in ns
proc toggles {name node vdd ramp times} {
    set points {0 0}
    set level 0.0
    foreach time $times {
        set begin [expr {$time - $ramp / 2}]
        lappend points [format %.6gn $begin] $level
        set level [expr {$level > 0 ? 0.0 : $vdd}]
        lappend points [format %.6gn [expr {$begin + $ramp}]] $level
    }
    return "$name $node 0 pwl([join $points " "])"
}

proc title {text} {
    global corner cell env netlist
    set info [dict get $char::corners $corner]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [list "* $cell $text, $corner" ".lib \"$models\" mos_[dict get $info process]" \
        ".include \"$netlist\"" ".temp [dict get $info temp]"]
}

# Node voltages that set a stored state {CLK D Q}
# S and R alone leave the latch balanced while CLK is low, so QI and QBI, which the
# extracted netlist names after the CDL, are set as well.
proc stored {instance suffix state} {
    lassign $state clock data q
    set vdd [vdd]
    set high [expr {$q * $vdd}]
    set low [expr {(1 - $q) * $vdd}]
    set s [expr {$clock && $q ? 0.0 : $vdd}]
    set r [expr {$clock && !$q ? 0.0 : $vdd}]
    return "v(q$suffix)=$high v(q_n$suffix)=$low v($instance.qi)=$high v($instance.qbi)=$low v($instance.s)=$s v($instance.r)=$r"
}

# Each state in its own cell with its own supply, read at the operating point
set leakage_states {{0 1 0} {0 0 0} {1 1 0} {1 0 0} {1 0 1}}

proc operating_deck {} {
    global cell leakage_states
    set vdd [vdd]
    set lines [title "operating point of five stored states"]
    lappend lines "vvss vss 0 0"
    set nodesets {}
    foreach state $leakage_states {
        lassign $state clock data q
        set tag _[join $state ""]
        lappend lines "vvdd$tag vdd$tag 0 $vdd" "vclk$tag clk$tag 0 [expr {$clock * $vdd}]" \
            "vd$tag d$tag 0 [expr {$data * $vdd}]" "xdut$tag q$tag q_n$tag clk$tag d$tag vdd$tag vss $cell"
        lappend nodesets [stored xdut$tag $tag $state]
        lappend lines ".meas tran supply$tag find i(vvdd$tag) at=1p" ".meas tran level$tag find v(q$tag) at=1p"
    }
    # read the operating point through a 2 ps transient, because the pool reads .meas results only
    lappend lines ".nodeset [join $nodesets " "]" ".tran 0.1p 2p" ".end"
    return [join $lines \n]\n
}

proc operating_names {} {
    global leakage_states
    set names {}
    foreach state $leakage_states { lappend names supply_[join $state ""] level_[join $state ""] }
    return $names
}

# D toggles with CLK held low, a capture of 0, then D toggles with CLK held high.
# The first toggle of each train is left out, because the inner nodes of the sense
# amplifier drift during the quiet time before it and its edges draw more.
proc energy_deck {slew sharp gap count} {
    global cell
    set vdd [vdd]
    set ramp [expr {$slew / 0.6}]
    set edges [expr {2 * ($count + 1)}]
    set low_start 10.0
    set low_end [expr {$low_start + $edges * $gap}]
    set capture [expr {$low_end + $gap / 2}]
    set high_start [expr {$low_end + 2 * $gap}]
    set high_end [expr {$high_start + $edges * $gap}]

    set data {}
    set lines [title "D energy, D slew $slew ns, CLK held low and then high"]
    lappend lines ".options reltol=1e-4" "vvdd vdd 0 $vdd" "vvss vss 0 0" "xdut q q_n clk d vdd vss $cell"
    lappend lines [toggles vclk clk $vdd [expr {$sharp / 0.6}] [list 2.0 6.0 $capture]]
    foreach {phase start} [list low $low_start high $high_start] {
        for {set m 0} {$m < $edges} {incr m} {
            set time [expr {$start + $m * $gap}]
            lappend data $time
            if {$m < 2} continue
            set name ${phase}_[expr {$m % 2 ? "fall" : "rise"}][expr {$m / 2}]
            set from [expr {$time - $ramp / 2}]
            lappend lines ".meas tran $name integ i(vvdd) from=[format %.6gn $from] to=[format %.6gn [expr {$from + $gap}]]"
        }
    }
    lappend lines [toggles vd d $vdd $ramp $data]
    lappend lines ".meas tran q_low find v(q) at=[format %.6gn [expr {$low_end - $gap / 10}]]"
    lappend lines ".meas tran q_high find v(q) at=[format %.6gn $high_end]"
    lappend lines ".nodeset [stored xdut {} {0 0 0}]" ".tran 10p [format %.6gn [expr {$high_end + $gap / 2}]]" ".end"
    return [join $lines \n]\n
}

proc energy_names {count} {
    set names {q_low q_high}
    foreach phase {low high} {
        for {set k 1} {$k <= $count} {incr k} { lappend names ${phase}_rise$k ${phase}_fall$k }
    }
    return $names
}

# Liberty cell of the build, loaded once
proc library_cell {} {
    global liberty cell
    if {[info exists ::library]} { return $::library }
    if {![file isfile $liberty]} { miss "no Liberty at $liberty (make liberty writes it)" }
    set ::library [libread::cell [libread::load $liberty $cell] $cell]
    return $::library
}

# Both decks through the pool, run once for every case that needs them
set gap 5.0
set count 4

proc simulated {} {
    if {![info exists ::simulated]} {
        if {[catch simulate result]} {
            set ::simulated [list failed $result]
        } else {
            set ::simulated [list done $result]
        }
    }
    lassign $::simulated state result
    if {$state eq "failed"} { miss $result }
    return $result
}

proc simulate {} {
    global netlist scratch gap count
    if {![file isfile $netlist]} { miss "no extracted netlist at $netlist" }
    set pin [lindex [libread::find [library_cell] pin D] 0]
    set power [lindex [libread::find $pin internal_power] 0]
    set slews [dict get [libread::table [lindex [libread::find $power rise_power] 0]] index_1]
    set slew [lindex $slews 1]

    fresh
    set ::answers {}
    pool::start 2
    pool::submit [file join $scratch second operating] [operating_deck] [operating_names] {dict set ::answers operating}
    pool::submit [file join $scratch second energy] [energy_deck $slew [lindex $slews 0] $gap $count] \
        [energy_names $count] {dict set ::answers energy}
    pool::wait
    return [dict create slew $slew {*}$::answers]
}

# Static power of a stored state in pW, with its Q checked at 10% of VDD
proc static_power {state} {
    set tag _[join $state ""]
    set values [dict get [simulated] operating]
    set q [dict get $values level$tag]
    if {abs($q - [lindex $state 2] * [vdd]) > 0.1 * [vdd]} {
        miss "the operating point of state $state has Q at [format %.3f $q] V"
    }
    return [expr {-[dict get $values supply$tag] * [vdd] * 1e12}]
}

# Energy of one D edge in pJ: the mean over the train, less the static power over its window
proc edge_energy {phase direction state} {
    global gap count
    set values [dict get [simulated] energy]
    set sum 0.0
    for {set k 1} {$k <= $count} {incr k} {
        set sum [expr {$sum + [dict get $values ${phase}_${direction}$k]}]
    }
    return [expr {-$sum / $count * [vdd] * 1e12 - [static_power $state] * $gap * 1e-9}]
}

# Every figure must lie within 10% of the second simulation or within 0.02 fJ, whichever
# is larger. At this point the rises are several hundredths of a fJ and the falls a few
# fJ, so a factor of 2 on any of them or a swapped rise and fall is beyond the bound.
foreach {name phase when rise_state fall_state} {
    d_energy_clock_low  low  !CLK {0 1 0} {0 0 0}
    d_energy_clock_high high CLK  {1 1 0} {1 0 0}
} {
    case $name {phase when rise_state fall_state} {
        set values [dict get [simulated] energy]
        foreach probe {q_low q_high} {
            if {[dict get $values $probe] > 0.1 * [vdd]} { miss "Q is not low at $probe in the energy deck" }
        }
        set power ""
        foreach group [libread::find [lindex [libread::find [library_cell] pin D] 0] internal_power] {
            if {[libread::attr $group when] eq $when} { set power $group }
        }
        if {$power eq ""} { miss "no D internal_power when $when" }
        set reasons {}
        foreach {direction state} [list rise $rise_state fall $fall_state] {
            set table [libread::table [lindex [libread::find $power ${direction}_power] 0]]
            set written [lindex [dict get $table values] 1]
            set ours [edge_energy $phase $direction $state]
            set bound [expr {max(0.1 * abs($ours), 2e-5)}]
            if {abs($written - $ours) > $bound} {
                lappend reasons [format "%s_power is %.3g pJ, the second simulation gives %.3g pJ" $direction $written $ours]
            }
        }
        if {[llength $reasons]} { miss [join $reasons "; "] }
    } $phase $when $rise_state $fall_state
}

# The Liberty figure must lie within 10% of the operating point
case leakage_clk1_d0_q1 {} {
    set written ""
    foreach group [libread::find [library_cell] leakage_power] {
        if {[libread::attr $group when] eq "CLK&!D&Q"} { set written [libread::attr $group value] }
    }
    if {$written eq ""} { miss "no leakage_power when CLK&!D&Q" }
    set ours [static_power {1 0 1}]
    if {abs($written - $ours) > 0.1 * $ours} {
        miss [format "leakage is %.1f pW, the operating point gives %.1f pW" $written $ours]
    }
}

# Operating-point guesses: an inner node between 10% and 90% of VDD gets none,
# one just outside either limit gets one, Q and Q_N always get one, and a level
# past a rail starts at the rail
case state_guesses_mid_level {} {
    global cell corner
    fresh
    set vdd [vdd]
    write [file join $char::netlists $cell.spice] \
        "* stand-in\nX0 a b c h nmos\nX1 e f a h nmos\nC0 g h 1f\n"
    set context [char::context $corner $cell]
    set nets [char::inner_nets [dict get $context netlist] [dict get $context ports]]
    set levels [dict create a [expr {0.099 * $vdd}] b [expr {0.101 * $vdd}] c [expr {0.899 * $vdd}] \
        h [expr {0.901 * $vdd}] e [expr {1.05 * $vdd}] f [expr {-0.02 * $vdd}] g [expr {0.5 * $vdd}]]
    set values [dict create state3_q [expr {0.5 * $vdd}] state3_q_n [expr {0.95 * $vdd}]]
    set index 0
    foreach net $nets {
        if {[dict exists $levels $net]} { dict set values state3_net$index [dict get $levels $net] }
        incr index
    }
    set got [char::state_guesses $context $values 3]
    set wanted [list "v(q)=[format %.6g [expr {0.5 * $vdd}]]" "v(q_n)=[format %.6g [expr {0.95 * $vdd}]]"]
    foreach net $nets {
        switch -- $net {
            a { lappend wanted "v(x1.a)=[format %.6g [expr {0.099 * $vdd}]]" }
            h { lappend wanted "v(x1.h)=[format %.6g [expr {0.901 * $vdd}]]" }
            e { lappend wanted "v(x1.e)=[format %.6g $vdd]" }
            f { lappend wanted "v(x1.f)=0" }
        }
    }
    if {$got ne $wanted} { miss "guesses $got, wanted $wanted" }
}

# The DD-SAFF's clock energy with D equal to Q: a second simulation of idle clock
# cycles on the extracted cell at tt_1p20V_25C, against the Liberty's CLK rise plus
# fall energy when D&Q at the sharpest slew. The recharge that follows a capture,
# about 4 fJ, must not be in it, and 0.2 fJ catches it.
case dd_idle_clock_energy {} {
    global root corner scratch liberty env
    set dd ovela_ddsaff_1
    set extracted [file join $root build extracted $dd.spice]
    if {![file isfile $extracted]} { miss "no extracted netlist at $extracted" }
    if {![file isfile $liberty]} { miss "no Liberty at $liberty" }
    fresh
    set vdd [vdd]
    set info [dict get $char::corners $corner]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set ramp [expr {0.0186 / 0.6}]

    # five clock pulses 4 ns apart, then 12 ns with the clock low
    set points {0 0}
    foreach start {2 6 10 14 18} {
        lappend points ${start}n 0 [expr {$start + $ramp}]n $vdd [expr {$start + 2}]n $vdd [expr {$start + 2 + $ramp}]n 0
    }
    set lines [list "* $dd idle clock cycles, $corner" ".lib \"$models\" mos_[dict get $info process]" \
        ".include \"$extracted\"" ".temp [dict get $info temp]" ".options $deck::accurate" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "vclk clk 0 pwl([join $points " "])" "vd d 0 $vdd" \
        "x1 q q_n clk d vdd vss $dd" "cq q 0 1f" "cqn q_n 0 1f" ".ic v(x1.qi)=$vdd v(x1.qbi)=0" \
        ".meas tran clocked integ i(vvdd) from=5.9n to=17.9n" ".meas tran quiet integ i(vvdd) from=22n to=34n" \
        ".meas tran level find v(q) at=34n" ".tran 2p 34n 0 20p" ".end"]
    set ::answers {}
    pool::start 1
    pool::submit [file join $scratch idle] [join $lines \n]\n {clocked quiet level} {dict set ::answers idle}
    pool::wait
    set values [dict get $::answers idle]
    if {abs([dict get $values level] - $vdd) > 0.1 * $vdd} { miss "Q is [dict get $values level] V, not high" }
    set simulated [expr {-([dict get $values clocked] - [dict get $values quiet]) * $vdd / 3 * 1e15}]

    set stated ""
    set cell [libread::cell [libread::load $liberty $dd] $dd]
    foreach group [libread::find [lindex [libread::find $cell pin CLK] 0] internal_power] {
        if {[libread::attr $group when] ne "D&Q"} continue
        set stated 0.0
        foreach direction {rise fall} {
            set table [libread::table [lindex [libread::find $group ${direction}_power] 0]]
            set stated [expr {$stated + [lindex [dict get $table values] 0 0] * 1e3}]
        }
    }
    if {$stated eq ""} { miss "no CLK internal_power when D&Q for $dd" }
    if {abs($simulated - $stated) > 0.2} {
        miss [format "an idle clock cycle draws %.3f fJ in ngspice, the Liberty states %.3f fJ" $simulated $stated]
    }
}

puts "$passed passed, [expr {$failed + $listed}] failed ($listed listed in signoff/pending)"
exit [expr {$failed > 0}]
