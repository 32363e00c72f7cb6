# Capture bench tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases capture]
set scratch [file join $root build tests capture]
set script [file join $root benches capture_limits.tcl]
set bench [file join $root benches capture.sp]
set netlist [file join $root build extracted ovela_ddsaff_1.spice]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(PDK)]} { set env(PDK) ihp-sg13g2 }
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
set vdd 1.2

file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0
set listed 0
source [file join $root tests known.tcl]
set known [listed_misses $root]

proc miss {reason} {
    return -code error -errorcode {TEST MISS} $reason
}

proc case {name body} {
    if {[catch {uplevel #0 [list apply [list {} $body]]} problem options] == 0} {
        settle $name 1 ""
    } else {
        if {[dict get $options -errorcode] ne {TEST MISS}} { set problem "runner error: $problem" }
        settle $name 0 $problem
    }
}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value wanted tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $wanted) <= $tolerance}]
}

# Run ngspice in a folder of its own, one thread, with the kit's models
proc ngspice {folder deck text} {
    global env
    set init "set num_threads=1\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append init "osdi '[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]'\n"
    }
    write [file join $folder .spiceinit] $init
    write [file join $folder $deck.sp] $text
    set here [pwd]
    cd $folder
    set status [catch {exec timeout 300 ngspice -b -o $deck.log $deck.sp} problem]
    cd $here
    if {$status} { miss "ngspice on $deck.sp: $problem" }
    return [slurp [file join $folder $deck.log]]
}

# Stop on a log that reports an error
proc clean {log} {
    if {[regexp -line {^.*(?:\mError\M|aborted|timestep too small).*$} $log line]} { miss "ngspice: [string trim $line]" }
    return $log
}

# Generator

# Last values of the stand-in tables at 0.8, 1.08 and 1.2 V, in ns
set stated {
    dd_setup_rise   {2.86 1.575 1.126}
    dd_setup_fall   {2.761 1.48 1.051}
    dd_hold_rise    {0.789 0.2297 0.2253}
    dd_hold_fall    {0.465 0.0997 -0.0125}
    saff_setup_rise {0.5943 1.189 1.2808}
    saff_setup_fall {0 0.4016 0.348}
    saff_hold_rise  {1.1748 0.5565 0.3537}
    saff_hold_fall  {2.7644 1.8415 1.56}
}
set ramp [expr {2.5074 / 0.6}]

# Supplies just either side of each switching point, and the file they must pick
set probes {0.939 0 0.941 1 1.139 1 1.141 2}

