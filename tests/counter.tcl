# Counter tests: gate-level count checks and timing of the routed builds

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests counter]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set bench [file join $root counter tb counter_tb.v]
set timing [file join $root counter timing.tcl]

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

# Run one case: it holds unless it calls miss or raises an error
proc case {name body} {
    if {[catch {uplevel #0 $body} problem options] == 0} {
        settle $name 1 ""
    } else {
        if {[dict get $options -errorcode] ne {TEST MISS}} { set problem "runner error: $problem" }
        settle $name 0 $problem
    }
}

proc results {build} {
    global root
    return [file join $root build flow $build results ihp-sg13g2 counter_$build base]
}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Compile the bench on a netlist and run it: the bench's last word, PASS or FAIL
proc simulate {name netlist defines} {
    global scratch bench models root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { miss "$tool is not on PATH" }
    }
    if {![file readable $netlist]} { miss "no netlist $netlist" }
    set image [file join $scratch $name.vvp]
    set command [list iverilog -g2005 -o $image {*}$defines $bench $netlist \
        [file join $root verilog ovela_saff_1.v] [file join $root verilog ovela_ddsaff_1.v] \
        [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
    if {[catch {exec {*}$command 2>@1} message]} {
        if {![file exists $image]} { miss "iverilog: [lindex [split $message \n] end]" }
    }
    catch {exec vvp -n $image 2>@1} output
    set verdict [lindex [lsearch -all -inline -regexp [split $output \n] {^counter_tb: (PASS|FAIL)}] end]
    if {$verdict eq ""} { miss "the bench printed no verdict: [string range $output 0 200]" }
    return $verdict
}

proc expect_pass {verdict} {
    if {![string match "counter_tb: PASS*" $verdict]} { miss $verdict }
}

proc expect_fail {verdict} {
    if {![string match "counter_tb: FAIL*" $verdict]} { miss "a broken netlist gave \"$verdict\"" }
}

# Run the timing script on a folder of views: exit status and its timing lines
proc time_design {design folder} {
    global timing root
    if {[auto_execok sta] eq ""} { miss "sta is not on PATH" }
    set env [list COUNTER_DESIGN=$design COUNTER_RESULTS=$folder OVELA_ROOT=$root]
    set status [catch {exec env {*}$env sta -no_init -exit $timing 2>@1} output]
    return [list $status [lsearch -all -inline -glob [split $output \n] "timing: *"]]
}

# Each routed build counts right
foreach {build defines} {saff {-DCOUNTER=counter_saff} kit {-DCOUNTER=counter_kit} dd {-DCOUNTER=counter_dd} bank {-DBANK}} {
    case count_$build [format {expect_pass [simulate %s [file join [results %s] 6_final.v] {%s}]} $build $build $defines]
}

# Tie one flip-flop's D low in a routed netlist and simulate it
proc simulate_broken {name build cell bit} {
    global scratch
    set text [slurp [file join [results $build] 6_final.v]]
    set pattern [format {(%s\s+\\counter\.bits\[%d\]\.\S*flop\s*\([^;]*?\.D\()[^)]*(\))} $cell $bit]
    if {![regsub $pattern $text {\11'b0\2} broken]} { miss "no D pin of a $cell on bit $bit in the netlist" }
    set file [file join $scratch $name.v]
    set channel [open $file w]
    puts -nonewline $channel $broken
    close $channel
    return [simulate $name $file -DCOUNTER=counter_$build]
}

# Bit 12's flip-flop with its D tied low must give wrong counts
case count_broken_bit12 {
    expect_fail [simulate_broken broken_bit12 saff ovela_saff_1 12]
}

# So must the top DD-SAFF, which only the carry from 0x7FFF sets
case count_broken_dd_bit15 {
    expect_fail [simulate_broken broken_dd_bit15 dd ovela_ddsaff_1 15]
}

# A missing netlist must not pass
case count_no_netlist {
    if {![catch {simulate none [file join $scratch none.v] {-DCOUNTER=counter_saff}} message]} {
        miss "a missing netlist gave a verdict"
    }
}

# Timing of each build meets at both corners
foreach build {saff kit dd bank} {
    case timing_$build [format {
        lassign [time_design counter_%1$s [results %1$s]] status lines
        if {$status != 0 || [llength $lines] != 2} { miss "exit $status: $lines" }
        foreach line $lines {
            if {![string match "* met" $line]} { miss $line }
        }
    } $build]
}

# A period the design cannot meet must be reported as violated
case timing_short_period {
    set folder [file join $scratch short]
    file mkdir $folder
    foreach view {6_final.v 6_final.spef} { file copy -force [file join [results saff] $view] $folder }
    set sdc [slurp [file join [results saff] 6_final.sdc]]
    if {![regsub -- {-period\s+\S+} $sdc {-period 0.5} short]} { miss "no period in the constraints" }
    set channel [open [file join $folder 6_final.sdc] w]
    puts -nonewline $channel $short
    close $channel
    lassign [time_design counter_saff $folder] status lines
    if {$status == 0 || ![string match "*VIOLATED*" [join $lines]]} { miss "exit $status: $lines" }
}

# A folder without parasitics must fail
case timing_no_spef {
    set folder [file join $scratch nospef]
    file mkdir $folder
    foreach view {6_final.v 6_final.sdc} { file copy -force [file join [results saff] $view] $folder }
    lassign [time_design counter_saff $folder] status lines
    if {$status == 0} { miss "exit 0 without parasitics" }
}

# The slow-corner setup slack against the flow's own final report, within 5% of the period
case timing_against_flow {
    lassign [time_design counter_saff [results saff]] status lines
    set line [lsearch -inline -glob $lines "timing: counter_saff slow *"]
    if {![regexp {setup (\S+) ns .* clk (\S+) } $line -> ours period]} { miss "no slow line: $lines" }
    set report [file join $::root build flow saff reports ihp-sg13g2 counter_saff base 6_finish.rpt]
    if {![regexp {worst slack max (\S+)} [slurp $report] -> flow]} { miss "no worst slack in $report" }
    if {abs($ours - $flow) > 0.05 * $period} {
        miss "setup slack $ours ns here, $flow ns in the flow's report"
    }
}

puts "$passed passed, [expr {$failed + $listed}] failed ($listed listed in signoff/pending)"
exit [expr {$failed > 0}]
