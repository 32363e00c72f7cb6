#!/usr/bin/env tclsh
# Reference report from the comparison tables

proc usage {} {
    puts stderr "usage: report.tcl OUTPUT.md FOLDER CORNER ..."
    exit 2
}

if {[llength $argv] < 3} usage
set corners [lassign $argv output folder]

set kit {
    tt_1p20V_25C typ_1p20V_25C
    ss_1p08V_125C slow_1p08V_125C
    ff_1p32V_m40C fast_1p32V_m40C
}

# Collect one table for each corner the kit ships
set sections ""
foreach corner $corners {
    if {![dict exists $kit $corner]} {
        puts stderr "report: the kit ships no Liberty at $corner"
        exit 1
    }
    set file [file join $folder compare_$corner.md]
    if {![file readable $file]} {
        puts stderr "report: no comparison $file"
        exit 1
    }
    set channel [open $file]
    set table [string trim [read $channel]]
    close $channel
    if {![string match "| kind |*" $table]} {
        puts stderr "report: $file holds no comparison table"
        exit 1
    }
    append sections "\n## $corner against sg13g2_stdcell_[dict get $kit $corner].lib\n\n$table\n"
}

set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set when [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

set text "# sg13g2_dfrbp_1 against the kit's own Liberty

<!-- Written by char/report.tcl from the tables of `make reference`; run it again rather than editing. -->

The kit flip-flop sg13g2_dfrbp_1 is characterised by the same characteriser as the Ovela cells, on the netlist that `signoff extract` writes for it, with RESET_B held high. Its tables are compared here with the kit's own Liberty at each corner the kit ships. Delays, slews, capacitances, energies and leakage are compared as relative errors, (ours - kit) / kit. Setup and hold can be near zero, so their errors are absolute, in ps. Only grid points that both files hold are compared.

These tables come from `make reference` on $when at commit $commit$dirty, with `tclsh char/compare.tcl` on each corner.
$sections
## Reading the errors

Delays and slews measure the same thing in both files, so their errors show how closely the characteriser and its extracted netlist follow the kit's own characterisation.

Setup and hold are defined differently. Ovela states the data time at which clock-to-Q grows by 5%, the criterion of \"Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications\", section 3. The kit's figures are smaller, so a kit flip-flop compared at Ovela's setup and hold is judged more strictly than its own Liberty would judge it.

Output energies differ by convention. Ovela's internal energy is the supply energy less leakage and less the energy that charges the load, and an event that switches Q and Q_N together is shared equally between the two pins. The kit's tables grow with the load by about half its CV2, so the error is largest at the heaviest load.

Pin capacitance is charge over swing, taken from the input source over the whole edge. Leakage is the supply current at an operating point of each stored state.

At 0.8 V the kit ships no Liberty. build/reference/reference_tt_0p80V_25C.lib, written by the same run, is the reference for comparisons there.
"

set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "report: wrote $output"