# Run the generator and return its exit status, its messages and the output, if written
proc generate {deck files} {
    global script scratch
    set output [file join $scratch limits out.sp]
    file delete -force $output
    set status 0
    if {[catch {exec [info nameofexecutable] $script $deck $output {*}$files 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { miss "generator did not run: $message" }
        set status [lindex $code 2]
    }
    set text [expr {[file exists $output] ? [slurp $output] : ""}]
    return [list $status [string trim $message] [file exists $output] $text]
}

proc good {name} {
    return [file join $::cases $name]
}

# Copy of a stand-in file with one occurrence of a string replaced
proc variant {source name old new {which first}} {
    set text [slurp [good $source]]
    set at [expr {$which eq "first" ? [string first $old $text] : [string last $old $text]}]
    if {$at < 0} { error "$source has no \"$old\"" }
    set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    set file [file join $::scratch limits $name]
    write $file $text
    return $file
}

# Copy of a stand-in Liberty file without the first timing group of a type
proc without_group {source name type} {
    set lines [split [slurp [good $source]] \n]
    set at [lsearch -glob $lines "*timing_type : $type;"]
    if {$at < 0} { error "$source has no $type group" }
    for {set first $at} {$first >= 0} {incr first -1} {
        if {[regexp {^(\s*)timing \(\) \{$} [lindex $lines $first] -> indent]} { break }
    }
    if {$first < 0} { error "$source: no timing group around line [expr {$at + 1}]" }
    set last [lsearch -start $at -exact $lines "$indent\}"]
    if {$last < 0} { error "$source: timing group at line [expr {$first + 1}] is not closed" }
    set file [file join $::scratch limits $name]
    write $file [join [lreplace $lines $first $last] \n]
    return $file
}

proc good_set {} {
    return [list [good low.lib] [good mid.lib] [good high.lib]]
}

# First lines of a generated deck that the expected one does not hold
proc unexpected {text {expected ""}} {
    if {$expected eq ""} { set expected [slurp [good expected.sp]] }
    set expected [split $expected \n]
    set lines [lmap line [split $text \n] {expr {$line in $expected ? [continue] : $line}}]
    return "[llength $lines] lines not expected: [join [lrange $lines 0 1] {; }]"
}

proc expect_written {result {expected ""}} {
    lassign $result status message written text
    if {$status != 0} { miss "exit $status: $message" }
    if {!$written} { miss "exit 0 but no output" }
    if {$expected eq ""} { set expected [slurp [good expected.sp]] }
    if {$text ne $expected} { miss "output differs, [unexpected $text $expected]" }
}

proc expect_refused {result pattern} {
    lassign $result status message written text
    if {$status == 0} { miss "exit 0, wrote [unexpected $text]" }
    if {$written} { miss "exit $status but the output was written" }
    if {![string match $pattern $message]} { miss "refused with \"$message\"" }
}

# Generated .param lines as name -> expression
proc choices {text} {
    set found {}
    foreach {all name expression} [regexp -all -inline -line {^\.param (\w+) = \{(.*)\}$} $text] {
        dict set found $name $expression
    }
    return $found
}

case limits_expected_block {
    expect_written [generate [good deck.sp] [good_set]]
}

case limits_files_reordered {
    set files [good_set]
    expect_written [generate [good deck.sp] [lreverse $files]]
    expect_written [generate [good deck.sp] [list [lindex $files 1] [lindex $files 2] [lindex $files 0]]]
}

# Evaluate each choice in Tcl on both sides of each switching point
case limits_switch_points_tcl {
    lassign [generate [good deck.sp] [good_set]] status message written text
    if {$status != 0} { miss "exit $status: $message" }
    set found [choices $text]
    if {[dict keys $found] ne [concat ramp [dict keys $::stated]]} { miss "parameters [dict keys $found]" }
    foreach {supply index} $::probes {
        dict for {name values} $found {
            set wanted [expr {$name eq "ramp" ? $::ramp : [lindex [dict get $::stated $name] $index]}]
            regsub -all {([0-9.])n\M} [dict get $found $name] {\1e-9} expression
            set value [expr [string map [list vdd $supply] $expression]]
            if {abs($value * 1e9 - $wanted) > 1e-9} { miss "$name at $supply V is [expr {$value * 1e9}] ns, not $wanted" }
        }
    }
}

# The same choices as ngspice reads them
case limits_switch_points_ngspice {
    lassign [generate [good deck.sp] [good_set]] status message written text
    if {$status != 0} { miss "exit $status: $message" }
    set found [choices $text]
    set folder [file join $::scratch limits ngspice]
    foreach {supply index} $::probes {
        set deck "* generated choices at $supply V\n.param vdd=$supply\n"
        foreach name [dict keys $found] { append deck ".param $name = \{[dict get $found $name]\}\n" }
        set vectors {}
        foreach name [dict keys $found] {
            append deck "v$name p$name 0 \{$name * 1e9\}\nr$name p$name 0 1k\n"
            lappend vectors v(p$name)
        }
        append deck ".control\nop\nprint [join $vectors]\n.endc\n.end\n"
        set log [ngspice $folder choices_$index[string map {. p} $supply] $deck]
        dict for {name values} $found {
            set wanted [expr {$name eq "ramp" ? $::ramp : [lindex [dict get $::stated $name] $index]}]
            if {![regexp -line "^v\\(p$name\\) = (\\S+)" $log -> value]} { miss "ngspice printed no $name at $supply V" }
            if {![near $value $wanted 1e-6]} { miss "$name at $supply V is $value ns in ngspice, not $wanted" }
        }
    }
}

# Inputs that must stop the generator and leave no output
case limits_missing_file {
    set files [lreplace [good_set] 1 1 [file join $::scratch limits none.lib]]
    expect_refused [generate [good deck.sp] $files] "*no file*none.lib*"
}

case limits_missing_deck {
    expect_refused [generate [file join $::scratch limits none.sp] [good_set]] "*no capture deck*"
}

case limits_garbled_value {
    set file [variant high.lib garbled.lib "0.8, 1.126\"" "0.8, 1.l26\""]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 2 2 $file]] "*\"1.l26\" is not a number*"
}

# A hex number is no Liberty value, though Tcl reads it as one
case limits_garbled_value_hex {
    set file [variant high.lib hex.lib "0.8, 1.126\"" "0.8, 0x1A\""]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 2 2 $file]] "*0x1A*"
}

