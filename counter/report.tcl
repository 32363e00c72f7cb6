#!/usr/bin/env tclsh
# Counter timing report from the routed builds

if {[llength $argv] < 2} {
    puts stderr "usage: report.tcl OUTPUT.md BUILD ..."
    exit 2
}
set builds [lassign $argv output]
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

# Flip-flops of each build
set flops [dict create \
    saff "ovela_saff_1 on every bit" \
    kit "sg13g2_dfrbp_1 on every bit" \
    dd "ovela_saff_1 on bits 0 to 7, ovela_ddsaff_1 on bits 8 to 15" \
    bank "every other build, each on its own clock pin"]
set kinds {}
foreach build $builds {
    if {![dict exists $flops $build]} {
        puts stderr "report: no flip-flops are listed for the build $build"
        exit 1
    }
    lappend kinds "| $build | [dict get $flops $build] |"
}

# Time each build with the project's OpenSTA script
set rows {}
foreach build $builds {
    set results [file join $root build flow $build results ihp-sg13g2 counter_$build base]
    set env(COUNTER_DESIGN) counter_$build
    set env(COUNTER_RESULTS) $results
    set env(OVELA_ROOT) $root
    if {[catch {exec sta -no_init -exit [file join $root counter timing.tcl] 2>@1} text]} {
        puts stderr "report: timing of $build failed: [lindex [lsearch -all -inline -glob [split $text \n] "timing: *"] end]"
        exit 1
    }
    foreach line [lsearch -all -inline -glob [split $text \n] "timing: *"] {
        if {![regexp {^timing: (\S+) (\S+) setup (\S+) ns hold (\S+) ns period (.*) (met|VIOLATED)$} \
                $line -> design corner setup hold periods verdict]} {
            puts stderr "report: cannot read \"$line\""
            exit 1
        }
        lappend rows "| $build | $corner | $setup | $hold | $periods | $verdict |"
    }
}
if {[llength $rows] != 2 * [llength $builds]} {
    puts stderr "report: expected two corners for each build"
    exit 1
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set when [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

set text "# Counter timing

<!-- Written by counter/report.tcl (make counter-report); run it again rather than editing. -->

Each build of the 16-bit counter is placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform, and `counter/timing.tcl` times its final netlist in OpenSTA with the parasitics that the flow extracted. The slow corner reads the kit's slow_1p08V_125C Liberty with lib/ovela_ss_1p08V_125C.lib, and the fast corner fast_1p32V_m40C with lib/ovela_ff_1p32V_m40C.lib. Slack is the worst over all paths of the build, in ns.

The builds share the incrementer, which synthesis maps onto kit cells, and differ in their flip-flops.

| Build | Flip-flops |
|---|---|
[join $kinds \n]

These figures come from the flows and `make counter-report` on $when at commit $commit$dirty.

| Build | Corner | Setup slack | Hold slack | Clock and period (ns) | Verdict |
|---|---|--:|--:|---|---|
[join $rows \n]

The bank holds every build, each on its own clock, and is the block that sign-off's routed check judges.
"
set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "report: wrote $output"
