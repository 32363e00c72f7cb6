#!/usr/bin/env tclsh
# Ovela characteriser

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {pool decks cells liberty constraint} {
    source [file join $root char $part.tcl]
}

namespace eval char {
    variable results {}
    variable corners {}
    variable progress {}
}

proc char::usage {} {
    puts stderr "usage: char.tcl -corners NAMES -out FOLDER ?-prefix NAME? ?-work FOLDER? ?-netlists FOLDER? ?-jobs N? CELL ..."
    exit 2
}

# Store one figure of a run
proc char::put {keys value} {
    variable results
    dict set results {*}$keys $value
}

proc char::get {keys} {
    variable results
    if {![dict exists $results {*}$keys]} { error "char: no result for $keys" }
    return [dict get $results {*}$keys]
}

# Everything a deck needs about one cell at one corner
proc char::context {corner cell} {
    variable corners
    variable cellinfo
    variable netlists
    set info [dict get $cellinfo $cell]
    set netlist [file join $netlists $cell.spice]
    if {![file readable $netlist]} { error "char: no extracted netlist $netlist" }
    return [dict create corner [dict get $corners $corner] cell $cell netlist $netlist \
        ports [dict get $info ports] ties [dict get $info ties]]
}

proc char::head {context title {options ""} {transient 1}} {
    variable cellinfo
    if {$options eq ""} { set options $deck::accurate }
    dict with context {
        set lines [deck::head "$cell $title, [dict get $corner name]" $corner $cell $netlist $ports $ties $options]
    }

    # start a transient from the stored state the cell names, if it names one
    set cell [dict get $context cell]
    if {$transient && [dict exists $cellinfo $cell initial]} {
        set vdd [dict get $context corner vdd]
        set nodes {}
        dict for {node level} [dict get $cellinfo $cell initial] {
            lappend nodes "v(x1.$node)=[expr {$level ? $vdd : 0}]"
        }
        lappend lines ".ic [join $nodes " "]"
    }
    return $lines
}

proc char::folder {corner cell name} {
    variable work
    return [file join $work $corner $cell $name]
}