case limits_same_supply {
    set file [variant mid.lib twin.lib "nom_voltage : 1.08;" "nom_voltage : 1.2;"]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 1 1 $file]] "*both at 1.2 V*"
}

# 1.20 V is the supply of 1.2 V in another spelling
case limits_same_supply_spelling {
    set file [variant mid.lib twin_spelled.lib "nom_voltage : 1.08;" "nom_voltage : 1.20;"]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 1 1 $file]] "*both at*"
}

case limits_index_2_not_max {
    set file [variant high.lib index_2.lib "index_2 (\"0.0186, 0.51636, 2.5074\")" "index_2 (\"0.0186, 0.51636, 2.4\")"]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 2 2 $file]] "*ends at 2.4 ns, not at the CLK max_transition 2.5074 ns*"
}

case limits_index_1_not_max {
    set file [variant low.lib index_1.lib "index_1 (\"0.0186, 0.51636, 2.5074\")" "index_1 (\"0.0186, 0.51636, 2.6\")" last]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 0 0 $file]] "*hold_rising fall_constraint of ovela_saff_1 ends at 2.6 ns*"
}

# The index may differ from max_transition by 1e-9 ns at most
case limits_index_just_past {
    set file [variant high.lib index_past.lib "index_2 (\"0.0186, 0.51636, 2.5074\")" "index_2 (\"0.0186, 0.51636, 2.507400002\")"]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 2 2 $file]] "*ends at 2.507400002 ns*"
}

case limits_index_just_inside {
    set file [variant high.lib index_inside.lib "index_2 (\"0.0186, 0.51636, 2.5074\")" "index_2 (\"0.0186, 0.51636, 2.5074000005\")"]
    set expected [string map {high.lib index_inside.lib} [slurp [good expected.sp]]]
    expect_written [generate [good deck.sp] [lreplace [good_set] 2 2 $file]] $expected
}

case limits_no_hold_rising {
    set file [without_group mid.lib no_hold.lib hold_rising]
    expect_refused [generate [good deck.sp] [lreplace [good_set] 1 1 $file]] "*0 hold_rising groups on pin D of ovela_ddsaff_1*"
}

case limits_deck_no_begin {
    set file [variant deck.sp no_begin.sp "* Generated by benches/capture_limits.tcl from the committed Liberty; do not edit\n" ""]
    expect_refused [generate $file [good_set]] "*needs one begin and one end marker*"
}

case limits_deck_no_end {
    set file [variant deck.sp no_end.sp "* End of generated part\n" ""]
    expect_refused [generate $file [good_set]] "*needs one begin and one end marker*"
}

case limits_deck_swapped_marks {
    set begin "* Generated by benches/capture_limits.tcl from the committed Liberty; do not edit"
    set end "* End of generated part"
    set text [slurp [good deck.sp]]
    set text [string map [list $begin @begin@ $end @end@] $text]
    set text [string map [list @begin@ $end @end@ $begin] $text]
    set file [file join $::scratch limits swapped.sp]
    write $file $text
    expect_refused [generate $file [good_set]] "*end marker comes before the begin marker*"
}

# Measurement lines of the bench

# Levels that Q must hold 12 ns after each of the nine edges
set expected_q {0 1 0 1 0 0 1 1 0}
set figures {ddsaff_errors saff_errors keeper_level latch_threshold ddsaff_keeper_margin_mv}

