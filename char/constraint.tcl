# Setup and hold: one search for each test at each table point
#
# A test passes when Q settles within 10% of the right rail and its clock-to-Q
# is within the allowed push-out of the nominal, the clock-to-Q at the upper
# bracket end. Every search first runs both ends of its bracket, -reach and
# +reach, and stops the run unless the upper end passes and the lower end
# fails. It then narrows the bracket to its resolution, the bracket width over
# 2^7, the same as seven bisection steps. Each step either bisects or, once a
# run has captured with a push-out that can be read, interpolates the logarithm
# of the push-out against the data time to the allowed push-out. The stated
# value is the upper end of the final bracket, the smallest data time that
# passed.
#
# The searches of one cell at one corner run in step: each deck holds one trial
# of every search still open, one after another on the same clock.
#
# A cell may list extra tests in char/cells.tcl. A D-equals-Q test holds Q,
# keeps D at the level of Q through the clock edge and moves D to the other
# level value ns after it. It passes when Q and Q_N stay within 10% of their
# rails over the whole high phase of the clock, reads no push-out, and so
# bisects only. Its lower bracket end moves D before the edge, a capture that
# must flip Q. The stated hold of a point is the larger of the capturing and
# the D-equals-Q value.

namespace eval char {
    # Q before each test, Q that the test must leave, and the side of the clock
    # edge D moves on, or equal where D equals Q at the edge and moves after it
    variable trial_tests {
        setup_rise {0 1 setup}
        setup_fall {1 0 setup}
        hold_fall  {0 1 hold}
        hold_rise  {1 0 hold}
        hold_fall_equal {1 1 equal}
        hold_rise_equal {0 0 equal}
    }

    # tests of every cell, and the hold table that each D-equals-Q test joins
    variable capture_tests {setup_rise setup_fall hold_fall hold_rise}
    variable partners {hold_fall_equal hold_fall hold_rise_equal hold_rise}

    # push-outs below the floor are within the deck's noise, and above the
    # ceiling too far from the criterion, so neither is interpolated
    variable floor 0.015
    variable ceiling 3.0

    # decay length of the push-out, in resolutions, taken while only one run
    # has a push-out to go by
    variable decay 3.0

    # interpolated steps in a row that may fail to halve the bracket before a bisection
    variable patience 3

    # open searches of each cell at each corner
    variable searches {}
}

# One trial slot, as the deck needs it. Its parts are {key test value}, all of
#   tests that leave Q at the same level: one trial, or two bracket ends that
#   share the slot. D starts at the level that Q holds; a setup test's D edge
#   takes it to the level to capture, value ns before the clock edge, and a
#   hold test's D edge takes it back, value ns after it. Where the first edge
#   is a hold test's, a D edge to the level to capture goes first.
#   A D-equals-Q test's D edge leaves the level Q holds value ns after the
#   clock edge, and its slot holds no other test.
#   A slot records the offsets {offset slew} of its test D edges from the
#   clock edge, whether a restore pulse and that early D edge go first, the
#   level D ends at, its kind (capture or equal) and what Q is expected to do:
#   capture, stay, flip or unknown.
proc char::slot {name data clock parts restore {expect capture}} {
    variable trial_tests
    set edges {}
    foreach part $parts {
        lassign $part key test value
        lassign [dict get $trial_tests $test] before after side
        lappend edges [list [expr {$side eq "setup" ? -$value : $value}] $data $side]
    }
    set edges [lsort -real -index 0 $edges]
    set early [expr {[lindex $edges 0 2] eq "hold"}]
    set level [expr {($before + $early + [llength $edges]) % 2}]
    set kind [expr {$side eq "equal" ? "equal" : "capture"}]
    return [dict create name $name data $data clock $clock before $before after $after \
        edges [lmap edge $edges { lrange $edge 0 1 }] early $early restore $restore parts $parts ends $level \
        kind $kind expect $expect]
}

