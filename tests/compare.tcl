# Liberty comparison tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases compare]
set scratch [file join $root build tests compare]
set compare [file join $root char compare.tcl]
set cell test_ff
set kinds {delay slew setup hold {pin capacitance} energy {energy, inputs} leakage}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kitLiberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# Errors as compare.tcl defines them
proc percent {ours kit} {
    return [expr {(double($ours) - $kit) / abs($kit) * 100.0}]
}

proc ps {ours kit} {
    return [expr {(double($ours) - $kit) * 1000.0}]
}

proc show {value unit signed} {
    if {$value == 0} {
        return "0.00 $unit"
    }
    return [format [expr {$signed ? "%+.2f %s" : "%.2f %s"}] $value $unit]
}

# Expected rows of the cases that compare, as kind {entries median worst place}
set places {
    delay    {Q, CLK, cell_rise (0.0186, 0.001)}
    slew     {Q, CLK, rise_transition (0.0186, 0.001)}
    setup    {D, CLK, setup_rising rise_constraint (0.0186, 0.0186)}
    hold     {D, CLK, hold_rising rise_constraint (0.0186, 0.0186)}
    energy   {Q, CLK, rise_power (0.0186, 0.001)}
    inputs   {CLK, when D, rise_power (0.0186)}
    leakage  {leakage_power when !CLK&!D&!Q&Q_N}
}

set compared [list \
    exact [list \
        delay [list 8 0 [percent 0.210 0.200] [dict get $places delay]] \
        slew [list 8 0 [percent 0.388 0.400] {Q, CLK, rise_transition (0.5, 0.1)}] \
        setup [list 8 0 0 [dict get $places setup]] \
        hold [list 8 0 0 [dict get $places hold]] \
        {pin capacitance} [list 6 0 [percent 0.0021 0.002] {CLK, rise_capacitance}] \
        energy [list 8 0 [percent 0.0410 0.0400] {Q, CLK, rise_power (0.0186, 0.1)}] \
        {energy, inputs} [list 8 0 [percent 0.00285 0.0030] {D, when CLK, rise_power (0.5)}] \
        leakage [list 3 [percent 153 150] [percent 110 100] [dict get $places leakage]]] \
    median_even [list \
        leakage [list 4 [expr {([percent 102 100] + [percent 104 100]) / 2.0}] [percent 108 100] [dict get $places leakage]]] \
    median_odd [list \
        leakage [list 5 [percent 104 100] [percent 84 100] [dict get $places leakage]]] \
    worst_first [list \
        {pin capacitance} [list 6 [expr {[percent 0.00202 0.002] / 2.0}] [percent 0.00206 0.002] {CLK, capacitance}]] \
    worst_last [list \
        {pin capacitance} [list 6 [expr {[percent 0.00202 0.002] / 2.0}] [percent 0.00206 0.002] {CLK, fall_capacitance}]] \
    worst_negative [list \
        {pin capacitance} [list 6 [expr {[percent 0.00202 0.002] / 2.0}] [percent 0.00188 0.002] {CLK, rise_capacitance}]] \
    constraint_ps [list \
        setup [list 8 0 [ps 0.0535 0.050] [dict get $places setup]] \
        hold [list 8 [expr {([ps 0.001 0.000] + [ps 0.012 0.010]) / 2.0}] [ps -0.025 -0.020] [dict get $places hold]]] \
    when_spelling [list \
        {energy, inputs} [list 8 0 0 [dict get $places inputs]] \
        leakage [list 3 0 [percent 110 100] [dict get $places leakage]]] \
    count_exact [list \
        delay [list 12 0 0 [dict get $places delay]]] \
]

# Our index values 0.0186000004 and 0.1000015 lie 4e-10 and 1.5e-6 from the
# kit's 0.0186 and 0.1. Index values match within 1e-6, so only the first
# meets a kit grid point and each table shares the one point (0.0186, 0.001).
lappend compared one_point [list \
    delay [list 2 [expr {[percent 0.220 0.200] / 2.0}] [percent 0.220 0.200] [dict get $places delay]] \
    slew [list 2 0 0 [dict get $places slew]]]

