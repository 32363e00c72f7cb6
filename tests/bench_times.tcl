# Bench time table tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts bench_times.tcl]
set scratch [file join $root build tests bench_times trees]
file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0

proc report {name problem} {
    global passed failed
    if {$problem eq ""} {
        puts [format "%-28s PASS" $name]
        incr passed
    } else {
        puts [format "%-28s FAIL  %s" $name $problem]
        incr failed
    }
    flush stdout
}

proc write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Write a stand-in run folder. Value is the analysis seconds as ngspice would
# print them, or missing, noline or twice.
proc run_folder {folder value} {
    file mkdir $folder
    write [file join $folder run.sp] "* stand-in\n.end\n"
    set elapsed "Total elapsed time (seconds) = 1.5 \n\n"
    if {[string is double -strict $value] && ![string match -nocase *n* $value]} {
        set elapsed "Total elapsed time (seconds) = [expr {$value * 2.0}] \n\n"
    }
    set analysis "Total analysis time (seconds) = $value\n\n"
    switch -- $value {
        missing {
            return
        }
        noline {
            set text $elapsed
        }
        twice {
            set analysis "Total analysis time (seconds) = 5.0\n\n"
            set text $analysis$analysis$elapsed
        }
        default {
            set text $analysis$elapsed
        }
    }
    append text "Total DRAM available = 24103.852 MB.\n"
    write [file join $folder run.log] $text
}

# Build a stand-in OUT from rows of bench, run folder and value
proc tree {name rows} {
    global scratch
    set out [file join $scratch $name]
    file mkdir [file join $out spec]
    write [file join $out spec values.csv] "bench,corner\n"
    foreach {bench run value} $rows {
        run_folder [file join $out spec $bench $run] $value
    }
    return $out
}