# Clock-to-Q run: restore 0, hold 0, capture 1, hold 1, capture 0
proc char::delay_deck {context clock load half step} {
    set vdd [dict get $context corner vdd]
    set sharp [lindex $cells::slews 0]
    set ramp [expr {$clock / $deck::span}]
    set edges {}
    for {set k 0} {$k < 5} {incr k} {
        lappend edges [list [expr {(2 * $k + 1) * $half}] $clock] [list [expr {(2 * $k + 2) * $half}] $clock]
    }
    set rise [expr {4.5 * $half}]
    set fall [expr {8.5 * $half}]
    set stop [expr {10.5 * $half}]

    set lines [head $context "clock to Q, CLK slew $clock ns, load $load pF"]
    lappend lines [deck::ramp clk clk $vdd 0 $edges [expr {40 * $step}] [expr {10 * $step}]]
    lappend lines [deck::ramp d d $vdd 0 [list [list $rise $sharp] [list $fall $sharp]]]
    lappend lines "cq q 0 [deck::si [expr {$load * 1e-12}] ""]" "cqn q_n 0 [deck::si [expr {$load * 1e-12}] ""]"

    set mid [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set capture1 [expr {5 * $half}]
    set capture0 [expr {9 * $half}]
    foreach {name time} [list c1 $capture1 c0 $capture0] {
        set start [expr {$time - $ramp / 2}]
        set upward [expr {$name eq "c1"}]
        foreach {pin sense} [list q $upward q_n [expr {!$upward}]] {
            set edge [expr {$sense ? "rise" : "fall"}]
            lappend lines [deck::when ${name}_${pin}_mid $pin $mid $edge $start]
            lappend lines [deck::when ${name}_${pin}_low $pin $low $edge $start]
            lappend lines [deck::when ${name}_${pin}_high $pin $high $edge $start]
        }
    }

    # supply charge of each clock edge up to the next event
    dict for {name window} [delay_windows $half $clock] {
        lassign $window from to
        lappend lines [deck::charge ${name}_supply vvdd $from $to]
        lappend lines [deck::charge ${name}_clock vclk $from $to]
    }

    # levels before each clock edge
    foreach {name time} [list before1 $capture1 after1 [expr {7 * $half}] after0 $stop] {
        set at [expr {$time - $ramp / 2 - 0.01 * $half}]
        lappend lines [deck::level ${name}_q q $at] [deck::level ${name}_q_n q_n $at]
    }
    lappend lines [deck::tran $stop $step] ".end"
    return [join $lines \n]\n
}

# Each clock event from the start of its ramp to just before the next event,
#   in ns; fall1 and fall0 are the clock falls that follow the captures
proc char::delay_windows {half clock} {
    set ramp [expr {$clock / $deck::span}]
    set data_ramp [expr {[lindex $cells::slews 0] / $deck::span}]
    set windows {}
    foreach {name from to} [list \
        hold0_rise 3 4 hold0_fall 4 [expr {4.5 - $data_ramp / 2 / $half}] \
        capture1 5 6 hold1_rise 7 8 hold1_fall 8 [expr {8.5 - $data_ramp / 2 / $half}] \
        capture0 9 10 fall1 6 7 fall0 10 10.5] {
        dict set windows $name [list [expr {$from * $half - $ramp / 2}] [expr {($to - 0.01) * $half - $ramp / 2}]]
    }
    return $windows
}

proc char::delay_names {} {
    set names {}
    foreach event {c1 c0} {
        foreach pin {q q_n} {
            foreach level {mid low high} { lappend names ${event}_${pin}_$level }
        }
    }
    foreach event {hold0_rise hold0_fall capture1 hold1_rise hold1_fall capture0 fall1 fall0} {
        lappend names ${event}_supply ${event}_clock
    }
    foreach name {before1 after1 after0} { lappend names ${name}_q ${name}_q_n }
    return $names
}

# Turn a delay run into delays, slews, energies and clock charge
proc char::delay_result {corner cell clock load half index values} {
    set vdd [dict get [dict get $char::corners $corner] vdd]
    set ramp [expr {$clock / $deck::span}]
    set expected {before1 {0 1} after1 {1 0} after0 {0 1}}
    foreach {name levels} $expected {
        lassign $levels q qn
        check_level $vdd [dict get $values ${name}_q] $q "Q $name"
        check_level $vdd [dict get $values ${name}_q_n] $qn "Q_N $name"
    }
    foreach {event time} [list c1 [expr {5 * $half}] c0 [expr {9 * $half}]] {
        foreach pin {q q_n} {
            set mid [expr {[dict get $values ${event}_${pin}_mid] * 1e9}]
            set low [expr {[dict get $values ${event}_${pin}_low] * 1e9}]
            set high [expr {[dict get $values ${event}_${pin}_high] * 1e9}]
            put [list $corner $cell delay $event $pin {*}$index] [expr {$mid - $time}]
            put [list $corner $cell slew $event $pin {*}$index] [expr {abs($high - $low)}]
        }
    }
    dict for {event window} [delay_windows $half $clock] {
        lassign $window from to
        put [list $corner $cell supply $event {*}$index] [expr {-[dict get $values ${event}_supply] * $vdd}]
        put [list $corner $cell clockcharge $event {*}$index] [dict get $values ${event}_clock]
        put [list $corner $cell window $event {*}$index] [expr {$to - $from}]
    }
}

proc char::check_level {vdd value expected what} {
    set target [expr {$expected ? $vdd : 0.0}]
    if {abs($value - $target) > 0.1 * $vdd} {
        error "$what is [format %.3f $value] V, not [expr {$expected ? "high" : "low"}]"
    }
}

# Leakage: a transient walks through every CLK, D and stored state and records
#   each node; one operating point for each state then starts from those nodes
proc char::leakage_states {} {
    # state after each slot's change: CLK D Q
    return {
        {1 0 0} {1 1 0} {0 1 0} {0 0 0} {1 1 1} {1 0 1} {0 0 1} {0 1 1}
    }
}

# Nets of a flat extracted netlist that are no ports
proc char::inner_nets {netlist ports} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set nets {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $words 0] 0] {
            {[Xx]} { set nodes [lrange $words 1 4] }
            {[CcRr]} { set nodes [lrange $words 1 2] }
            default { set nodes {} }
        }
        foreach node $nodes {
            if {[string tolower $node] ni [string tolower $ports] && $node ni $nets} { lappend nets $node }
        }
    }
    if {[llength $nets] == 0} { error "no inner nets in $netlist" }
    return $nets
}

