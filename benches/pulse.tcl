# Pulse bench figures

# schedule of benches/pulse.sp
set edges_expected 8
set runs {1f 1s 8f 8s}

proc fail {message} {
    puts stderr "pulse: $message"
    exit 1
}

source [file join [file dirname [info script]] waveform.tcl]

# Columns of one run: its clock, pulse, probed latch, and each Q with its data
proc run_columns {run} {
    lassign [split $run ""] load slew
    if {$load == 1} {
        set probed xff_$run
        set flops [list q_$run d]
    } else {
        set probed xff_${run}_1
        set flops {}
        for {set index 1} {$index <= $load} {incr index} {
            lappend flops q_${run}_$index [expr {$index % 2 ? "d" : "dn"}]
        }
    }
    return [dict create clock clk_$slew pulse p_$run qi $probed.qi qbi $probed.qbi flops $flops]
}

# First of a sorted list of times inside a window, or none
proc first {times from to} {
    foreach time $times {
        if {$time >= $to} break
        if {$time >= $from} { return $time }
    }
    return ""
}

# Highest value of a column inside a window
proc highest {rows index from to} {
    set peak ""
    for {set at [locate $rows $from]} {$at < [llength $rows]} {incr at} {
        if {[lindex $rows $at 0] > $to} break
        set value [lindex $rows $at $index]
        if {$peak eq "" || $value > $peak} { set peak $value }
    }
    return $peak
}

# Judge one run's pulse, captures and margins in every window of its clock
proc judge {names rows run windows period vdd} {
    set half [expr {$vdd / 2.0}]
    set columns [run_columns $run]
    set pulse [lsearch -exact $names [dict get $columns pulse]]
    set rises [rising $rows $pulse $half]
    set falls [falling $rows $pulse $half]
    set flips [list \
        0 [rising $rows [lsearch -exact $names [dict get $columns qbi]] $half] \
        1 [rising $rows [lsearch -exact $names [dict get $columns qi]] $half]]

    set widths {}
    set delays {}
    set peaks {}
    set margins {}
    set at_edge {}
    set errors 0
    set longest 0.0
    set held 0
    foreach window $windows {
        lassign $window edge end
        set length [expr {$end - $edge}]
        set longest [expr {max($longest, $length)}]

        # measure the pulse
        set rise [first $rises $edge $end]
        set delay ""
        set margin ""
        if {$rise eq ""} {
            lappend widths 0.0
        } else {
            set fall [first $falls $rise $end]
            if {$fall eq ""} { set fall $end }
            lappend widths [expr {$fall - $rise}]
            set delay [expr {$rise - $edge}]
            lappend delays $delay
        }
        set peak [highest $rows $pulse $edge $end]
        if {$peak eq ""} { fail "no sample of [dict get $columns pulse] after the edge at [format %.4g $edge] s" }
        lappend peaks $peak

        # check every Q against its data at the edge
        set values {}
        foreach {q data} [dict get $columns flops] {
            set value [expr {[sample $rows [lsearch -exact $names $data] $edge] >= $half}]
            lappend values $value
            set level [sample $rows [lsearch -exact $names $q] [expr {$edge + 0.9 * $period}]]
            if {abs($level - $value * $vdd) > 0.1 * $vdd} { incr errors }
        }

        # time the probed latch's flip where its data changes
        set value [lindex $values 0]
        if {$value != $held} {
            set flip [first [dict get $flips $value] $edge $end]
            if {$rise eq "" || $flip eq ""} {
                set margin [expr {-$length}]
            } else {
                set margin [expr {$fall - $flip}]
            }
            lappend margins $margin
        }
        set held $value
        if {$delay eq ""} { set delay $length }
        lappend at_edge [list $delay $margin $peak]
    }

    # A run without a single pulse reads as late as its longest window.
    if {[llength $delays] == 0} { set delays [list $longest] }
    if {[llength $margins] == 0} { fail "the data of [dict get $columns qi] never changes at an edge" }
    return [dict create widths $widths delays $delays peaks $peaks margins $margins errors $errors at_edge $at_edge]
}

