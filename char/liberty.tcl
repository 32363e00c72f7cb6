# Liberty writer

namespace eval liberty {}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::list_of {values} {
    return "\"[join [lmap value $values { number $value }] ", "]\""
}

# A table group with its index lines and rows
proc liberty::table {kind template indexes rows indent} {
    set pad [string repeat " " $indent]
    set text "$pad$kind ($template) \{\n"
    set k 1
    foreach index $indexes {
        append text "$pad  index_$k ([list_of $index]);\n"
        incr k
    }
    set lines [lmap row $rows { list_of $row }]
    append text "$pad  values ( \\\n$pad    [join $lines ", \\\n$pad    "] \\\n$pad  );\n"
    append text "$pad\}\n"
    return $text
}

proc liberty::library {name corner cells} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set slews $cells::slews
    set loads $cells::loads
    set text "/* $name: written by char/char.tcl from ngspice runs on the netlists of signoff extract (make liberty) */\n\n"
    append text "library ($name) \{\n"
    foreach line [list \
        "delay_model : table_lookup;" \
        "capacitive_load_unit (1,pf);" \
        "current_unit : \"1uA\";" \
        "leakage_power_unit : \"1pW\";" \
        "pulling_resistance_unit : \"1kohm\";" \
        "time_unit : \"1ns\";" \
        "voltage_unit : \"1V\";" \
        "default_cell_leakage_power : 0;" \
        "default_fanout_load : 1;" \
        "default_inout_pin_cap : 0.006;" \
        "default_input_pin_cap : 0.006;" \
        "default_output_pin_cap : 0;" \
        "default_leakage_power_density : 0;" \
        "default_max_transition : [number [lindex $slews end]];" \
        "input_threshold_pct_fall : 50;" \
        "input_threshold_pct_rise : 50;" \
        "output_threshold_pct_fall : 50;" \
        "output_threshold_pct_rise : 50;" \
        "slew_derate_from_library : 1;" \
        "slew_lower_threshold_pct_fall : 20;" \
        "slew_lower_threshold_pct_rise : 20;" \
        "slew_upper_threshold_pct_fall : 80;" \
        "slew_upper_threshold_pct_rise : 80;" \
        "nom_process : 1;" \
        "nom_temperature : $temp;" \
        "nom_voltage : $vdd;"] {
        append text "  $line\n"
    }
    append text "  operating_conditions ($name) \{\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  \}\n"
    append text "  default_operating_conditions : $name;\n"
    append text "  lu_table_template (delay_5x5) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([list_of $slews]);\n    index_2 ([list_of $loads]);\n  \}\n"
    append text "  power_lut_template (energy_5x5) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([list_of $slews]);\n    index_2 ([list_of $loads]);\n  \}\n"
    append text "  power_lut_template (energy_5) \{\n    variable_1 : input_transition_time;\n    index_1 ([list_of $slews]);\n  \}\n"
    append text "  lu_table_template (constraint_3x3) \{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
    append text "    index_1 ([list_of $cells::data_slews]);\n    index_2 ([list_of $cells::clock_slews]);\n  \}\n"
    foreach cell $cells { append text $cell }
    append text "\}\n"
    return $text
}

# Energy of a capture at one grid point, in pJ: the capturing edge, and what
#   the clock fall after it takes beyond the fall after an edge that captured
#   nothing. A DD-SAFF's sense amplifier recharges only after a capture, so
#   that recharge stays with the capture and an idle clock cycle costs little.
proc liberty::capture_energy {corner cell event i j load} {
    lassign [dict get {c1 {capture1 fall1 hold1_fall 1} c0 {capture0 fall0 hold0_fall 0}} $event] edge fall idle level
    set total 0.0
    foreach {name sign state charged} [list $edge 1 [list 1 $level $level] $load \
            $fall 1 [list 0 $level $level] 0 $idle -1 [list 0 $level $level] 0] {
        set supply [char::get [list $corner $cell supply $name $i $j]]
        set window [char::get [list $corner $cell window $name $i $j]]
        set total [expr {$total + $sign * [energy $corner $cell $supply $window $state $charged]}]
    }
    return $total
}