proc bench_lines {pattern} {
    set lines [lsearch -all -inline -regexp [split [slurp $::bench] \n] $pattern]
    if {![llength $lines]} { miss "no $pattern lines in $::bench" }
    return $lines
}

# PWL of a Q that sits at each level over its sampling time
proc q_source {name node levels} {
    set points [list 0 [lindex $levels 0]]
    foreach level $levels k {1 2 3 4 5 6 7 8 9} {
        set at [expr {32 + 30 * ($k - 1)}]
        lappend points [expr {$at - 2}]n $level [expr {$at + 2}]n $level
    }
    return "$name $node 0 pwl($points)"
}

# Rail levels of the schedule with some edges moved: a list of edge level pairs
proc q_levels {changes} {
    set levels [lmap bit $::expected_q {expr {$bit * $::vdd}}]
    foreach {edge level} $changes { lset levels [expr {$edge - 1}] $level }
    return $levels
}

# Stand-in deck: the bench's own .meas and .tran lines on driven nodes. The
# latch flips at flip ns, or never if flip is empty. ngspice takes a dotted
# name such as xkeep.s as a plain node at the top level.
proc meas_run {name dd saff keeper flip} {
    global vdd
    set deck "* capture measures on driven nodes\n.param vdd=$vdd\n"
    append deck [q_source vq_dd q_dd [q_levels $dd]] \n
    append deck [q_source vq_saff q_saff [q_levels $saff]] \n
    append deck "vkeep_s xkeep.s 0 pwl(0 $vdd 20n $vdd 21n $keeper)\n"
    append deck "vlatch_s xlatch.s 0 pwl(0 $vdd 20n $vdd 260n 0)\n"
    if {$flip eq ""} {
        append deck "vlatch_qi xlatch.qi 0 0\nvlatch_qbi xlatch.qbi 0 $vdd\n"
    } else {
        set before [expr {$flip - 0.5}]n
        set after [expr {$flip + 0.5}]n
        append deck "vlatch_qi xlatch.qi 0 pwl(0 0 $before 0 $after $vdd)\n"
        append deck "vlatch_qbi xlatch.qbi 0 pwl(0 $vdd $before $vdd $after 0)\n"
    }
    append deck [join [bench_lines {^\.tran\s}] \n] \n
    append deck [join [bench_lines {^\.meas\s}] \n] \n
    append deck ".end\n"
    return [ngspice [file join $::scratch meas] $name $deck]
}

# Figures of a log; a figure that is missing or not a number, or a measure
# that ngspice reports failed, stops the reading
proc measured {log} {
    set found {}
    foreach {all name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $log] {
        dict set found $name $value
    }
    set failures [regexp -all -inline -line {^.*failed.*$} $log]
    if {[llength $failures]} { error "ngspice: [join [lmap line $failures {string trim $line}] {; }]" }
    foreach name $::figures {
        if {![dict exists $found $name]} { error "no figure $name" }
        if {![string is double -strict [dict get $found $name]]} { error "$name = [dict get $found $name]" }
    }
    return $found
}

proc expect_figures {log wanted} {
    if {[catch {measured $log} found]} { miss $found }
    foreach {name value tolerance} $wanted {
        if {![near [dict get $found $name] $value $tolerance]} { miss "$name is [dict get $found $name], not $value" }
    }
}

# Level of the bench's S ramp at a time in ns
proc ramp_level {at} {
    return [expr {$::vdd * (260.0 - $at) / 240.0}]
}

case meas_all_right {
    set log [meas_run all_right {} {} 0.02 141.2]
    set threshold [ramp_level 141.2]
    expect_figures $log [list ddsaff_errors 0 0 saff_errors 0 0 keeper_level 0.02 1e-9 \
        latch_threshold $threshold 1e-6 ddsaff_keeper_margin_mv [expr {1000 * ($threshold - 0.02)}] 1e-3]
}

# One Q a few mV either side of VDD/2, expected high and expected low, on each cell
proc one_off {name cell edge level errors} {
    set moved [list $edge $level]
    if {$cell eq "dd"} {
        set log [meas_run $name $moved {} 0.02 141.2]
        expect_figures $log [list ddsaff_errors $errors 0 saff_errors 0 0]
    } else {
        set log [meas_run $name {} $moved 0.02 141.2]
        expect_figures $log [list ddsaff_errors 0 0 saff_errors $errors 0]
    }
}