# One deck of trial slots. A slot with a restore starts with D at the level Q
#   must hold and a sharp clock pulse that captures it; a hold test's slot then
#   moves D to the level the test edge must capture. The test clock edge
#   follows at the table's CLK slew, with the test D edges at the table's D slew,
#   after the clock has been low as long as in the bisection decks.
#   A sharp clock fall and the level check end the slot. Each slot also reads Q
#   just before its test edge, so a slot without a restore is known to have
#   started from the right level. Each crossing is read on a copy of Q that a
#   guard after the last slot takes first away from and then across the
#   middle, whatever level Q holds, so a test whose Q never crossed reads the
#   guard's time, far too late to pass, and never a failed measurement.
#   A D-equals-Q slot reads instead the lowest and highest level of Q and Q_N
#   over the high phase of its test clock pulse, which cannot fail to trigger.
proc char::trial_deck {context unit step slots} {
    set vdd [dict get $context corner vdd]
    set sharp [lindex $cells::slews 0]
    set margin $unit
    set mid [expr {0.5 * $vdd}]

    set clocks {}
    set datas {}
    set level 0
    set time $margin
    set fall 0.0
    set notes {}
    set measures {}
    foreach slot $slots {
        dict with slot {}
        set clock_full [expr {$clock / $deck::span}]
        set data_full [expr {$data / $deck::span}]
        set restore [dict get $slot restore]
        if {$level != $before} {
            lappend datas [list $time $sharp 1]
            set level $before
        }
        set ready [expr {$time + $margin}]
        if {$restore} {
            lappend clocks [list $ready $sharp 1] [list [expr {$ready + $margin}] $sharp 1]
            set fall [expr {$ready + $margin}]
            set ready [expr {$ready + 2 * $margin}]
        }

        # The clock stays low before the test edge as long as the half period
        # of the bisection decks, and a hold test's D reaches the level to
        # capture, at the table's D slew, half of that before the edge, as it
        # did there. The sense amplifier's inner nodes remember recent edges:
        # at tt_0p80V_25C a restore pulse of one probe unit instead of that
        # half period moved a hold test's clock-to-Q by 2 to 3 ps, and with
        # the clock low for one unit only before a 2.5 ns test edge an upper
        # bracket end did not capture. Neither the test clock ramp nor a test
        # D ramp begins before ready.
        set quiet [expr {2 * ([reach $data $clock $unit] + $data_full) + $clock_full + 2 * $unit}]
        set edge [expr {max($fall + $quiet, $ready + $clock_full / 2)}]
        foreach pair $edges {
            set edge [expr {max($edge, $ready + $data_full / 2 - [lindex $pair 0])}]
        }
        if {$early} {
            # the early edge ends a unit before the first test D edge begins
            set lead [expr {max($quiet / 2, $data_full + $unit - [lindex $edges 0 0])}]
            set edge [expr {max($edge, $ready + $lead + $data_full / 2)}]
            lappend datas [list [expr {$edge - $lead}] $data 1]
            set level [expr {!$level}]
        }
        lappend clocks [list $edge $clock]
        set end [expr {$edge + $clock_full / 2}]
        # a test D edge is cut into pieces from the clock edge's decision to its
        # own middle, and two units on either side
        foreach pair $edges {
            set middle [expr {$edge + [lindex $pair 0]}]
            set from [expr {min($edge - $clock_full / 2, $middle) - 2 * $unit}]
            set to [expr {max($edge + $clock_full / 2, $middle) + 2 * $unit}]
            lappend datas [list $middle $data 0 $from $to]
            set level [expr {!$level}]
            set end [expr {max($end, $middle + $data_full / 2)}]
        }
        if {$kind eq "equal"} {
            # A late evaluation may start well after the D edge, so the clock
            # stays high after the last D edge for as long as it was low before
            # the test edge, the time the inner nodes had to settle.
            set end [expr {$end + $edge - $fall}]
        }
        set fall [expr {$end + $margin}]
        lappend clocks [list $fall $sharp 1]
        set check [expr {$end + 2 * $margin}]

        set tests [join [lmap part $parts { format "%s at %.12g ns" [lindex $part 1] [lindex $part 2] }] " and "]
        lappend notes [format "* trial %s: %s, D slew %s ns, CLK slew %s ns, %s, clock edge at %.12g ns" \
            $name $tests $data $clock [expr {$restore ? "after a restore" : "no restore"}] $edge]
        set start [expr {$edge - $clock_full / 2}]
        lappend measures [deck::level ${name}_before q $start]
        if {$kind eq "equal"} {
            # from the start of the test clock ramp to the end of its fall
            set begin [deck::si [expr {$start * 1e-9}] "" 12]
            set finish [deck::si [expr {($fall + $sharp / $deck::span / 2) * 1e-9}] "" 12]
            foreach node {q q_n} {
                foreach extreme {min max} {
                    lappend measures ".meas tran ${name}_${node}_$extreme $extreme v($node) from=$begin to=$finish"
                }
            }
        } else {
            lappend measures [deck::when ${name}_q [expr {$after ? "q_rise" : "q_fall"}] $mid [expr {$after ? "rise" : "fall"}] $start]
            lappend measures ".meas tran ${name}_delay param='${name}_q-[deck::si [expr {$edge * 1e-9}] "" 12]'"
            lappend measures [deck::level ${name}_level q $check]
        }
        set time $check
    }
    set guard [expr {$time + $margin}]
    set time [expr {$guard + 2 * $margin}]

    # the test clock and D edges are cut into pieces, because long steps along
    # a slow clock edge decided the sense amplifier wrongly, and at 0.8 V long
    # steps along a slow D edge moved the push-out of a hold test by 2% of the
    # clock-to-Q. The restore pulses, the clock falls and the D edges that only
    # set a level get neither pieces nor a breakpoint ahead of them.
    set load [deck::si [expr {$cells::constraint_load * 1e-12}] ""]
    set lines [head $context "setup and hold trials" [trial_options [dict get $context cell]]]
    lappend lines {*}$notes
    lappend lines [deck::ramp clk clk $vdd 0 $clocks [expr {40 * $step}] [expr {20 * $step}] 12]
    lappend lines [deck::ramp d d $vdd 0 $datas [expr {40 * $step}] [expr {20 * $step}] 12]
    lappend lines "cq q 0 $load" "cqn q_n 0 $load"
    lappend lines "vguard guard 0 pwl(0 0 [deck::si [expr {$guard * 1e-9}] "" 12] 0\
        [deck::si [expr {($guard + $margin / 4) * 1e-9}] "" 12] [expr {-2 * $vdd}]\
        [deck::si [expr {($guard + $margin) * 1e-9}] "" 12] [expr {-2 * $vdd}]\
        [deck::si [expr {($guard + 5 * $margin / 4) * 1e-9}] "" 12] [expr {2 * $vdd}])" \
        "bq_rise q_rise 0 v=v(q)+v(guard)" "bq_fall q_fall 0 v=v(q)-v(guard)"
    lappend lines {*}$measures
    lappend lines [deck::tran $time $step [expr {100 * $step}]] ".end"
    return [join $lines \n]\n
}