# Energy of one event less the leakage over its window and the load charged, in pJ
proc liberty::energy {corner cell supply window state load} {
    set vdd [dict get [dict get $char::corners $corner] vdd]
    set leakage [expr {[char::get [list $corner $cell leakage {*}$state]] * 1e-12}]
    return [expr {($supply - $leakage * $window * 1e-9 - $load * 1e-12 * $vdd * $vdd) * 1e12}]
}

# Literal list of a state for when conditions, ties included
proc liberty::when {names values ties} {
    set literals {}
    foreach name $names value $values {
        if {$value eq "-"} continue
        lappend literals [expr {$value ? $name : "!$name"}]
    }
    dict for {pin level} $ties { lappend literals [expr {$level ? $pin : "!$pin"}] }
    return [join $literals &]
}

proc liberty::cell {corner cell info} {
    set vdd [dict get [dict get $char::corners $corner] vdd]
    set ties [dict get $info ties]
    set slews $cells::slews
    set loads $cells::loads
    set count [llength $slews]

    # delays, slews and event energies over the grid
    foreach event {c1 c0} {
        foreach pin {q q_n} {
            set delay($event,$pin) {}
            set slew($event,$pin) {}
        }
        set event_energy($event) {}
    }
    for {set i 0} {$i < $count} {incr i} {
        foreach event {c1 c0} {
            foreach pin {q q_n} {
                set drow {}
                set srow {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend drow [char::get [list $corner $cell delay $event $pin $i $j]]
                    lappend srow [char::get [list $corner $cell slew $event $pin $i $j]]
                }
                lappend delay($event,$pin) $drow
                lappend slew($event,$pin) $srow
            }
            set erow {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lappend erow [capture_energy $corner $cell $event $i $j [lindex $loads $j]]
            }
            lappend event_energy($event) $erow
        }
    }

    # the capture energy is shared by the two outputs that switch together
    foreach event {c1 c0} {
        set share($event) [lmap row $event_energy($event) { lmap value $row { expr {$value / 2} } }]
    }

    set text "  cell ($cell) \{\n    area : [dict get $info area];\n"

    # leakage of every input and stored state
    set total 0.0
    set states [char::leakage_states]
    set groups ""
    foreach state $states {
        set power [char::get [list $corner $cell leakage {*}$state]]
        set total [expr {$total + $power}]
        append groups "    leakage_power () \{\n      value : [number $power];\n      when : \"[when {CLK D Q} $state $ties]\";\n    \}\n"
    }
    append text "    cell_leakage_power : [number [expr {$total / [llength $states]}]];\n$groups"
    append text "    ff (IQ,IQN) \{\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    \}\n"

    # outputs
    foreach {pin node function rise fall} {Q q IQ c1 c0 Q_N q_n IQN c0 c1} {
        append text "    pin ($pin) \{\n      direction : output;\n      function : \"$function\";\n"
        append text "      max_capacitance : [number [lindex $loads end]];\n"
        append text "      timing () \{\n        related_pin : \"CLK\";\n        timing_sense : non_unate;\n        timing_type : rising_edge;\n"
        append text [table cell_rise delay_5x5 [list $slews $loads] $delay($rise,$node) 8]
        append text [table rise_transition delay_5x5 [list $slews $loads] $slew($rise,$node) 8]
        append text [table cell_fall delay_5x5 [list $slews $loads] $delay($fall,$node) 8]
        append text [table fall_transition delay_5x5 [list $slews $loads] $slew($fall,$node) 8]
        append text "      \}\n"
        append text "      internal_power () \{\n        related_pin : \"CLK\";\n"
        append text [table rise_power energy_5x5 [list $slews $loads] $share($rise) 8]
        append text [table fall_power energy_5x5 [list $slews $loads] $share($fall) 8]
        append text "      \}\n    \}\n"
    }

    # clock pin
    lassign $cells::capacitance_point ci cj
    set rise_cap [expr {-[char::get [list $corner $cell clockcharge hold0_rise $ci $cj]] / $vdd * 1e12}]
    set fall_cap [expr {[char::get [list $corner $cell clockcharge hold0_fall $ci $cj]] / $vdd * 1e12}]
    append text "    pin (CLK) \{\n      direction : input;\n      clock : true;\n"
    append text "      capacitance : [number [expr {($rise_cap + $fall_cap) / 2}]];\n"
    append text "      rise_capacitance : [number $rise_cap];\n      fall_capacitance : [number $fall_cap];\n"
    append text "      max_transition : [number [lindex $slews end]];\n"
    foreach {level rise_event fall_event rise_state fall_state} {
        0 hold0_rise hold0_fall {1 0 0} {0 0 0}
        1 hold1_rise hold1_fall {1 1 1} {0 1 1}
    } {
        set rises {}
        set falls {}
        for {set i 0} {$i < $count} {incr i} {
            lappend rises [energy $corner $cell [char::get [list $corner $cell supply $rise_event $i 0]] \
                [char::get [list $corner $cell window $rise_event $i 0]] $rise_state 0]
            lappend falls [energy $corner $cell [char::get [list $corner $cell supply $fall_event $i 0]] \
                [char::get [list $corner $cell window $fall_event $i 0]] $fall_state 0]
        }
        append text "      internal_power () \{\n        when : \"[when {D Q} [list $level $level] $ties]\";\n"
        append text [table rise_power energy_5 [list $slews] [list $rises] 8]
        append text [table fall_power energy_5 [list $slews] [list $falls] 8]
        append text "      \}\n"
    }
    append text "    \}\n"

    # data pin
    set rise_cap [expr {-[char::get [list $corner $cell data charge low_rise $ci]] / $vdd * 1e12}]
    set fall_cap [expr {[char::get [list $corner $cell data charge low_fall $ci]] / $vdd * 1e12}]
    append text "    pin (D) \{\n      direction : input;\n      nextstate_type : data;\n"
    append text "      capacitance : [number [expr {($rise_cap + $fall_cap) / 2}]];\n"
    append text "      rise_capacitance : [number $rise_cap];\n      fall_capacitance : [number $fall_cap];\n"
    append text "      max_transition : [number [lindex $cells::data_slews end]];\n"
    foreach {type rise fall} {setup_rising setup_rise setup_fall hold_rising hold_rise hold_fall} {
        append text "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : $type;\n"
        foreach {kind test} [list rise_constraint $rise fall_constraint $fall] {
            set rows {}
            for {set i 0} {$i < [llength $cells::data_slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $cells::clock_slews]} {incr j} {
                    # a hold also takes any larger D-equals-Q value
                    if {$type eq "hold_rising"} {
                        lappend row [lindex [char::stated_hold $corner $cell $test $i $j] 0]
                    } else {
                        lappend row [char::get [list $corner $cell constraint $test $i $j]]
                    }
                }
                lappend rows $row
            }
            append text [table $kind constraint_3x3 [list $cells::data_slews $cells::clock_slews] $rows 8]
        }
        append text "      \}\n"
    }
    foreach {level rise_state fall_state} {0 {0 1 0} {0 0 0} 1 {1 1 0} {1 0 0}} {
        set rises {}
        set falls {}
        set prefix [expr {$level ? "high" : "low"}]
        for {set i 0} {$i < $count} {incr i} {
            lappend rises [energy $corner $cell [char::get [list $corner $cell data supply ${prefix}_rise $i]] \
                [char::get [list $corner $cell data window ${prefix}_rise $i]] $rise_state 0]
            lappend falls [energy $corner $cell [char::get [list $corner $cell data supply ${prefix}_fall $i]] \
                [char::get [list $corner $cell data window ${prefix}_fall $i]] $fall_state 0]
        }
        append text "      internal_power () \{\n        when : \"[when CLK $level $ties]\";\n"
        append text [table rise_power energy_5 [list $slews] [list $rises] 8]
        append text [table fall_power energy_5 [list $slews] [list $falls] 8]
        append text "      \}\n"
    }
    append text "    \}\n  \}\n"
    return $text
}