foreach {name cell edge level errors} {
    meas_dd_high_past    dd   4 0.595 1
    meas_dd_high_short   dd   4 0.605 0
    meas_dd_low_past     dd   6 0.605 1
    meas_dd_low_short    dd   6 0.595 0
    meas_saff_high_past  saff 8 0.595 1
    meas_saff_high_short saff 8 0.605 0
    meas_saff_low_past   saff 3 0.605 1
    meas_saff_low_short  saff 3 0.595 0
} {
    case $name [list one_off $name $cell $edge $level $errors]
}

case meas_two_wrong {
    set log [meas_run two_wrong [list 2 0 9 $::vdd] [list 5 $::vdd] 0.02 141.2]
    expect_figures $log {ddsaff_errors 2 0 saff_errors 1 0}
}

case meas_negative_margin {
    set log [meas_run negative {} {} 0.7 150.3]
    set margin [expr {1000 * ([ramp_level 150.3] - 0.7)}]
    if {$margin >= 0} { miss "stand-in margin $margin mV is not negative" }
    expect_figures $log [list keeper_level 0.7 1e-9 ddsaff_keeper_margin_mv $margin 1e-3]
}

# A latch that never flips leaves no threshold, and the reading must stop
case meas_latch_never_flips {
    set log [meas_run never {} {} 0.02 ""]
    foreach line [regexp -all -inline -line {^.*(?:latch_threshold|ddsaff_keeper_margin_mv).*$} $log] {
        puts "    ngspice: [string trim $line]"
    }
    if {![catch {measured $log} problem]} { miss "read as figures: $problem" }
    if {![string match "*latch_threshold*failed*" $problem]} { miss "stopped with \"$problem\"" }
}

# Keeper margin

# The bench's figures from signoff at tt_1p20V_25C. signoff sim exits 1 while
# the PGDD-FF rows of this bench have no figure, so its status is not read.
set bench_figures {}
case keeper_bench_run {
    set out [file join $::scratch sim]
    catch {exec timeout 900 signoff sim [file join $::root signoff ovela.toml] capture \
        --samples 0 --out $out 2>@1} output
    set ::corner_output $output
    if {![regexp -line {^capture tt_1p20V_25C: (.*)$} $output -> line]} { miss "no figures from signoff: $output" }
    foreach pair [split $line ,] {
        if {[regexp {^\s*(\w+)=(\S+)$} $pair -> name value]} { dict set ::bench_figures $name $value }
    }
    foreach name {keeper_level latch_threshold ddsaff_keeper_margin_mv} {
        if {![dict exists $::bench_figures $name] || ![string is double -strict [dict get $::bench_figures $name]]} {
            miss "signoff printed no $name: $line"
        }
    }
}

# Captures of both cells at every locked corner, nominal devices. Sign-off
# judges the DD-SAFF's errors on its mismatch samples at the typical corner
# only, so the other corners are counted here.
case capture_ddsaff_every_corner {
    set corners {tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_0p80V_25C sf_1p08V_125C
        fs_1p32V_m40C ss_0p80V_125C ss_0p80V_m40C sf_0p80V_m40C}
    set wrong {}
    foreach corner $corners {
        set log [file join $::scratch sim spec capture $corner run.log]
        if {![file isfile $log]} { miss "no run at $corner: $log" }
        set text [slurp $log]
        foreach name {ddsaff_errors saff_errors} {
            set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
            if {[llength $found] != 2} { miss "$corner: [expr {[llength $found] / 2}] lines of $name" }
            set value [lindex $found 1]
            if {![string is double -strict $value] || $value < 0} { miss "$corner: $name is \"$value\"" }
            if {$value != 0} { lappend wrong "$corner $name=[format %g $value]" }
        }
    }
    puts "    [llength $corners] corners read"
    if {[llength $wrong]} { miss "wrong captures at the stated setup and hold: [join $wrong {, }]" }
}

