#!/usr/bin/env tclsh
# Activity report and plot

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt_1p20V_25C tt_0p80V_25C}
set supplies {tt_1p20V_25C 1.2 tt_0p80V_25C 0.8}
set cells {saff ovela_saff_1 ddsaff ovela_ddsaff_1 kit sg13g2_dfrbp_1}
set activities {a100 1 a50 1/2 a25 1/4 a12 1/8 a10 1/10 a0 0}
set fractions {a100 1.0 a50 0.5 a25 0.25 a12 0.125 a10 0.1 a0 0.0}
set tolerance 0.05

proc fail {message} {
    puts stderr "activity_report: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: activity_report.tcl OUT RUN ?FOLDER?"
    exit 2
}
lassign $argv out run folder
if {$folder eq ""} { set folder [file join $root doc] }
set run [string trimright [string trim $run] .]
if {$run eq ""} { fail "the run is not named" }

# Read one figure from every measure line of a log
proc figures {log wanted} {
    if {![file isfile $log]} { fail "no log $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)(?:\s*=\s*|\s+|$)(.*)$} $line -> name rest]} continue
        if {$name ni $wanted} continue
        if {[dict exists $found $name]} {
            fail "$log line $number: $name is printed twice"
        }
        dict set found $name [lindex [regexp -inline {\S+} $rest] 0]
    }

    foreach name $wanted {
        if {![dict exists $found $name]} { fail "$log: no figure $name" }
        set value [dict get $found $name]

        # Accept decimal numbers only, because Tcl also reads nan, inf and hex
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || abs(double($value)) > 1e300} {
            fail "$log: $name is \"$value\", not a finite number"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# Gather the figures of both supplies
set energy {}
set bench {}
foreach corner $corners {
    set wanted {}
    foreach {cell name} $cells {
        foreach {activity label} $activities { lappend wanted ${cell}_energy_${activity}_fj }
    }
    lappend wanted ddsaff_saving_a10_pct

    set log [file join $out spec activity $corner run.log]
    puts "activity_report: reading $log"
    set found [figures $log $wanted]
    foreach {cell name} $cells {
        foreach {activity label} $activities {
            set value [dict get $found ${cell}_energy_${activity}_fj]
            if {$value < 0} { fail "$log: ${cell}_energy_${activity}_fj is negative ($value fJ)" }
            dict set energy $corner $cell $activity $value
        }
    }
    dict set bench $corner [dict get $found ddsaff_saving_a10_pct]
}

# Compute the savings of the DD-SAFF
proc saving {dd other} {
    return [expr {100.0 * (1.0 - $dd / $other)}]
}

set savings {}
foreach corner $corners {
    foreach activity [dict keys $activities] {
        set dd [dict get $energy $corner ddsaff $activity]
        foreach other {saff kit} {
            set reference [dict get $energy $corner $other $activity]
            if {$reference == 0} { fail "$corner: ${other}_energy_${activity}_fj is zero, so no saving can be given" }
            dict set savings $corner $other $activity [saving $dd $reference]
        }
    }

    set ours [dict get $savings $corner saff a10]
    set theirs [dict get $bench $corner]
    if {abs($ours - $theirs) > $tolerance} {
        fail [format "%s: the saving at activity 1/10 is %.4f%% from the energies but the bench gives %.4f%%" \
            $corner $ours $theirs]
    }
}

# Format figures for the tables
proc decimal {value} {
    set text [format %.1f $value]
    if {$text eq "-0.0"} { set text 0.0 }
    return $text
}

# Write the page
set page "# Energy per cycle against data activity

The testbench `benches/activity.sp` clocks ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1 at 100 MHz. D changes in every cycle (activity 1), in every second, fourth, eighth or tenth cycle, or never (activity 0). Each flip-flop is driven through its own sg13g2_buf_2 on CLK and on D. Its energy per cycle is the sum of the flip-flop's own supply and the supplies of its clock buffer and its data buffer, less the energy that an unloaded sg13g2_buf_2 draws on the same edges, so the charge of the clock and data pins is counted. The four sg13g2_inv_1 loads on Q and the one on Q_N have their own supply and are not counted. The supplies are integrated over 16 cycles from 48 ns (20 cycles at activity 1/10). `signoff` runs the testbench at tt_1p20V_25C and tt_0p80V_25C.

The saving of ovela_ddsaff_1 against another cell is 100 (1 - E(ovela_ddsaff_1) / E(other)) at the same activity, so a negative saving means that ovela_ddsaff_1 spends more. At activity 1/10 the testbench also computes the saving against ovela_saff_1 itself, and this page is written only when the two figures agree within $tolerance percentage points.
"
foreach corner $corners {
    append page "
## [dict get $supplies $corner] V ($corner)

| Activity | ovela_saff_1 (fJ) | ovela_ddsaff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | Saving against ovela_saff_1 (%) | Saving against sg13g2_dfrbp_1 (%) |
|---|--:|--:|--:|--:|--:|
"
    foreach {activity label} $activities {
        set row "| $label"
        foreach cell [dict keys $cells] { append row " | [decimal [dict get $energy $corner $cell $activity]]" }
        foreach other {saff kit} { append row " | [decimal [dict get $savings $corner $other $activity]]" }
        append page "$row |\n"
    }
}
append page "
The figures are from $run. This page and its plot were written from the ngspice logs by `benches/activity_report.tcl`.

## Plot

The plot is the project's counterpart of Figure 3 of \"Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications\".

!\[Energy per cycle against data activity at 1.2 V and 0.8 V\](activity.svg)
"

# Pick the top of the energy axis
set greatest 0.0
dict for {corner byCell} $energy {
    dict for {cell byActivity} $byCell {
        dict for {activity value} $byActivity {
            if {$value > $greatest} { set greatest $value }
        }
    }
}
if {$greatest <= 0} { fail "every energy is zero, so the plot has no scale" }

# Take the step as 1, 2 or 5 times a power of ten for about five ticks, and
# lift the top one step when the greatest value lies exactly on a tick.
set rough [expr {$greatest / 5.0}]
set magnitude [expr {10.0 ** floor(log10($rough))}]
foreach factor {1 2 5 10} {
    set step [expr {$factor * $magnitude}]
    if {$step >= $rough * (1 - 1e-12)} break
}
set ticks [expr {int(ceil($greatest / $step - 1e-9))}]
if {$ticks * $step <= $greatest} { incr ticks }
set top [expr {$ticks * $step}]

# Map activity and energy onto the plot area
set left 70.0
set width 400.0
set bottom 340.0
set height 280.0
proc x {fraction} {
    global left width
    return [format %.1f [expr {$left + $width * $fraction}]]
}
proc y {value} {
    global bottom height top
    return [format %.1f [expr {$bottom - $height * $value / $top}]]
}
proc label {value} {
    return [format %.6g $value]
}
proc escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Keep the run's name legal inside an XML comment
set note [regsub -all -- {-{2,}} $run -]
if {[string index $note end] eq "-"} { append note " " }

set colours {saff #1f77b4 ddsaff #d62728 kit #2ca02c}
set right [expr {$left + $width}]
set svg "<?xml version=\"1.0\" encoding=\"UTF-8\"?>
<!-- Generated by benches/activity_report.tcl from [escape $note] -->
<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"700\" height=\"400\" viewBox=\"0 0 700 400\" font-family=\"sans-serif\" font-size=\"12\">
<rect width=\"700\" height=\"400\" fill=\"white\"/>
<text x=\"[x 0.5]\" y=\"30\" text-anchor=\"middle\" font-size=\"15\">Energy per cycle against data activity, 100 MHz</text>
"

# Draw the axes and ticks
set pen "stroke=\"black\""
append svg "<g id=\"axes\">
<line x1=\"$left\" y1=\"$bottom\" x2=\"$right\" y2=\"$bottom\" $pen/>
<line x1=\"$left\" y1=\"$bottom\" x2=\"$left\" y2=\"[y $top]\" $pen/>
"
foreach tick {0.0 0.2 0.4 0.6 0.8 1.0} {
    append svg "<line x1=\"[x $tick]\" y1=\"$bottom\" x2=\"[x $tick]\" y2=\"[expr {$bottom + 5}]\" $pen/>\n"
}
for {set k 0} {$k <= $ticks} {incr k} {
    set level [y [expr {$k * $step}]]
    append svg "<line x1=\"[expr {$left - 5}]\" y1=\"$level\" x2=\"$left\" y2=\"$level\" $pen/>\n"
}
append svg "</g>\n<g id=\"x-ticks\" text-anchor=\"middle\">\n"
foreach tick {0.0 0.2 0.4 0.6 0.8 1.0} {
    append svg "<text x=\"[x $tick]\" y=\"[expr {$bottom + 20}]\">[label $tick]</text>\n"
}
append svg "</g>\n<g id=\"y-ticks\" text-anchor=\"end\">\n"
for {set k 0} {$k <= $ticks} {incr k} {
    set value [expr {$k * $step}]
    append svg "<text x=\"[expr {$left - 9}]\" y=\"[format %.1f [expr {[y $value] + 4}]]\">[label $value]</text>\n"
}
append svg "</g>
<text x=\"[x 0.5]\" y=\"[expr {$bottom + 45}]\" text-anchor=\"middle\">Data activity</text>
<text x=\"20\" y=\"[y [expr {$top / 2.0}]]\" text-anchor=\"middle\" transform=\"rotate(-90 20 [y [expr {$top / 2.0}]])\">Energy per cycle (fJ)</text>
"

# Draw solid lines and filled markers at 1.2 V, dashed lines and open markers at 0.8 V
proc line {corner colour} {
    set style "fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\""
    if {$corner ne "tt_1p20V_25C"} { append style " stroke-dasharray=\"6 4\"" }
    return $style
}
proc marker {corner colour} {
    set fill [expr {$corner eq "tt_1p20V_25C" ? $colour : "white"}]
    return "r=\"3\" fill=\"$fill\" stroke=\"$colour\" stroke-width=\"1.5\""
}

# Draw one series for each cell and supply, in rising activity
set order [lsort -real -stride 2 -index 1 $fractions]
foreach corner $corners {
    foreach {cell name} $cells {
        set colour [dict get $colours $cell]
        set points {}
        set markers ""
        foreach {activity fraction} $order {
            set value [dict get $energy $corner $cell $activity]
            lappend points "[x $fraction],[y $value]"
            append markers "<circle cx=\"[x $fraction]\" cy=\"[y $value]\" [marker $corner $colour]/>\n"
        }
        append svg "<g id=\"${cell}-$corner\">
<polyline points=\"[join $points { }]\" [line $corner $colour]/>
$markers</g>
"
    }
}

# Draw the legend
set row 0
append svg "<g id=\"legend\">\n"
foreach corner $corners {
    foreach {cell name} $cells {
        set colour [dict get $colours $cell]
        set level [expr {70 + 20 * $row}]
        append svg "<line x1=\"500\" y1=\"$level\" x2=\"530\" y2=\"$level\" [line $corner $colour]/>
<circle cx=\"515\" cy=\"$level\" [marker $corner $colour]/>
<text x=\"538\" y=\"[expr {$level + 4}]\">$name, [dict get $supplies $corner] V</text>
"
        incr row
    }
}
append svg "</g>\n</svg>\n"

# Write both files only now, so a stop leaves nothing behind
file mkdir $folder
foreach {file text} [list activity.md $page activity.svg $svg] {
    set path [file join $folder $file]
    set channel [open $path.part w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    puts "activity_report: wrote $path"
}
