# Comparison with the kit's Liberty

source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]

set clock CLK
set data D
set kinds {delay slew setup hold {pin capacitance} energy {energy, inputs} leakage}

# Index values are taken as the same grid point when they differ by at most
# 1e-6 (1 fs, 1 aF), so that a value printed with more or fewer digits than
# the kit's (0.5163600003 against 0.51636) still meets the kit's grid point.
set tolerance 1e-6

# Report one line and stop
proc stop {message} {
    puts stderr "compare: [string map {\n " "} $message]"
    exit 1
}

# Refuse a value that is not a finite number
proc number {text what} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        stop "$what: \"$text\" is not a number"
    }
    return $text
}

# Literals of a when condition, in their order
proc literals {text what} {
    if {[regexp {!\s*\(} $text]} {
        stop "$what: cannot read the negated group in \"$text\""
    }
    set literals {}
    foreach literal [split [string map {" " "" "\t" "" ( "" ) ""} $text] &*] {
        if {![regexp {^!?[A-Za-z_][A-Za-z0-9_\[\]]*$} $literal]} {
            stop "$what: cannot read the condition \"$text\""
        }
        if {$literal ni $literals} {
            lappend literals $literal
        }
    }
    if {[string trim $text] ne "" && ![llength $literals]} {
        stop "$what: cannot read the condition \"$text\""
    }
    return $literals
}

# Drop the output literals whose pin the other condition does not mention
proc reduce {literals other outputs} {
    set named {}
    foreach literal $other {
        lappend named [string trimleft $literal !]
    }
    set kept {}
    foreach literal $literals {
        set pin [string trimleft $literal !]
        if {$pin in $outputs && $pin ni $named} {
            continue
        }
        lappend kept $literal
    }
    return [lsort $kept]
}

# Test two conditions for the same state
proc same {ours kit outputs} {
    return [expr {[reduce $ours $kit $outputs] eq [reduce $kit $ours $outputs]}]
}

# Pair groups of both files by pin and condition
# Each item is {pin literals group}. A group that meets two partners cannot be
# compared safely, so the run stops there.
proc pair {ours kit outputs what} {
    set pairs {}
    set used {}
    foreach item $ours {
        lassign $item pin literals group
        set found {}
        set index 0
        foreach other $kit {
            if {[lindex $other 0] eq $pin && [same $literals [lindex $other 1] $outputs]} {
                lappend found $index
            }
            incr index
        }
        set subject $what
        if {$pin ne ""} {
            append subject " of $pin"
        }
        if {[llength $found] > 1} {
            stop "$subject when \"[join $literals &]\" matches [llength $found] groups of the kit"
        }
        if {![llength $found]} {
            continue
        }
        if {[lindex $found 0] in $used} {
            stop "$subject: two groups match the kit's \"[join [lindex $kit [lindex $found 0] 1] &]\""
        }
        lappend used [lindex $found 0]
        lappend pairs $item [lindex $kit [lindex $found 0]]
    }
    return $pairs
}

# Pick the pins of one direction
proc pins {cell direction} {
    set found {}
    foreach pin [libread::find $cell pin] {
        if {[libread::attr $pin direction] eq $direction} {
            lappend found $pin
        }
    }
    return $found
}

# List the names of groups
proc names {groups} {
    set names {}
    foreach group $groups {
        lappend names [lindex $group 1]
    }
    return $names
}

# Read every table of a cell once, so that a garbled one stops the run
proc check {group file path} {
    set label [lindex $group 0]
    if {[lindex $group 1] ne ""} {
        append label " [lindex $group 1]"
    }
    lappend path $label
    if {[llength [libread::attrs $group values]]} {
        if {[catch {libread::table $group} message]} {
            stop "$file: [join [lrange $path 1 end-1] ", "]: $message"
        }
    }
    foreach child [lindex $group 3] {
        check $child $file $path
    }
}

# Keep one error and its place
proc record {kind error place} {
    global entries
    dict lappend entries $kind [list $error $place]
}

# Keep a place that could not be compared
proc note {kind reason place} {
    global notes
    dict update notes $kind reasons {
        dict lappend reasons $reason $place
    }
}

# Count what a kind has in either file
proc present {kind {count 1}} {
    global found
    if {$count > 0} {
        dict incr found $kind $count
    }
}

# Error of one value in its kind's unit
proc measure {kind ours kit place} {
    global picoseconds
    if {$kind in {setup hold}} {
        record $kind [expr {(double($ours) - $kit) * $picoseconds}] $place
        return
    }

    # Divide by the magnitude so that a positive error means that our value
    # is larger even where the kit's energy is negative.
    if {$kit == 0} {
        if {$ours == 0} {
            record $kind 0.0 $place
        } else {
            note $kind zero $place
        }
        return
    }
    record $kind [expr {(double($ours) - $kit) / abs($kit) * 100.0}] $place
}

# Positions of index values found in both lists, as {ours kit label}
proc shared {ours kit} {
    global tolerance
    if {![llength $ours] && ![llength $kit]} {
        return [list [list 0 0 {}]]
    }
    set result {}
    set position 0
    foreach value $ours {
        set other 0
        foreach reference $kit {
            if {abs($value - $reference) <= $tolerance} {
                lappend result [list $position $other $reference]
                break
            }
            incr other
        }
        incr position
    }
    return $result
}

# Compare two tables at every grid point they share
proc grid {kind place ours kit} {
    set ours [libread::table $ours]
    set kit [libread::table $kit]
    set ourWidth [expr {max(1, [llength [dict get $ours index_2]])}]
    set kitWidth [expr {max(1, [llength [dict get $kit index_2]])}]
    set count 0
    foreach first [shared [dict get $ours index_1] [dict get $kit index_1]] {
        foreach second [shared [dict get $ours index_2] [dict get $kit index_2]] {
            set ourValue [lindex [dict get $ours values] [expr {[lindex $first 0] * $ourWidth + [lindex $second 0]}]]
            set kitValue [lindex [dict get $kit values] [expr {[lindex $first 1] * $kitWidth + [lindex $second 1]}]]
            set labels [concat [lindex $first 2] [lindex $second 2]]
            set at $place
            if {[llength $labels]} {
                append at " ([join $labels {, }])"
            }
            measure $kind $ourValue $kitValue $at
            incr count
        }
    }
    if {!$count} {
        note $kind grid $place
    }
}

# Compare the named tables of paired groups
proc tables {kind names pairs prefix {label ""}} {
    foreach {ours kit} $pairs {
        set place [lindex $kit 0]
        if {$prefix ne ""} {
            append place ", $prefix"
        }
        if {[llength [lindex $kit 1]]} {
            append place ", when [join [lindex $kit 1] &]"
        }
        foreach name $names {
            set ourTables [libread::find [lindex $ours 2] $name]
            set kitTables [libread::find [lindex $kit 2] $name]
            if {[llength $ourTables] && [llength $kitTables]} {
                grid $kind "$place, [string trim "$label $name"]" [lindex $ourTables 0] [lindex $kitTables 0]
            }
        }
    }
}

# Count the named tables of groups
proc count {items names} {
    set total 0
    foreach item $items {
        foreach name $names {
            incr total [llength [libread::find [lindex $item 2] $name]]
        }
    }
    return $total
}

# Format an error, unsigned for the median
proc show {value unit signed} {
    if {$value == 0} {
        return "0.00 $unit"
    }
    return [format [expr {$signed ? "%+.2f %s" : "%.2f %s"}] $value $unit]
}

proc main {arguments} {
    global clock data kinds entries notes found picoseconds

    # Read both cells
    if {[llength $arguments] != 3} {
        stop "usage: tclsh char/compare.tcl OURS.lib KIT.lib CELL"
    }
    lassign $arguments oursFile kitFile cellName
    foreach side {ours kit} file [list $oursFile $kitFile] {
        if {[catch {libread::load $file $cellName} library]} {
            stop $library
        }
        set libraries($side) $library
        set cells($side) [libread::cell $library $cellName]
        check $cells($side) $file {}
    }

    # Check that both files use the same units
    foreach unit {time_unit capacitive_load_unit voltage_unit leakage_power_unit} {
        foreach side {ours kit} {
            set value [libread::attr $libraries($side) $unit]
            set units($side) [string tolower [string map {" " "" , ""} [join $value ,]]]
        }
        if {$units(ours) ne $units(kit)} {
            stop "$unit is \"$units(ours)\" in $oursFile but \"$units(kit)\" in $kitFile"
        }
    }
    set timeUnit [string tolower [libread::attr $libraries(kit) time_unit]]
    if {$timeUnit eq ""} {
        set timeUnit 1ns
    }
    if {![regexp {^([0-9.]+)(ps|ns|us)$} $timeUnit -> scale prefix]
        || ![string is double -strict $scale]} {
        stop "cannot read time_unit \"$timeUnit\""
    }
    set picoseconds [expr {$scale * [dict get {ps 1 ns 1e3 us 1e6} $prefix]}]

    set entries {}
    set notes {}
    set found {}
    set outputs [lsort -unique [concat [names [pins $cells(ours) output]] [names [pins $cells(kit) output]]]]

    # Collect clock arcs, constraints and power groups of each file
    foreach side {ours kit} {
        set cell $cells($side)
        set arcs($side) {}
        set checks($side,setup) {}
        set checks($side,hold) {}
        set outputPower($side) {}
        set inputPower($side) {}
        set what "[expr {$side eq "ours" ? $oursFile : $kitFile}] pin"

        foreach pin [pins $cell output] {
            set name [lindex $pin 1]
            foreach timing [libread::find $pin timing] {
                if {[libread::attr $timing related_pin] eq $clock
                    && [libread::attr $timing timing_type] eq "rising_edge"} {
                    lappend arcs($side) [list $name [literals [libread::attr $timing when] "$what $name"] $timing]
                }
            }
            foreach power [libread::find $pin internal_power] {
                if {[libread::attr $power related_pin] eq $clock} {
                    lappend outputPower($side) [list $name [literals [libread::attr $power when] "$what $name"] $power]
                }
            }
        }

        foreach pin [pins $cell input] {
            set name [lindex $pin 1]
            foreach power [libread::find $pin internal_power] {
                lappend inputPower($side) [list $name [literals [libread::attr $power when] "$what $name"] $power]
            }
            if {$name ne $data} {
                continue
            }
            foreach timing [libread::find $pin timing] {
                set type [libread::attr $timing timing_type]
                if {$type in {setup_rising hold_rising} && [libread::attr $timing related_pin] eq $clock} {
                    lappend checks($side,[string map {_rising ""} $type]) \
                        [list $name [literals [libread::attr $timing when] "$what $name"] $timing]
                }
            }
        }

        present delay [count $arcs($side) {cell_rise cell_fall}]
        present slew [count $arcs($side) {rise_transition fall_transition}]
        present energy [count $outputPower($side) {rise_power fall_power}]
        present {energy, inputs} [count $inputPower($side) {rise_power fall_power}]
        foreach type {setup hold} {
            present $type [count $checks($side,$type) {rise_constraint fall_constraint}]
        }
    }

    # Compare delay and slew
    set pairs [pair $arcs(ours) $arcs(kit) $outputs "rising_edge timing"]
    tables delay {cell_rise cell_fall} $pairs $clock
    tables slew {rise_transition fall_transition} $pairs $clock

    # Compare setup and hold
    foreach type {setup hold} {
        set pairs [pair $checks(ours,$type) $checks(kit,$type) $outputs "${type}_rising timing"]
        tables $type {rise_constraint fall_constraint} $pairs $clock ${type}_rising
    }

    # Compare clock energy of the outputs and energy of the inputs
    tables energy {rise_power fall_power} [pair $outputPower(ours) $outputPower(kit) $outputs "internal_power"] $clock
    tables {energy, inputs} {rise_power fall_power} [pair $inputPower(ours) $inputPower(kit) $outputs "internal_power"] ""

    # Compare pin capacitance
    foreach pin [pins $cells(ours) input] {
        set name [lindex $pin 1]
        set other [libread::find $cells(kit) pin $name]
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            set ours [libread::attr $pin $attribute]
            set kit [expr {[llength $other] ? [libread::attr [lindex $other 0] $attribute] : ""}]
            if {$ours ne ""} {
                present {pin capacitance}
            }
            if {$ours ne "" && $kit ne ""} {
                measure {pin capacitance} [number $ours "$oursFile pin $name $attribute"] \
                    [number $kit "$kitFile pin $name $attribute"] "$name, $attribute"
            }
        }
    }
    foreach pin [pins $cells(kit) input] {
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            if {[libread::attr $pin $attribute] ne ""} {
                present {pin capacitance}
            }
        }
    }

    # Compare leakage by state
    foreach side {ours kit} file [list $oursFile $kitFile] {
        set states($side) {}
        foreach group [libread::find $cells($side) leakage_power] {
            set value [libread::attr $group value]
            if {$value eq ""} {
                stop "$file: leakage_power without a value"
            }
            number $value "$file leakage_power value"
            lappend states($side) [list {} [literals [libread::attr $group when] "$file leakage_power"] $group]
            present leakage
        }
        set total($side) [libread::attr $cells($side) cell_leakage_power]
        if {$total($side) ne ""} {
            number $total($side) "$file cell_leakage_power"
            present leakage
        }
    }
    foreach {ours kit} [pair $states(ours) $states(kit) $outputs "leakage_power"] {
        measure leakage [libread::attr [lindex $ours 2] value] [libread::attr [lindex $kit 2] value] \
            "leakage_power when [join [lindex $kit 1] &]"
    }
    if {$total(ours) ne "" && $total(kit) ne ""} {
        measure leakage $total(ours) $total(kit) cell_leakage_power
    }

    # Refuse a kind that is absent or has nothing in common
    foreach kind $kinds {
        if {![dict exists $found $kind]} {
            stop "$kind: absent from both files"
        }
        if {![dict exists $entries $kind]} {
            stop "$kind: no shared entries"
        }
    }

    # Summarise each kind
    set rows {}
    foreach kind $kinds {
        set unit [expr {$kind in {setup hold} ? "ps" : "%"}]
        set list [dict get $entries $kind]
        set magnitudes {}
        set worst [lindex $list 0]
        foreach entry $list {
            lappend magnitudes [expr {abs([lindex $entry 0])}]
            if {abs([lindex $entry 0]) > abs([lindex $worst 0])} {
                set worst $entry
            }
        }
        set magnitudes [lsort -real $magnitudes]
        set middle [expr {[llength $magnitudes] / 2}]
        if {[llength $magnitudes] % 2} {
            set median [lindex $magnitudes $middle]
        } else {
            set median [expr {([lindex $magnitudes $middle-1] + [lindex $magnitudes $middle]) / 2.0}]
        }
        lappend rows "| $kind | [llength $list] | [show $median $unit 0] | [show [lindex $worst 0] $unit 1] | [lindex $worst 1] |"
    }
    puts "| kind | entries | median error | worst error | worst at |"
    puts "|---|--:|--:|--:|---|"
    puts [join $rows \n]

    # List what could not be compared
    if {[dict size $notes]} {
        puts ""
        puts "Not compared:"
        set phrases {
            zero {entry with a kit value of 0} {entries with a kit value of 0}
            grid {table with no grid point in common} {tables with no grid point in common}
        }
        foreach kind $kinds {
            if {![dict exists $notes $kind]} {
                continue
            }
            foreach {reason one many} $phrases {
                if {![dict exists $notes $kind $reason]} {
                    continue
                }
                set places [dict get $notes $kind $reason]
                set count [llength $places]
                set phrase [expr {$count == 1 ? $one : $many}]
                puts "- $kind: $count $phrase, first at [lindex $places 0]"
            }
        }
    }
}

if {[catch {main $argv} message]} {
    stop $message
}