proc char::leakage_deck {context settle} {
    set vdd [dict get $context corner vdd]
    set sharp [lindex $cells::slews 0]
    set start 2.0
    set at {}
    for {set k 0} {$k < 8} {incr k} { lappend at [expr {$start + $k * $settle}] }

    # slot 4 raises D first, so the clock captures 1
    set clock [list [list [lindex $at 0] $sharp] [list [lindex $at 2] $sharp] \
        [list [expr {[lindex $at 4] + $settle / 4}] $sharp] [list [lindex $at 6] $sharp]]
    set data [list [list [lindex $at 1] $sharp] [list [lindex $at 3] $sharp] \
        [list [lindex $at 4] $sharp] [list [lindex $at 5] $sharp] [list [lindex $at 7] $sharp]]

    set lines [head $context "states for leakage" $deck::settled]
    lappend lines [deck::ramp clk clk $vdd 0 $clock] [deck::ramp d d $vdd 0 $data]
    set nets [inner_nets [dict get $context netlist] [dict get $context ports]]
    for {set k 0} {$k < 8} {incr k} {
        set end [expr {[lindex $at $k] + 0.95 * $settle}]
        lappend lines [deck::level state${k}_q q $end] [deck::level state${k}_q_n q_n $end]
        set index 0
        foreach net $nets {
            lappend lines [deck::level state${k}_net$index x1.$net $end]
            incr index
        }
    }
    set stop [expr {[lindex $at 7] + $settle}]
    lappend lines [deck::tran $stop 0.01 [expr {$settle / 20}]] ".end"
    return [join $lines \n]\n
}

proc char::leakage_names {context} {
    set count [llength [inner_nets [dict get $context netlist] [dict get $context ports]]]
    set names {}
    for {set k 0} {$k < 8} {incr k} {
        lappend names state${k}_q state${k}_q_n
        for {set index 0} {$index < $count} {incr index} { lappend names state${k}_net$index }
    }
    return $names
}

# Operating point of one state, started from the nodes the transient left
proc char::state_deck {context state values k} {
    set vdd [dict get $context corner vdd]
    lassign $state clock data
    set lines [head $context "leakage, CLK $clock D $data" $deck::settled 0]
    lappend lines "vclk clk 0 [expr {$clock ? $vdd : 0}]" "vd d 0 [expr {$data ? $vdd : 0}]"
    foreach guess [state_guesses $context $values $k] { lappend lines ".nodeset $guess" }
    lappend lines ".control" "op" "let state_current = -i(vvdd)" "let state_q = v(q)" \
        "print state_current state_q" "echo $pool::closing" ".endc" ".end"
    return [join $lines \n]\n
}

# Node guesses for one state's operating point, from the transient's levels.
#   Each starts inside the rails, because a node that coupling left above VDD led
#   the kit flip-flop's operating point at ss to the other stored state. An inner
#   node that the transient left between 10% and 90% of VDD is floating and still
#   drifting; it gets no guess, because such guesses (the DD cell's tail and NOR
#   nodes at 0.54 and 0.72 V, clock stopped high) led its operating point at
#   ss_1p08V_125C to the other stored state.
proc char::state_guesses {context values k} {
    set vdd [dict get $context corner vdd]
    set guesses {}
    set nodes [list q state${k}_q q_n state${k}_q_n]
    set index 0
    foreach net [inner_nets [dict get $context netlist] [dict get $context ports]] {
        lappend nodes x1.$net state${k}_net$index
        incr index
    }
    foreach {node name} $nodes {
        set value [expr {min(max([dict get $values $name], 0.0), $vdd)}]
        if {[string match x1.* $node] && $value > 0.1 * $vdd && $value < 0.9 * $vdd} continue
        lappend guesses "v($node)=[format %.6g $value]"
    }
    return $guesses
}

proc char::leakage_back {corner cell values} {
    set vdd [dict get [dict get $char::corners $corner] vdd]
    set context [context $corner $cell]
    set k 0
    foreach state [leakage_states] {
        lassign $state clock data q
        check_level $vdd [dict get $values state${k}_q] $q "Q in leakage state $k"
        run $corner $cell [folder $corner $cell leakage_$k] [state_deck $context $state $values $k] \
            {state_current state_q} [list char::leakage_result $corner $cell $state]
        incr k
    }
}

proc char::leakage_result {corner cell state values} {
    set vdd [dict get [dict get $char::corners $corner] vdd]
    lassign $state clock data q
    check_level $vdd [dict get $values state_q] $q "Q at the operating point of state $state"
    put [list $corner $cell leakage $clock $data $q] [expr {[dict get $values state_current] * $vdd * 1e12}]
}

