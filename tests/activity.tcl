# Activity report tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches activity_report.tcl]
set cases [file join $root tests cases activity]
set scratch [file join $root build tests activity]
set corners {tt_1p20V_25C tt_0p80V_25C}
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
        puts [format "%-24s PASS" $name]
        incr passed
    } else {
        if {[dict get $options -errorcode] ne {TEST MISS}} { set problem "runner error: $problem" }
        puts [format "%-24s FAIL  %s" $name $problem]
        incr failed
    }
    flush stdout
}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Lay out a signoff output folder from the good logs and a case's own logs
proc assemble {name {drop ""}} {
    global scratch cases corners
    set out [file join $scratch $name out]
    foreach corner $corners {
        set folder [file join $out spec activity $corner]
        file mkdir $folder
        set log [file join $cases $name $corner.txt]
        if {![file isfile $log]} { set log [file join $cases good $corner.txt] }
        if {$corner ne $drop} { file copy -force $log [file join $folder run.log] }
    }
    return $out
}

# Run the script and return its exit status and output
proc run {out folder {run "the stand-in logs of tests/activity.tcl"}} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script $out $run $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { miss "could not run the script: $output" }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Report a case that must go through, as the page and the plot
proc produced {name {folder ""}} {
    global scratch
    if {$folder eq ""} { set folder [file join $scratch $name doc] }
    lassign [run [assemble $name] $folder] status output
    if {$status} { miss "stopped: [string trim $output]" }
    return [list [slurp [file join $folder activity.md]] [slurp [file join $folder activity.svg]]]
}

# Report a case that must stop, with a message and no files
proc refused {name pattern {drop ""}} {
    global scratch
    set folder [file join $scratch $name doc]
    lassign [run [assemble $name $drop] $folder] status output
    if {!$status} { miss "ran to the end: [string trim $output]" }
    if {![string match $pattern $output]} { miss "stopped with \"[string trim $output]\"" }
    if {[file exists $folder] && [llength [glob -nocomplain -directory $folder *]] > 0} {
        miss "left [glob -directory $folder *] behind"
    }
}

# Rows of the table under a heading, by activity
proc table {page heading} {
    set lines [split $page \n]
    set at [lsearch -exact $lines "## $heading"]
    if {$at < 0} { miss "no heading \"$heading\"" }
    set rows {}
    foreach line [lrange $lines [expr {$at + 4}] end] {
        if {![string match |* $line]} break
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        dict set rows [lindex $cells 0] [lrange $cells 1 end]
    }
    return $rows
}

proc compare {page heading wanted} {
    set rows [table $page $heading]
    if {[dict keys $rows] ne [dict keys $wanted]} { miss "$heading: activities [dict keys $rows]" }
    dict for {activity row} $wanted {
        if {[dict get $rows $activity] ne $row} {
            miss "$heading, activity $activity: [dict get $rows $activity], not $row"
        }
    }
}

# Top of the energy axis, as its last tick label
proc top {svg} {
    set start [string first {<g id="y-ticks"} $svg]
    if {$start < 0} { miss "no y-ticks group" }
    set ticks [string range $svg $start [string first </g> $svg $start]]
    set labels [regexp -all -inline {>([^<]+)</text>} $ticks]
    if {$labels eq ""} { miss "no y tick labels" }
    return [lindex $labels end]
}

# Points of one series
proc series {svg id} {
    if {![regexp "<g id=\"$id\">\\s*<polyline points=\"(\[^\"\]*)\"" $svg -> points]} { miss "no series $id" }
    return $points
}

# Good pair: tables worked out by hand from the stand-in logs, as energy of
# ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1, then the saving against
# the first and the last, 100 (1 - dd / other)
case good_tables {
    lassign [produced good] page svg
    compare $page "1.2 V (tt_1p20V_25C)" {
        1    {50.0 82.0 70.0 -64.0 -17.1}
        1/2  {40.0 50.0 50.0 -25.0 0.0}
        1/4  {30.0 32.0 40.0 -6.7 20.0}
        1/8  {25.0 24.0 35.0 4.0 31.4}
        1/10 {24.0 22.0 33.0 8.3 33.3}
        0    {20.0 15.0 28.0 25.0 46.4}
    }
    compare $page "0.8 V (tt_0p80V_25C)" {
        1    {22.0 40.0 31.0 -81.8 -29.0}
        1/2  {15.0 23.0 21.0 -53.3 -9.5}
        1/4  {12.0 15.0 17.0 -25.0 11.8}
        1/8  {10.0 11.0 14.5 -10.0 24.1}
        1/10 {10.0 9.5 14.0 5.0 32.1}
        0    {9.0 6.5 12.0 27.8 45.8}
    }
    if {[regexp -all {the stand-in logs of tests/activity\.tcl} $page] != 1} { miss "the run is not named exactly once" }
    if {[string first "benches/activity_report.tcl" $page] < 0} { miss "the page does not name its script" }
    if {[string first "!\[" $page] < 0 || [string first "(activity.svg)" $page] < 0} { miss "the plot is not embedded" }
}