proc bench_figure {name} {
    if {![dict exists $::bench_figures $name]} { miss "no bench figure $name" }
    return [dict get $::bench_figures $name]
}

proc dc_deck {name} {
    if {![file isfile $::netlist]} { miss "no extracted netlist at $::netlist" }
    return [string map [list %MODELS% $::models %NETLIST% $::netlist] [slurp [file join $::cases $name.sp]]]
}

# The bench reads S 12 ns after the edge, with N1 lifted above VDD by the clock
# edge, and reads the threshold on a ramp of 5 mV/ns, where the latch flips
# late. Its level comes out about 1 mV and its threshold about 11 mV below
# these operating points. A factor of 2 or a swapped sign is far outside.
set tolerance {level 3 threshold 20 margin 20}
set dc {}

case keeper_level_dc {
    set log [clean [ngspice [file join $::scratch keeper] keeper_level [dc_deck keeper_level]]]
    if {![regexp -line {^v\(x1\.s\) = (\S+)} $log -> level] || ![string is double -strict $level]} { miss "no v(x1.s) in the log" }
    dict set ::dc level [expr {1000 * $level}]
    set bench [expr {1000 * [bench_figure keeper_level]}]
    puts [format "    S against the keeper: %.3f mV here, %.3f mV in the bench" [dict get $::dc level] $bench]
    if {abs([dict get $::dc level] - $bench) > [dict get $::tolerance level]} { miss "more than [dict get $::tolerance level] mV apart" }
}

case latch_threshold_dc {
    set folder [file join $::scratch latch]
    clean [ngspice $folder latch_threshold [dc_deck latch_threshold]]
    set lines [split [string trim [slurp [file join $folder latch_sweep.dat]]] \n]
    set names [lindex $lines 0]
    set columns {}
    foreach node {s qi qbi} {
        set column [lsearch -exact $names v(x1.$node)]
        if {$column < 0} { miss "no v(x1.$node) in the sweep" }
        lappend columns $column
    }
    set previous {}
    set changes 0
    foreach line [lrange $lines 1 end] {
        lassign [lmap column $columns {lindex $line $column}] s qi qbi
        if {![string is double -strict $s] || ![string is double -strict $qi] || ![string is double -strict $qbi]} { miss "unparsed line \"$line\"" }
        set difference [expr {$qi - $qbi}]
        if {$previous eq ""} {
            if {$difference >= 0} { miss "the sweep starts with the latch holding 1" }
        } elseif {($difference >= 0) != ([lindex $previous 1] >= 0)} {
            lassign $previous before was
            set threshold [expr {$before + ($s - $before) * $was / ($was - $difference)}]
            incr changes
        }
        set previous [list $s $difference]
    }
    if {abs([lindex $previous 0]) > 1e-6 || [llength $lines] != 1202} { miss "the sweep stops at [lindex $previous 0] V after [expr {[llength $lines] - 1}] points" }
    if {$changes != 1} { miss "qi - qbi changes sign $changes times over the sweep" }
    dict set ::dc threshold [expr {1000 * $threshold}]
    set bench [expr {1000 * [bench_figure latch_threshold]}]
    puts [format "    latch threshold: %.3f mV here, %.3f mV in the bench" [dict get $::dc threshold] $bench]
    if {abs([dict get $::dc threshold] - $bench) > [dict get $::tolerance threshold]} { miss "more than [dict get $::tolerance threshold] mV apart" }
}

case keeper_margin_dc {
    if {![dict exists $::dc level] || ![dict exists $::dc threshold]} { miss "no level or threshold from the DC runs" }
    set margin [expr {[dict get $::dc threshold] - [dict get $::dc level]}]
    set bench [bench_figure ddsaff_keeper_margin_mv]
    puts [format "    keeper margin: %.3f mV here, %.3f mV in the bench" $margin $bench]
    if {abs($margin - $bench) > [dict get $::tolerance margin]} { miss "more than [dict get $::tolerance margin] mV apart" }
}

puts "$passed passed, [expr {$failed + $listed}] failed ($listed listed in signoff/pending)"
exit [expr {$failed > 0}]