# Refused cases and a part of their one line on stderr
set refused {
    missing_file        {no file }
    cell_missing_kit    {kit.lib: no cell test_ff}
    cell_missing_ours   {ours.lib: no cell test_ff}
    no_grid             {delay: no shared entries}
    no_when             {energy, inputs: no shared entries}
    kind_absent         {hold: absent from both files}
    table_short         {cell_rise: 5 values for a 2x3 table}
    not_number          {"0.25O" is not a number}
    unparsed            {line 10: unparsed construct at "area"}
    when_unparsed       {cannot read the condition "CLK&D&Q | !Q_N"}
}

# Run compare.tcl and return its status, stdout and stderr
proc run {args} {
    global compare scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $compare {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 "" $message]
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach file [list $out $err] {
        set channel [open $file]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

# Table rows of the output by kind, as {entries median worst place}
proc rows {text} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "| kind | entries | median error | worst error | worst at |"} {
        error "no table header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {$line eq ""} {
            break
        }
        set cells [split [string range $line 2 end-2] |]
        set cells [lmap cell $cells {string trim $cell}]
        dict set rows [lindex $cells 0] [lrange $cells 1 end]
    }
    return $rows
}

# Check a run that must compare, against expected rows
proc check {status stdout stderr expected} {
    global kinds
    if {$status != 0} {
        return "exit $status: [string trim $stderr]"
    }
    if {$stderr ne ""} {
        return "stderr not empty: [string trim $stderr]"
    }
    if {[catch {rows $stdout} rows]} {
        return $rows
    }
    if {[dict keys $rows] ne $kinds} {
        return "kinds [dict keys $rows]"
    }
    dict for {kind values} $expected {
        lassign $values entries median worst place
        set unit [expr {$kind in {setup hold} ? "ps" : "%"}]
        set want [list $entries [show $median $unit 0] [show $worst $unit 1] $place]
        if {[dict get $rows $kind] ne $want} {
            return "$kind: expected {$want}, got {[dict get $rows $kind]}"
        }
    }
    return ""
}

file mkdir $scratch
set passed 0
set failed 0

proc report {name problem} {
    global passed failed
    if {$problem eq ""} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name: $problem"
        incr failed
    }
    flush stdout
}

# Cases that compare
foreach {name expected} $compared {
    set folder [file join $cases $name]
    lassign [run [file join $folder ours.lib] [file join $folder kit.lib] $cell] status stdout stderr
    report $name [check $status $stdout $stderr $expected]
}

# Cases that must be refused with one line
foreach {name text} $refused {
    set folder [file join $cases $name]
    lassign [run [file join $folder ours.lib] [file join $folder kit.lib] $cell] status stdout stderr
    set lines [split [string trimright $stderr \n] \n]
    set problem ""
    if {$status == 0} {
        set problem "exit 0"
    } elseif {[llength $lines] != 1 || ![string match "compare: *" [lindex $lines 0]]} {
        set problem "stderr is not one compare line: [string trim $stderr]"
    } elseif {[string first $text [lindex $lines 0]] < 0} {
        set problem "expected \"$text\" in: [lindex $lines 0]"
    }
    report $name $problem
}

# Kit's typical Liberty against itself
set name kit_typical
if {![file isfile $kitLiberty]} {
    report $name "no kit Liberty at $kitLiberty"
} else {
    lassign [run $kitLiberty $kitLiberty sg13g2_dfrbp_1] status stdout stderr
    set counts {delay 196 slew 196 setup 32 hold 32 {pin capacitance} 9 energy 196 {energy, inputs} 212 leakage 13}
    set problem [check $status $stdout $stderr {}]
    if {$problem eq ""} {
        dict for {kind row} [rows $stdout] {
            lassign $row entries median worst
            set unit [expr {$kind in {setup hold} ? "ps" : "%"}]
            if {$entries != [dict get $counts $kind] || $median ne "0.00 $unit" || $worst ne "0.00 $unit"} {
                set problem "$kind: $row"
                break
            }
        }
    }
    report $name $problem
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
