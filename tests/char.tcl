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

# Run char.tcl: exit status, stdout and stderr
proc characterise {name args} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set code 0
    set command [list [info nameofexecutable] [file join $root char char.tcl] {*}$args]
    if {[catch {exec {*}$command < /dev/null > $folder/stdout.log 2> $folder/stderr.log} problem options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} { miss "char.tcl did not run: $problem" }
    }
    set streams {}
    foreach stream {stdout stderr} {
        set channel [open $folder/$stream.log]
        lappend streams [string trimright [read $channel] \n]
        close $channel
    }
    return [list $code {*}$streams]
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

# Measurement values of a constraint run; each test is given as {delay_ns settled}
proc constraint_values {half tests} {
    set values {}
    set k 1
    foreach {name level} $char::constraint_tests {
        lassign [dict get $tests $name] delay settled
        set edge [expr {(2 * $k + 1) * $half}]
        set rail [expr {$level == $settled ? [vdd] : 0.0}]
        dict set values ${name}_q [expr {($edge + $delay) * 1e-9}]
        dict set values ${name}_level $rail
        incr k 2
    }
    return $values
}

# A search at the first table point with its bracket ends set
proc bracket {low high half} {
    global corner cell
    fresh
    set key [list $corner $cell 0 0]
    dict set char::searches $key [dict create low $low high $high half $half step 0.001 \
        data 0.0186 clock 0.0186 count 0 nominal {} ends {}]
    return $key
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

case bracket_low_passes {} {
    set key [bracket -0.2 0.2 2.0]
    set low {setup_rise {0.6 1} setup_fall {0.15 0} hold_fall {0.15 0} hold_rise {0.15 1}}
    set high {setup_rise {0.15 1} setup_fall {0.15 1} hold_fall {0.15 1} hold_rise {0.15 1}}
    char::constraint_back $key low {} [constraint_values 2.0 $low]
    if {![catch {char::constraint_back $key high {} [constraint_values 2.0 $high]} message]} {
        miss "no error"
    }
    if {$message ne "hold_rise bracket end -0.2000 ns does not fail"} { miss "error \"$message\"" }
}

case bracket_high_misses {} {
    set key [bracket -0.2 0.2 2.0]
    set low {setup_rise {0.15 0} setup_fall {0.15 0} hold_fall {0.15 0} hold_rise {0.15 0}}
    set high {setup_rise {0.15 1} setup_fall {0.15 0} hold_fall {0.15 1} hold_rise {0.15 1}}
    char::constraint_back $key high {} [constraint_values 2.0 $high]
    if {![catch {char::constraint_back $key low {} [constraint_values 2.0 $low]} message]} {
        miss "no error"
    }
    if {$message ne "setup_fall bracket end 0.2000 ns does not capture"} { miss "error \"$message\"" }
}

# The stand-in lets every test settle at once, so the lower bracket end passes
case search_low_end_passes {} {
    global cases corner cell
    fresh
    char::put [list probe $corner $cell unit] 0.15
    set pool::simulator [file join $cases settles.tcl]
    pool::start 2
    char::search $corner $cell 0 0
    set status [catch pool::wait message]
    set pool::simulator ngspice
    if {!$status} { miss "the search finished" }
    set pattern "char: */constraint_0_0/*: setup_rise bracket end -* ns does not fail"
    if {![string match $pattern $message]} { miss "message \"$message\", expected \"$pattern\"" }
    if {[dict exists $char::results $corner $cell constraint]} { miss "a constraint was stored" }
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
        global corner
        fresh
        set half 2.0
        set values [constraint_values $half {setup_rise {0.15 1} setup_fall {0.15 1} hold_fall {0.15 1} hold_rise {0.15 1}}]
        foreach {test level} $char::constraint_tests {
            dict set values ${test}_level [expr {$level ? (1 - $share) * [vdd] : $share * [vdd]}]
        }
        dict for {test outcome} [char::constraint_outcome $corner $half $values] {
            if {[lindex $outcome 1] != $settled} { miss "$test settled is [lindex $outcome 1]" }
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
        foreach {event} {hold0_rise hold0_fall capture1 hold1_rise hold1_fall capture0} {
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

# Each test passes from its threshold up; a miss is either late (1.3 times) or at the wrong rail
foreach {name thresholds} {
    bisection_passes_first {setup_rise {-0.071 late} setup_fall {-0.213 wrong} hold_fall {-0.002 late} hold_rise {-0.150 wrong}}
    bisection_fails_first  {setup_rise {0.071 wrong} setup_fall {0.213 late} hold_fall {0.002 wrong} hold_rise {0.150 late}}
} {
    case $name {thresholds} {
        global corner cell
        fresh
        char::put [list probe $corner $cell unit] 0.15
        set ::queue {}
        rename char::submit_constraint char::submit_pool
        proc char::submit_constraint {key name tests} { lappend ::queue [list $key $name $tests] }
        set tried {}
        try {
            char::search $corner $cell 0 0
            while {[llength $::queue]} {
                set ::queue [lassign $::queue job]
                lassign $job key name tests
                set search [dict get $char::searches $key]
                set outcomes {}
                dict for {test value} $tests {
                    lassign [dict get $thresholds $test] threshold kind
                    set pass [expr {$value >= $threshold}]
                    dict lappend tried $test [list $value $pass]
                    set delay [expr {$pass || $kind eq "wrong" ? 0.15 : 0.195}]
                    dict set outcomes $test [list $delay [expr {$pass || $kind eq "late"}]]
                }
                char::constraint_back $key $name $tests [constraint_values [dict get $search half] $outcomes]
            }
        } finally {
            rename char::submit_constraint {}
            rename char::submit_pool char::submit_constraint
        }
        set search [dict get $char::searches [list $corner $cell 0 0]]
        set resolution [expr {([dict get $search high] - [dict get $search low]) / 2 ** $cells::steps}]
        dict for {test outcome} $thresholds {
            set threshold [lindex $outcome 0]
            set smallest ""
            foreach try [dict get $tried $test] {
                lassign $try value pass
                if {$pass && ($smallest eq "" || $value < $smallest)} { set smallest $value }
            }
            set result [char::get [list $corner $cell constraint $test 0 0]]
            if {$result != $smallest} { miss "$test is $result ns, the smallest passing value tried is $smallest ns" }
            if {$result < $threshold || $result - $threshold > $resolution} {
                miss "$test is $result ns for a threshold of $threshold ns"
            }
        }
    } $thresholds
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

puts "$passed passed, [expr {$failed + $listed}] failed ($listed listed in signoff/pending)"
exit [expr {$failed > 0}]