proc char::trial_names {slots} {
    set names {}
    foreach slot $slots {
        set name [dict get $slot name]
        if {[dict get $slot kind] eq "equal"} {
            lappend names ${name}_before ${name}_q_min ${name}_q_max ${name}_q_n_min ${name}_q_n_max
        } else {
            lappend names ${name}_before ${name}_delay ${name}_level
        }
    }
    return $names
}

# Whether a slot started from the level it needs, its clock-to-Q in ns, and
#   whether Q settled within 10% of the rail the test must leave. For a
#   D-equals-Q slot the clock-to-Q gives way to the largest distance in V of Q
#   or Q_N from its rail over the high phase, and Q settled when that stayed
#   within 10% of VDD.
proc char::trial_outcome {vdd slot values} {
    set name [dict get $slot name]
    set before [dict get $slot before]
    set after [dict get $slot after]
    set ready [expr {abs([dict get $values ${name}_before] - ($before ? $vdd : 0.0)) <= 0.1 * $vdd}]
    if {[dict get $slot kind] eq "equal"} {
        set distance 0.0
        foreach {node level} [list q $after q_n [expr {!$after}]] {
            foreach extreme {min max} {
                set value [dict get $values ${name}_${node}_$extreme]
                set distance [expr {max($distance, abs($value - ($level ? $vdd : 0.0)))}]
            }
        }
        return [list $ready $distance [expr {$distance <= 0.1 * $vdd}]]
    }
    set delay [expr {[dict get $values ${name}_delay] * 1e9}]
    set value [dict get $values ${name}_level]
    set settled [expr {abs($value - ($after ? $vdd : 0.0)) <= 0.1 * $vdd}]
    return [list $ready $delay $settled]
}