# Plot area runs from x 70 to 470 and from y 340 (0 fJ) up 280 to the top.
# ovela_saff_1 at 1.2 V, activity 1/2, 40 fJ of 100: 70 + 400 * 0.5 = 270.0,
# 340 - 280 * 0.4 = 228.0. ovela_ddsaff_1 at 0.8 V, activity 1/10, 9.5 fJ:
# 70 + 40 = 110.0, 340 - 280 * 0.095 = 313.4.
case good_plot {
    lassign [produced good] page svg
    set lines [split $svg \n]
    if {![string match "<!-- Generated by benches/activity_report.tcl from the stand-in logs of tests/activity.tcl -->" [lindex $lines 1]]} {
        miss "second line is [lindex $lines 1]"
    }
    if {[top $svg] ne "100"} { miss "top [top $svg], not 100" }
    set points [series $svg saff-tt_1p20V_25C]
    if {[llength $points] != 6} { miss "[llength $points] points in saff-tt_1p20V_25C" }
    if {"270.0,228.0" ni $points} { miss "no point 270.0,228.0 in $points" }
    if {[lindex $points 0] ne "70.0,284.0" || [lindex $points end] ne "470.0,200.0"} { miss "saff-tt_1p20V_25C runs $points" }
    if {"110.0,313.4" ni [series $svg ddsaff-tt_0p80V_25C]} { miss "no point 110.0,313.4 in ddsaff-tt_0p80V_25C" }
    if {[regexp -all {<polyline } $svg] != 6} { miss "[regexp -all {<polyline } $svg] series, not 6" }
    if {[regexp -all {<polyline [^>]*stroke-dasharray} $svg] != 3} { miss "not three dashed series" }
    if {[string length $svg] > 12000} { miss "[string length $svg] bytes" }
}

case same_bytes {
    set first [produced good [file join $::scratch good again1]]
    set second [produced good [file join $::scratch good again2]]
    if {$first ne $second} { miss "two runs on the same logs differ" }
}

# Top of the axis follows the greatest energy, wherever it is
case top_high_supply {
    # ovela_ddsaff_1 at 1.2 V holds 82 fJ, above every 0.8 V figure
    lassign [produced good] page svg
    if {[top $svg] ne "100"} { miss "top [top $svg], not 100" }
}

case top_low_supply {
    # sg13g2_dfrbp_1 at 0.8 V holds 130 fJ, above 82 fJ at 1.2 V: steps of
    # 50, so the point sits at 340 - 280 * 130 / 150 = 97.3
    lassign [produced top_low_supply] page svg
    if {[top $svg] ne "150"} { miss "top [top $svg], not 150" }
    if {"470.0,97.3" ni [series $svg kit-tt_0p80V_25C]} { miss "no point 470.0,97.3 in kit-tt_0p80V_25C" }
}

case top_on_tick {
    # A greatest value of exactly 80 fJ lifts the top a step above it
    lassign [produced top_on_tick] page svg
    if {[top $svg] ne "100"} { miss "top [top $svg], not 100" }
}

# Bench saving of 5.0% at 0.8 V against the script's, 0.05 points allowed
case saving_past_high {
    refused saving_past_high "*tt_0p80V_25C: the saving at activity 1/10*bench gives 5.0510%*"
}

case saving_past_low {
    refused saving_past_low "*tt_0p80V_25C: the saving at activity 1/10*bench gives 4.9490%*"
}

case saving_inside {
    lassign [produced saving_inside] page svg
    compare $page "0.8 V (tt_0p80V_25C)" {
        1    {22.0 40.0 31.0 -81.8 -29.0}
        1/2  {15.0 23.0 21.0 -53.3 -9.5}
        1/4  {12.0 15.0 17.0 -25.0 11.8}
        1/8  {10.0 11.0 14.5 -10.0 24.1}
        1/10 {10.0 9.5 14.0 5.0 32.1}
        0    {9.0 6.5 12.0 27.8 45.8}
    }
}

# Inputs that must stop the script
case missing_log {
    refused missing_log "*no log *tt_0p80V_25C*run.log*" tt_0p80V_25C
}

case missing_figure {
    refused missing_figure "*no figure kit_energy_a25_fj*"
}

case repeated_figure {
    refused repeated_figure "*ddsaff_energy_a12_fj is printed twice*"
}

case value_nan {
    refused value_nan "*saff_energy_a50_fj is \"nan\", not a finite number*"
}

case value_inf {
    refused value_inf "*kit_energy_a10_fj is \"inf\", not a finite number*"
}

case value_overflow {
    refused value_overflow "*saff_energy_a25_fj is \"1.00000e+999\", not a finite number*"
}

case value_word {
    refused value_word "*ddsaff_energy_a0_fj is \"failed\", not a finite number*"
}

case energy_negative {
    refused energy_negative "*ddsaff_energy_a0_fj is negative*"
}

case zero_reference {
    refused zero_reference "*kit_energy_a0_fj is zero*"
}

case run_unnamed {
    set folder [file join $::scratch run_unnamed doc]
    lassign [run [assemble good] $folder " "] status output
    if {!$status} { miss "ran to the end: [string trim $output]" }
    if {[file exists $folder]} { miss "left $folder behind" }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