# Run the script and return its status, stdout and stderr
proc run {out} {
    global script scratch
    set stdout [file join $scratch stdout.txt]
    set stderr [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $script $out > $stdout 2> $stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 "" $message]
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach file [list $stdout $stderr] {
        set channel [open $file]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

# Split the table below its header into rows of fields
proc rows {text} {
    set lines [split [string trimright $text \n] \n]
    set header [lsearch -regexp $lines {^bench\s+corner\s+kind\s+runs\s+seconds$}]
    if {$header < 0} {
        error "no table header"
    }
    return [lmap line [lrange $lines [expr {$header + 1}] end] {regexp -all -inline {\S+} $line}]
}

# Check a run that must print the expected rows
proc table {name out expected} {
    lassign [run $out] status stdout stderr
    if {$status != 0} {
        report $name "exit $status: [string trim $stderr]"
        return
    }
    if {$stderr ne ""} {
        report $name "stderr not empty: [string trim $stderr]"
        return
    }
    if {[string first {"Total analysis time (seconds)"} $stdout] < 0} {
        report $name "the table does not name the figure it sums"
        return
    }
    if {[catch {rows $stdout} got]} {
        report $name $got
        return
    }
    if {[llength $got] != [llength $expected]} {
        report $name "[llength $got] rows, expected [llength $expected]"
        return
    }
    foreach want $expected have $got {
        if {$want ne $have} {
            report $name "expected {$want}, got {$have}"
            return
        }
    }
    report $name ""
}

# Check a run that must stop with one line naming the folder
proc refusal {name out folder text} {
    lassign [run $out] status stdout stderr
    set lines [split [string trimright $stderr \n] \n]
    if {$status == 0} {
        report $name "exit 0"
    } elseif {$stdout ne ""} {
        report $name "a table was printed: [string trim $stdout]"
    } elseif {[llength $lines] != 1 || ![string match "bench_times: *" [lindex $lines 0]]} {
        report $name "stderr is not one bench_times line: [string trim $stderr]"
    } elseif {[string first $folder [lindex $lines 0]] < 0} {
        report $name "the message does not name $folder: [lindex $lines 0]"
    } elseif {[string first $text [lindex $lines 0]] < 0} {
        report $name "expected \"$text\" in: [lindex $lines 0]"
    } else {
        report $name ""
    }
}

# Sum nominal and sample runs, from logs in a good tree
set out [tree good_tree {
    proving tt_1p20V_25C 12.5
    proving ss_1p08V_125C 20.25
    proving ff_1p32V_m40C 8.125
    proving tt_0p80V_25C_sample_1 1.5
    proving tt_0p80V_25C_sample_2 2.25
    proving tt_0p80V_25C_sample_3 3.125
    retention tt_1p20V_25C 17.618
    retention ss_1p08V_125C 0.375
}]
table good_tree $out {
    {proving tt_1p20V_25C nominal 1 12.500}
    {proving ss_1p08V_125C nominal 1 20.250}
    {proving ff_1p32V_m40C nominal 1 8.125}
    {proving tt_0p80V_25C samples 3 6.875}
    {proving total 6 47.750}
    {retention tt_1p20V_25C nominal 1 17.618}
    {retention ss_1p08V_125C nominal 1 0.375}
    {retention total 2 17.993}
    {total 8 65.743}
}

# Count nominal and sample runs at one corner apart
set out [tree nominal_and_samples {
    capture tt_1p20V_25C_sample_1 1.25
    capture tt_1p20V_25C_sample_2 2.5
    capture tt_1p20V_25C_sample_3 3.75
    capture tt_1p20V_25C 20.5
    capture ss_1p08V_125C_sample_1 4.0
    capture ss_1p08V_125C 10.0
}]
table nominal_and_samples $out {
    {capture tt_1p20V_25C nominal 1 20.500}
    {capture tt_1p20V_25C samples 3 7.500}
    {capture ss_1p08V_125C nominal 1 10.000}
    {capture ss_1p08V_125C samples 1 4.000}
    {capture total 6 42.000}
    {total 6 42.000}
}

# List benches and corners in a fixed order, whichever is created first
set listed {
    tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_0p80V_25C sf_1p08V_125C
    fs_1p32V_m40C ss_0p80V_125C ss_0p80V_m40C sf_0p80V_m40C
}
foreach {name first activity retention} {order_retention_first retention 0.5 4.0 order_activity_first activity 2.0 0.25} {
    set made {}
    foreach corner [lreverse [list {*}$listed ab_custom zz_custom]] {
        lappend made activity $corner $activity
    }
    set few {}
    foreach corner {zz_custom sf_0p80V_m40C tt_1p20V_25C} {
        lappend few retention $corner $retention
    }
    set rows [expr {$first eq "retention" ? [concat $few $made] : [concat $made $few]}]
    set expected {}
    foreach corner [list {*}$listed ab_custom zz_custom] {
        lappend expected [list activity $corner nominal 1 [format %.3f $activity]]
    }
    lappend expected [list activity total 11 [format %.3f [expr {11 * $activity}]]]
    foreach corner {tt_1p20V_25C sf_0p80V_m40C zz_custom} {
        lappend expected [list retention $corner nominal 1 [format %.3f $retention]]
    }
    lappend expected [list retention total 3 [format %.3f [expr {3 * $retention}]]]
    lappend expected [list total 14 [format %.3f [expr {11 * $activity + 3 * $retention}]]]
    table $name [tree $name $rows] $expected
}

# Refuse a run whose figure cannot be read
foreach {name value text} {
    missing_log       missing  {no run.log}
    no_line           noline   {no "Total analysis time (seconds)" line}
    repeated_line     twice    {2 "Total analysis time (seconds)" lines}
    garbled_nan       nan      {"nan" is not a finite number}
    garbled_inf       inf      {"inf" is not a finite number}
    garbled_text      fast     {"fast" is not a finite number}
    garbled_unit      12.5s    {"12.5s" is not a finite number}
    garbled_negative  -0.001   {"-0.001" is not a finite number}
    garbled_empty     {}       {"" is not a finite number}
} {
    set out [tree $name [list capture tt_1p20V_25C 12.5 capture ss_1p08V_125C $value]]
    refusal $name $out [file join $out spec capture ss_1p08V_125C] $text
}

set out [tree missing_sample_log {
    capture tt_1p20V_25C 12.5
    capture tt_1p20V_25C_sample_1 1.0
    capture tt_1p20V_25C_sample_2 missing
}]
refusal missing_sample_log $out [file join $out spec capture tt_1p20V_25C_sample_2] {no run.log}

set out [tree garbled_sample_number {
    capture tt_1p20V_25C 12.5
    capture tt_1p20V_25C_sample_x 1.0
}]
refusal garbled_sample_number $out [file join $out spec capture tt_1p20V_25C_sample_x] {sample number}

# Refuse an OUT without benches or runs
set out [file join $scratch no_spec]
file mkdir $out
refusal no_spec $out $out {no spec folder}

set out [tree no_bench {}]
refusal no_bench $out [file join $out spec] {no bench folder}

set out [tree no_run {}]
file mkdir [file join $out spec capture]
refusal no_run $out [file join $out spec capture] {no run folder}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