# A test passes when Q settles right within the allowed push-out
proc char::passes {outcome nominal} {
    lassign $outcome delay settled
    return [expr {$settled && $delay <= $cells::pushout * $nominal}]
}

# A search built without a kind is a capturing one
proc char::equal_search {search} {
    return [expr {[dict exists $search kind] && [dict get $search kind] eq "equal"}]
}

# Whether one outcome {delay settled} of a search passes; a D-equals-Q trial
#   passes when Q and Q_N stayed at their rails
proc char::verdict {search outcome} {
    if {[equal_search $search]} { return [lindex $outcome 1] }
    return [passes $outcome [dict get $search nominal]]
}

# Half the bracket of a table point: half the D and CLK edge times, and two probe units
proc char::reach {data clock unit} {
    return [expr {($data + $clock) / $deck::span / 2 + 2 * $unit}]
}

# Bracket, resolution and history of one search
proc char::search_new {data clock unit {kind capture}} {
    set reach [reach $data $clock $unit]
    return [dict create data $data clock $clock low [expr {-$reach}] high $reach \
        resolution [expr {2 * $reach / 2 ** $cells::steps}] ends {} shared {} \
        nominal {} points {} lower {} upper {} stale 0 steps 0 mode bisect kind $kind]
}

# Estimate of the data time where the push-out meets the criterion, or empty.
#   Points are {value delay settled}; only runs that settled with a push-out
#   between the floor and the ceiling count. The nearest such run on each side of
#   the criterion are interpolated on the logarithm of the push-out; with runs on
#   one side only, the two nearest are extrapolated; with a single run, the
#   decay length is taken as its guess.
proc char::estimate {points nominal resolution} {
    variable floor
    variable ceiling
    variable decay
    set target [expr {log($cells::pushout - 1)}]
    set late {}
    set early {}
    foreach point $points {
        lassign $point value delay settled
        if {!$settled} continue
        set share [expr {$delay / $nominal - 1}]
        if {$share < $floor || $share > $ceiling} continue
        if {$share > $cells::pushout - 1} {
            lappend late [list $value [expr {log($share)}]]
        } else {
            lappend early [list $value [expr {log($share)}]]
        }
    }
    set late [lsort -real -decreasing -index 0 $late]
    set early [lsort -real -increasing -index 0 $early]
    if {[llength $late] && [llength $early]} {
        set pair [list [lindex $late 0] [lindex $early 0]]
    } elseif {[llength $early] >= 2} {
        set pair [lrange $early 0 1]
    } elseif {[llength $late] >= 2} {
        set pair [list [lindex $late 1] [lindex $late 0]]
    } elseif {[llength $late] + [llength $early] == 1} {
        lassign [lindex [concat $late $early] 0] value logarithm
        return [expr {$value + $decay * $resolution * ($logarithm - $target)}]
    } else {
        return ""
    }
    lassign $pair first second
    lassign $first t1 y1
    lassign $second t2 y2
    if {$t2 <= $t1 || $y2 >= $y1} { return "" }
    return [expr {$t1 + ($target - $y1) * ($t2 - $t1) / ($y2 - $y1)}]
}

# Next data time of a search and how it was chosen, or empty once its bracket
#   is within its resolution
proc char::next_value {search} {
    variable patience
    set lower [dict get $search lower]
    set upper [dict get $search upper]
    set resolution [dict get $search resolution]
    set width [expr {$upper - $lower}]
    if {$width <= $resolution * (1 + 1e-9)} { return [list "" done] }
    if {[equal_search $search]} { return [list [expr {($lower + $upper) / 2}] bisect] }
    # an estimate outside the bracket has been shown wrong, so the search bisects
    set guess [estimate [dict get $search points] [dict get $search nominal] $resolution]
    if {$guess eq "" || $guess <= $lower || $guess >= $upper || [dict get $search stale] >= $patience} {
        return [list [expr {($lower + $upper) / 2}] bisect]
    }
    if {$width <= 2 * $resolution} {
        # any value in this range leaves a bracket within the resolution
        set value [expr {min(max($guess, $upper - $resolution), $lower + $resolution)}]
    } else {
        set value [expr {min(max($guess, $lower + $resolution), $upper - $resolution)}]
    }
    return [list $value interpolate]
}

