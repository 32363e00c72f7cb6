# Counter timing at the slow and the fast corner

proc fail {message} {
    puts "timing: FAIL $message"
    exit 1
}

foreach name {COUNTER_DESIGN COUNTER_RESULTS OVELA_ROOT PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set design $::env(COUNTER_DESIGN)
set results $::env(COUNTER_RESULTS)
set root $::env(OVELA_ROOT)
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# Liberty of both corners, the kit's and the library's
set libraries [dict create \
    slow [list [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib] [file join $root lib ovela_ss_1p08V_125C.lib]] \
    fast [list [file join $kit sg13g2_stdcell_fast_1p32V_m40C.lib] [file join $root lib ovela_ff_1p32V_m40C.lib]]]
foreach view {6_final.v 6_final.sdc 6_final.spef} {
    if {![file readable [file join $results $view]]} { fail "no $view in $results" }
}

define_corners slow fast
dict for {corner files} $libraries {
    foreach file $files {
        if {![file readable $file]} { fail "no Liberty $file" }
        read_liberty -corner $corner $file
    }
}
read_verilog [file join $results 6_final.v]
link_design $design
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]

# Clock periods as the constraints state them
set periods {}
foreach clock [all_clocks] {
    lappend periods "[get_name $clock] [format %.3f [get_property $clock period]]"
}
if {[llength $periods] == 0} { fail "$design has no clock" }

# Worst setup and hold slack of each corner
set failed 0
foreach corner {slow fast} {
    set setup [worst_slack -max -corner $corner]
    set hold [worst_slack -min -corner $corner]
    foreach {kind value} [list setup $setup hold $hold] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "$design has no constrained $kind path at $corner"
        }
    }
    set verdict [expr {$setup >= 0 && $hold >= 0 ? "met" : "VIOLATED"}]
    if {$verdict ne "met"} { set failed 1 }
    puts [format "timing: %s %s setup %.3f ns hold %.3f ns period %s %s" \
        $design $corner $setup $hold [join $periods ", "] $verdict]
}

# Worst paths, for the record
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
if {$failed} { exit 1 }