# D toggles with the clock held low, then held high after capturing 0
proc char::data_deck {context slew gap step} {
    set vdd [dict get $context corner vdd]
    set sharp [lindex $cells::slews 0]
    set quiet 4
    set t1 [expr {($quiet + 1) * $gap}]
    set t2 [expr {$t1 + $gap}]
    set t3 [expr {$t2 + $gap}]
    set t4 [expr {$t3 + $gap}]
    set t5 [expr {$t4 + $gap}]
    set stop [expr {$t5 + $gap}]
    set ramp [expr {$slew / $deck::span}]

    # a first clock pulse stores 0, long enough before D moves that its precharge has settled
    set lines [head $context "D energy and capacitance, D slew $slew ns"]
    lappend lines [deck::ramp clk clk $vdd 0 [list [list [expr {0.3 * $gap}] $sharp] [list [expr {0.6 * $gap}] $sharp] [list $t3 $sharp]]]
    lappend lines [deck::ramp d d $vdd 0 [list [list $t1 $slew] [list $t2 $slew] [list $t4 $slew] [list $t5 $slew]]]
    foreach {name time} [list low_rise $t1 low_fall $t2 high_rise $t4 high_fall $t5] {
        set from [expr {$time - $ramp / 2}]
        set to [expr {$from + 0.99 * $gap}]
        lappend lines [deck::charge ${name}_supply vvdd $from $to]
        lappend lines [deck::charge ${name}_data vd $from $to]
    }
    lappend lines [deck::level end_q q [expr {$stop - $gap / 100}]]
    lappend lines [deck::tran $stop $step] ".end"
    return [join $lines \n]\n
}

proc char::data_names {} {
    set names {end_q}
    foreach name {low_rise low_fall high_rise high_fall} { lappend names ${name}_supply ${name}_data }
    return $names
}

proc char::data_result {corner cell index gap values} {
    set vdd [dict get [dict get $char::corners $corner] vdd]
    check_level $vdd [dict get $values end_q] 0 "Q after the D toggles"
    foreach name {low_rise low_fall high_rise high_fall} {
        put [list $corner $cell data supply $name $index] [expr {-[dict get $values ${name}_supply] * $vdd}]
        put [list $corner $cell data charge $name $index] [dict get $values ${name}_data]
        put [list $corner $cell data window $name $index] [expr {0.99 * $gap}]
    }
}

# Two probes size the periods: a sharp clock with a light load, the slowest with the heaviest
proc char::probe {corner cell} {
    set context [context $corner $cell]
    foreach {name clock load} [list fast [lindex $cells::slews 0] [lindex $cells::loads 0] \
            slow [lindex $cells::slews end] [lindex $cells::loads end]] {
        set half 20.0
        pool::submit [folder $corner $cell probe_$name] [delay_deck $context $clock $load $half 0.005] \
            [delay_names] [list char::probe_back $corner $cell $name $clock $load $half]
    }
}

proc char::probe_back {corner cell name clock load half values} {
    delay_result $corner $cell $clock $load $half [list probe $name] $values
    set worst 0
    foreach event {c1 c0} {
        foreach pin {q q_n} {
            set delay [get [list $corner $cell delay $event $pin probe $name]]
            set slew [get [list $corner $cell slew $event $pin probe $name]]
            set worst [expr {max($worst, $delay + $slew / $deck::span)}]
        }
    }
    put [list probe $corner $cell $name] $worst
    if {$name eq "fast"} { put [list probe $corner $cell unit] $worst }
}

# Every run of one cell at one corner, once the probes are back; the
#   constraint searches go first, because each of their decks waits for the last
proc char::runs {corner cell} {
    set context [context $corner $cell]
    set unit [get [list probe $corner $cell unit]]
    set slow [get [list probe $corner $cell slow]]
    set step [expr {$unit / 40}]

    constraints $corner $cell

    set heaviest [lindex $cells::loads end]
    foreach clock $cells::slews {
        set i [lsearch -exact $cells::slews $clock]
        foreach load $cells::loads {
            set j [lsearch -exact $cells::loads $load]
            set estimate [expr {$unit + ($slow - $unit) * $load / $heaviest}]
            set half [expr {$clock / $deck::span + 3 * $estimate}]
            run $corner $cell [folder $corner $cell delay_${i}_$j] [delay_deck $context $clock $load $half $step] \
                [delay_names] [list char::delay_result $corner $cell $clock $load $half [list $i $j]]
        }
    }

    run $corner $cell [folder $corner $cell leakage] [leakage_deck $context 100.0] \
        [leakage_names $context] [list char::leakage_back $corner $cell]

    set gap [expr {[lindex $cells::slews end] / $deck::span + 10 * $unit}]
    foreach slew $cells::slews {
        set i [lsearch -exact $cells::slews $slew]
        run $corner $cell [folder $corner $cell data_$i] [data_deck $context $slew $gap $step] \
            [data_names] [list char::data_result $corner $cell $i $gap]
    }
}