# Take one trial's outcome into its search
proc char::search_take {search value outcome} {
    dict lappend search points [list $value {*}$outcome [dict get $search mode]]
    set width [expr {[dict get $search upper] - [dict get $search lower]}]
    if {[verdict $search $outcome]} {
        dict set search upper $value
    } else {
        dict set search lower $value
    }
    if {[dict get $search mode] eq "interpolate" && [dict get $search upper] - [dict get $search lower] > 0.5 * $width} {
        dict incr search stale
    } else {
        dict set search stale 0
    }
    dict incr search steps
    return $search
}

# Check the two bracket ends of a search; the upper one sets the nominal
#   clock-to-Q of a capturing search. A lower end that shared its slot says
#   with which test.
proc char::search_ends {search test where low high {shared ""}} {
    lassign $high delay settled
    if {[equal_search $search]} {
        if {!$settled} {
            error "$test $where: bracket end [format %.4f [dict get $search high]] ns disturbs Q"
        }
    } else {
        if {!$settled} {
            error "$test $where: bracket end [format %.4f [dict get $search high]] ns does not capture"
        }
        dict set search nominal $delay
    }
    if {[verdict $search $low]} {
        set with [expr {$shared eq "" ? "" : ", in the slot it shares with $shared"}]
        error "$test $where: bracket end [format %.4f [dict get $search low]] ns does not fail$with"
    }
    dict set search lower [dict get $search low]
    dict set search upper [dict get $search high]
    dict set search points [list [list [dict get $search high] {*}$high] [list [dict get $search low] {*}$low]]
    return $search
}

# The bracket slots of one table point, in an order that needs no restore
#   pulse while every end does what the bracket rule expects. The setup and the
#   hold test that leave Q at the same level share a slot for their lower ends:
#   within reach of the clock edge each test's D edge lies where it would lie
#   alone, and the other test's lies on the far side of the clock edge; Q stays
#   where it was. Each upper end has its own slot, laid out as the test's
#   trials are, because it sets the nominal clock-to-Q of the test. Each end
#   of a D-equals-Q test has its own slot too. Q is 0 after the four tests,
#   so the lower end of a test that holds 0 goes first and flips it to 1, the
#   ends of a test that holds 1 keep it and flip it back, and the upper end of
#   the first test keeps 0 for the next table point.
proc char::bracket_slots {corner cell i j} {
    variable searches
    variable trial_tests
    set slots {}
    foreach {kind tests} {
        low {setup_rise hold_fall} high setup_rise
        low {setup_fall hold_rise} high setup_fall
        high hold_fall high hold_rise
    } {
        set parts {}
        foreach test $tests {
            set key [list $i $j $test]
            lappend parts [list $key $test [dict get $searches $corner $cell $key $kind]]
        }
        set search [dict get $searches $corner $cell $key]
        lappend slots [slot [join $tests _]_${i}_${j}_$kind [dict get $search data] [dict get $search clock] $parts 0 \
            [expr {$kind eq "low" ? "stay" : "capture"}]]
    }
    set first {}
    set middle {}
    set last {}
    foreach test [extra_tests $cell] {
        if {[lindex [dict get $trial_tests $test] 0]} {
            lappend middle $test high $test low
        } else {
            lappend first $test low
            lappend last $test high
        }
    }
    foreach {test kind} [concat $first $middle $last] {
        set key [list $i $j $test]
        set search [dict get $searches $corner $cell $key]
        lappend slots [slot ${test}_${i}_${j}_$kind [dict get $search data] [dict get $search clock] \
            [list [list $key $test [dict get $search $kind]]] 0 [expr {$kind eq "low" ? "flip" : "stay"}]]
    }
    return $slots
}

# Extra tests of a cell from its description; only D-equals-Q tests are known
# Simulator options of a cell's setup and hold decks
proc char::trial_options {cell} {
    variable cellinfo
    set options $deck::coarse
    if {[dict exists $cellinfo $cell options]} { append options " " [dict get $cellinfo $cell options] }
    return $options
}

proc char::extra_tests {cell} {
    variable cellinfo
    variable partners
    if {![dict exists $cellinfo $cell extra_tests]} { return {} }
    set tests [dict get $cellinfo $cell extra_tests]
    foreach test $tests {
        if {![dict exists $partners $test]} { error "char: $cell lists an unknown test $test" }
    }
    return $tests
}