# Gather one measure of several runs
proc gather {results measure selected} {
    set values {}
    foreach run $selected { lappend values {*}[dict get $results $run $measure] }
    return $values
}

proc least {values} { return [tcl::mathfunc::min {*}$values] }
proc greatest {values} { return [tcl::mathfunc::max {*}$values] }
proc ps {seconds} { return [format %.1f [expr {$seconds * 1e12}]] }

# Run only when called, so tests can load the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Find the run's waveform and supply
    lassign [run_inputs pulse.dat] file vdd
    set half [expr {$vdd / 2.0}]

    lassign [load $file] names rows
    set wanted {d dn}
    foreach run $runs {
        set columns [run_columns $run]
        lappend wanted {*}[dict values [dict remove $columns flops]]
        foreach {q data} [dict get $columns flops] { lappend wanted $q }
    }
    foreach name $wanted {
        if {[lsearch -exact $names $name] < 0} { fail "$file has no column $name" }
    }

    # Find the edges of each clock and the windows they open
    foreach clock {clk_f clk_s} {
        set edges [rising $rows [lsearch -exact $names $clock] $half]
        if {[llength $edges] != $edges_expected} {
            fail "[llength $edges] edges of $clock, the deck gives $edges_expected"
        }
        set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]

        # Stop if the waveform ends before the last edge's sampling time.
        sample $rows 0 [expr {[lindex $edges end] + 0.9 * $period}]
        set windows {}
        foreach edge $edges next [lrange $edges 1 end] {
            if {$next eq ""} { set next [lindex $rows end 0] }
            lappend windows [list $edge $next]
        }
        dict set clocks $clock [list $period $windows]
    }

    # Judge every run
    set results {}
    foreach run $runs {
        lassign [dict get $clocks [dict get [run_columns $run] clock]] period windows
        dict set results $run [judge $names $rows $run $windows $period $vdd]
    }

    # Print the figures
    set figures {}
    foreach load {1 8} {
        set errors 0
        foreach run [list ${load}f ${load}s] { incr errors [dict get $results $run errors] }
        lappend figures capture_errors_load$load $errors
    }
    lappend figures width_load1_ps [ps [least [gather $results widths {1f 1s}]]]
    lappend figures width_load8_ps [ps [least [gather $results widths {8f 8s}]]]
    foreach {run name} {1f load1_sharp 1s load1_slow 8f load8_sharp 8s load8_slow} {
        lappend figures width_${name}_ps [ps [least [gather $results widths $run]]]
    }
    # the second pulse of the eight loads at the sharp slew, which the deck also measures
    lappend figures width_load8_sharp_2_ps [ps [lindex [dict get $results 8f widths] 1]]
    lassign [lindex [dict get $results 8f at_edge] 1] delay margin peak
    if {$margin eq ""} { fail "[dict get [run_columns 8f] qi] captures nothing at the second edge" }
    lappend figures delay_load8_sharp_2_ps [ps $delay]
    lappend figures margin_load8_sharp_2_ps [ps $margin]
    lappend figures peak_load8_sharp_2_v [format %.4f $peak]
    lappend figures widest_ps [ps [greatest [gather $results widths $runs]]]
    lappend figures delay_load8_ps [ps [greatest [gather $results delays {8f 8s}]]]
    lappend figures delay_load8_sharp_ps [ps [greatest [gather $results delays 8f]]]
    lappend figures delay_load8_slow_ps [ps [greatest [gather $results delays 8s]]]
    lappend figures margin_load1_ps [ps [least [gather $results margins {1f 1s}]]]
    lappend figures margin_load8_ps [ps [least [gather $results margins {8f 8s}]]]
    lappend figures margin_load8_sharp_ps [ps [least [gather $results margins 8f]]]
    lappend figures margin_load8_slow_ps [ps [least [gather $results margins 8s]]]
    lappend figures peak_load1_v [format %.4f [least [gather $results peaks {1f 1s}]]]
    lappend figures peak_load8_v [format %.4f [least [gather $results peaks {8f 8s}]]]
    lappend figures pulses [llength [gather $results widths $runs]]
    foreach {name value} $figures { puts "$name = $value" }
}