# Queue one deck of a cell at a corner, counted for the progress lines
proc char::run {corner cell folder deck expect callback} {
    variable progress
    set key "$corner $cell"
    if {![dict exists $progress $key]} { dict set progress $key [dict create planned 0 done 0 shown 0] }
    dict set progress $key planned [expr {[dict get $progress $key planned] + 1}]
    pool::submit $folder $deck $expect [list char::ran $corner $cell $callback]
}

# A deck came back: take its figures, which may queue more, then count it.
#   A line goes out whenever another tenth of the decks known so far is done
#   since the last line, and one when the last deck of a cell at a corner is in.
#   The setup and hold searches add their decks one at a time, so the count of
#   decks known grows while they run.
proc char::ran {corner cell callback values} {
    variable progress
    uplevel #0 [linsert $callback end $values]
    set key "$corner $cell"
    set done [expr {[dict get $progress $key done] + 1}]
    dict set progress $key done $done
    set planned [dict get $progress $key planned]
    if {$done == $planned} {
        say "char: $corner $cell: all $planned decks done"
    } elseif {10 * ($done - [dict get $progress $key shown]) >= $planned} {
        dict set progress $key shown $done
        say "char: $corner $cell: $done of $planned decks done, [open_searches $corner $cell] setup and hold searches open"
    }
}

proc char::open_searches {corner cell} {
    variable searches
    set count 0
    if {[dict exists $searches $corner $cell]} {
        dict for {key search} [dict get $searches $corner $cell] {
            if {[dict get $search mode] ne "done"} { incr count }
        }
    }
    return $count
}

# One progress line on the terminal, at once
proc char::say {line} {
    puts $line
    flush stdout
}

proc char::main {arguments} {
    variable corners
    variable cellinfo {}
    variable netlists
    variable work
    global root

    set options [dict create -corners {} -out "" -prefix ovela -work [file join $root build char] \
        -netlists [file join $root build extracted] -jobs ""]
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || [llength $arguments] == 0} usage
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend names $word
        }
    }
    if {[llength $names] == 0 || [dict get $options -out] eq "" || [llength [dict get $options -corners]] == 0} usage
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

    set work [file normalize [dict get $options -work]]
    set netlists [file normalize [dict get $options -netlists]]
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} { set jobs [exec nproc] }
    set known [cells::corners [file join $root signoff ovela.limits.toml]]
    foreach name [dict get $options -corners] {
        if {![dict exists $known $name]} { error "char: no corner $name in the specification" }
        dict set corners $name [dict get $known $name]
    }
    foreach name $names { dict set cellinfo $name [cells::get $root $name] }

    set out [file normalize [dict get $options -out]]
    set files {}
    foreach corner [dict keys $corners] {
        set file [file join $out [dict get $options -prefix]_$corner.lib]
        file delete $file
        lappend files $corner $file
    }

    pool::start $jobs
    set started [clock milliseconds]
    say "char: probes for [join $names ", "] at [join [dict keys $corners] ", "]"
    foreach corner [dict keys $corners] {
        foreach cell $names { probe $corner $cell }
    }
    pool::wait
    say "char: tables, constraints, leakage and input energy"
    foreach corner [dict keys $corners] {
        foreach cell $names { runs $corner $cell }
    }
    pool::wait

    file mkdir $out
    foreach {corner file} $files {
        set cellgroups {}
        foreach cell $names {
            lappend cellgroups [liberty::cell $corner $cell [dict get $cellinfo $cell]]
        }
        set library [dict get $options -prefix]_$corner
        set temporary $file.part
        pool::write $temporary [liberty::library $library [dict get $corners $corner] $cellgroups]
        file rename -force $temporary $file
        say "char: wrote $file"
    }
    say "char: [llength $names] cells at [dict size $corners] corners in [expr {([clock milliseconds] - $started) / 1000}] s"
}

if {[info script] eq $::argv0} {
    if {[catch {char::main $::argv} message]} {
        if {![string match "char: *" $message]} { set message "char: $message" }
        puts stderr $message
        exit 1
    }
}