# Start every search of a cell at a corner with one deck of all bracket ends
proc char::constraints {corner cell} {
    variable searches
    set unit [get [list probe $corner $cell unit]]
    file mkdir [folder $corner $cell constraint]
    file delete [folder $corner $cell constraint/searches.txt] [folder $corner $cell constraint/holds.txt]
    set slots {}
    for {set i 0} {$i < [llength $cells::data_slews]} {incr i} {
        for {set j 0} {$j < [llength $cells::clock_slews]} {incr j} {
            set data [lindex $cells::data_slews $i]
            set clock [lindex $cells::clock_slews $j]
            foreach test $char::capture_tests {
                dict set searches $corner $cell [list $i $j $test] [search_new $data $clock $unit]
            }
            foreach test [extra_tests $cell] {
                dict set searches $corner $cell [list $i $j $test] [search_new $data $clock $unit equal]
            }
            lappend slots {*}[bracket_slots $corner $cell $i $j]
        }
    }
    # restore Q for the first slot and for any slot that does not start where
    # the slot before it is expected to leave Q
    set q ""
    for {set k 0} {$k < [llength $slots]} {incr k} {
        set slot [lindex $slots $k]
        if {$q ne [dict get $slot before]} { lset slots $k [dict replace $slot restore 1] }
        set q [expected_q $slot]
    }
    submit_trials $corner $cell 0 $slots
}

# Level a slot is expected to leave Q at, or empty where that is not known
proc char::expected_q {slot} {
    switch [dict get $slot expect] {
        capture { return [dict get $slot after] }
        stay { return [dict get $slot before] }
        flip { return [expr {1 - [dict get $slot before]}] }
        default { return "" }
    }
}

# Order a deck's slots. A slot without a restore pulse must follow one that
#   is expected to capture and so leave Q at the level it starts from; an
#   interpolated trial is expected to, a bisection step is not. The rest start
#   with a restore, taken where D already holds the level it captures. Where Q
#   did not follow, the next slot reads a wrong level before its edge and runs
#   again.
proc char::chain {slots} {
    set ordered {}
    set data 0
    set q ""
    while {[llength $slots]} {
        set pick -1
        set index 0
        foreach slot $slots {
            if {$q ne "" && ![dict get $slot restore] && [dict get $slot before] == $q} { set pick $index; break }
            incr index
        }
        if {$pick < 0} {
            set pick [lsearch -exact [lmap slot $slots { expr {[dict get $slot before] == $data} }] 1]
            if {$pick < 0} { set pick 0 }
            lset slots $pick [dict replace [lindex $slots $pick] restore 1]
        }
        set slot [lindex $slots $pick]
        set slots [lreplace $slots $pick $pick]
        lappend ordered $slot
        set data [dict get $slot ends]
        set q [expected_q $slot]
    }
    return $ordered
}

proc char::submit_trials {corner cell count slots} {
    set context [context $corner $cell]
    set unit [get [list probe $corner $cell unit]]
    set deck [trial_deck $context $unit [expr {$unit / 40}] $slots]
    run $corner $cell [folder $corner $cell constraint/[format step%02d $count]] $deck [trial_names $slots] \
        [list char::trials_back $corner $cell $count $slots]
}

# Outcomes of one deck of trials: check brackets, narrow, and send the next deck
proc char::trials_back {corner cell count slots values} {
    variable searches
    set vdd [dict get [dict get $char::corners $corner] vdd]
    set next {}
    set touched {}

    # a slot that did not start from its level runs again after a restore pulse;
    # in the bracket deck that follows a lower end that captured late
    foreach slot $slots {
        set name [dict get $slot name]
        lassign [trial_outcome $vdd $slot $values] ready delay settled
        if {!$ready} {
            if {[dict get $slot restore]} { error "trial $name: Q was not at its level before the test edge" }
            lappend next [dict replace $slot restore 1]
            continue
        }
        foreach part [dict get $slot parts] {
            lassign $part key test value
            set search [dict get $searches $corner $cell $key]
            if {[dict get $search upper] eq ""} {
                set role [expr {$value == [dict get $search high] ? "high" : "low"}]
                dict set search ends $role [list $delay $settled]
                if {$role eq "low"} {
                    dict set search shared [lsearch -all -inline -not -exact [lmap part [dict get $slot parts] { lindex $part 1 }] $test]
                }
            } else {
                set search [search_take $search $value [list $delay $settled]]
            }
            dict set searches $corner $cell $key $search
            if {$key ni $touched} { lappend touched $key }
        }
    }

    foreach key $touched {
        lassign $key i j test
        set search [dict get $searches $corner $cell $key]
        if {[dict get $search upper] eq ""} {
            if {[dict size [dict get $search ends]] < 2} continue
            set where "at D slew [dict get $search data] ns, CLK slew [dict get $search clock] ns"
            set search [search_ends $search $test $where [dict get $search ends low] [dict get $search ends high] \
                [dict get $search shared]]
        }
        lassign [next_value $search] value mode
        dict set search mode $mode
        if {$mode eq "done"} {
            put [list $corner $cell constraint $test $i $j] [dict get $search upper]
            put [list $corner $cell steps $test $i $j] [dict get $search steps]
            search_record $corner $cell $key $search
        } else {
            lappend next [slot ${test}_${i}_$j [dict get $search data] [dict get $search clock] \
                [list [list $key $test $value]] 0 [expectation $mode]]
        }
        dict set searches $corner $cell $key $search
    }
    if {[llength $next]} {
        submit_trials $corner $cell [expr {$count + 1}] [chain $next]
    } elseif {[llength [extra_tests $cell]]} {
        hold_record $corner $cell
    }
}

# What the next trial of a search is expected to do to Q: an interpolated
#   trial is expected to capture; a bisection step may not
proc char::expectation {mode} {
    return [expr {$mode eq "interpolate" ? "capture" : "unknown"}]
}

# Each finished search's runs, {value clock-to-Q settled ?step?} in the order run, for a reader of the work folder.
#   A D-equals-Q search has no nominal, and its runs give the largest distance
#   of Q or Q_N from its rail in V instead of the clock-to-Q.
proc char::search_record {corner cell key search} {
    set file [folder $corner $cell constraint/searches.txt]
    set channel [open $file a]
    puts $channel [list $key nominal [dict get $search nominal] resolution [dict get $search resolution] \
        value [dict get $search upper] steps [dict get $search steps] points [dict get $search points]]
    close $channel
}

# Stated hold of a table point: the larger of the capturing value and the
#   value of each D-equals-Q test that joins its table, with the test that set it
proc char::stated_hold {corner cell test i j} {
    variable partners
    set value [get [list $corner $cell constraint $test $i $j]]
    set by $test
    foreach extra [extra_tests $cell] {
        if {[dict get $partners $extra] ne $test} continue
        set other [get [list $corner $cell constraint $extra $i $j]]
        if {$other > $value} {
            set value $other
            set by $extra
        }
    }
    return [list $value $by]
}

# Which test set each stated hold, in holds.txt of the work folder, and one
#   line with the count of points that a D-equals-Q test set in each table
proc char::hold_record {corner cell} {
    variable partners
    set lines {}
    set counts {}
    foreach test [lsort -unique [lmap extra [extra_tests $cell] { dict get $partners $extra }]] {
        set count 0
        for {set i 0} {$i < [llength $cells::data_slews]} {incr i} {
            for {set j 0} {$j < [llength $cells::clock_slews]} {incr j} {
                lassign [stated_hold $corner $cell $test $i $j] value by
                set line [list [list $i $j $test] $test [get [list $corner $cell constraint $test $i $j]]]
                foreach extra [extra_tests $cell] {
                    if {[dict get $partners $extra] eq $test} {
                        lappend line $extra [get [list $corner $cell constraint $extra $i $j]]
                    }
                }
                lappend lines [concat $line [list stated $value by $by]]
                if {$by ne $test} { incr count }
            }
        }
        lappend counts "$count of [expr {[llength $cells::data_slews] * [llength $cells::clock_slews]}] $test"
    }
    set channel [open [folder $corner $cell constraint/holds.txt] w]
    puts $channel [join $lines \n]
    close $channel
    say "char: $corner $cell: D equal to Q sets the hold at [join $counts " and "] points"
}
