# Drawing procedure tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases drawing]
set scratch [file join $root build tests drawing]
set draw [file join $root layout draw.tcl]
set limit 120

# Expected outcomes
# A drawn case must print its text on stdout, a refused case on its one "ovela: "
# line of stderr. The marker %cases% stands for the folder of the case scripts.
set table {
    site_whole      0 {ovela: site_whole drawn, 1 sites}
    site_half       1 {width of 1.5 sites is not a whole number of sites}
    site_zero       1 {width of 0 sites is not a whole number of sites}
    pin_on_metal    0 {ovela: pin_on_metal drawn, 1 sites}
    pin_off_metal   1 {pin A misses its Metal1}
    pin_on_metal2   0 {ovela: pin_on_metal2 drawn, 2 sites}
    pin_off_metal2  1 {pin A misses its Metal2}
    script_missing  1 {no cell script at %cases%/script_missing/script_missing.tcl}
    script_garbled  1 {%cases%/script_garbled/script_garbled.tcl: }
    name_mismatch   1 {the script drew no cell named name_mismatch}
    jumper_cross    0 {ovela: jumper_cross drawn, 3 sites}
}

# Pins the LEF of a drawn case must carry, on a layer, in microns
set pins {
    pin_on_metal {A Metal1 0.10 1.00 0.26 2.00}
    pin_on_metal2 {A Metal2 0.20 1.50 0.80 1.70}
}

# Read a whole file
proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of text that start the way the drawing procedures report
proc reports {text} {
    return [lsearch -all -inline -glob [split $text \n] "ovela: *"]
}

# Tell whether a LEF pin has a rectangle on that layer over the whole box
proc covers {lef name wanted x1 y1 x2 y2} {
    set inside 0
    set layer ""
    foreach line [split [slurp $lef] \n] {
        set line [string trim $line]
        if {$line eq "PIN $name"} { set inside 1 }
        if {$line eq "END $name"} { set inside 0 }
        if {!$inside} continue
        regexp {^LAYER (\S+)} $line -> layer
        if {$layer eq $wanted && [scan $line "RECT %f %f %f %f" a b c d] == 4} {
            # allow half a grid step, because LEF rounds to three decimals
            if {$a <= $x1 + 0.0025 && $b <= $y1 + 0.0025 && $c >= $x2 - 0.0025 && $d >= $y2 - 0.0025} {
                return 1
            }
        }
    }
    return 0
}

# Draw one case and return why it missed its expectation, or nothing
proc check {case status text} {
    global env cases scratch draw rcfile limit pins

    # start from an empty scratch folder
    set folder [file join $scratch $case]
    file delete -force $folder
    file mkdir $folder
    set out [file join $folder stdout.log]
    set err [file join $folder stderr.log]
    set env(OVELA_CELL) $case
    set env(OVELA_CELLS) $cases
    set env(OVELA_BUILD) $folder

    # run Magic from the scratch folder, so no stray .magicrc is read
    cd $folder
    set code 0
    set command [list timeout -k 10 $limit magic -dnull -noconsole -rcfile $rcfile $draw]
    if {[catch {exec {*}$command < /dev/null > $out 2> $err} problem options]} {
        lassign [dict get $options -errorcode] kind pid code signal
        if {$kind eq "CHILDKILLED"} { return "magic was killed by $signal" }
        if {$kind ne "CHILDSTATUS"} { return "magic did not run: $problem" }
    }
    if {$code == 124 || $code == 137} { return "timed out after $limit s" }
    if {$code > 128} { return "magic crashed with signal [expr {$code - 128}]" }

    # compare status and report
    set wanted [string map [list %cases% $cases] $text]
    set said [reports [slurp $err]]
    if {$code != $status} {
        return "exit status $code, expected $status, stderr [expr {$said eq "" ? "says nothing" : "says \"[lindex $said 0]\""}]"
    }
    if {$status != 0} {
        if {[llength $said] != 1} { return "[llength $said] report lines on stderr, expected one" }
        if {[string first $wanted [lindex $said 0]] < 0} { return "stderr says \"[lindex $said 0]\", not \"$wanted\"" }
        return ""
    }
    if {$said ne ""} { return "drawn, but stderr says \"[lindex $said 0]\"" }
    if {[lsearch -exact [reports [slurp $out]] $wanted] < 0} { return "no \"$wanted\" on stdout" }

    # check the pins, then every view of a drawn cell
    set lef [file join $folder lef $case.lef]
    if {[dict exists $pins $case] && (![file isfile $lef] || ![covers $lef {*}[dict get $pins $case]])} {
        return "LEF has no pin [dict get $pins $case]"
    }
    foreach view {lef gds mag} {
        set file [file join $folder $view $case.$view]
        if {![file isfile $file] || [file size $file] == 0} { return "no view $view/$case.$view" }
    }
    return ""
}

# Find the tools once
set trouble ""
if {![info exists env(PDK_ROOT)]} {
    set trouble "PDK_ROOT is not set"
} else {
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} { set trouble "no magicrc at $rcfile" }
}
foreach tool {magic timeout} {
    if {$trouble eq "" && [auto_execok $tool] eq ""} { set trouble "$tool is not on PATH" }
}

# Run every case
set passed 0
set failed 0
foreach {case status text} $table {
    if {$trouble ne ""} {
        set reason $trouble
    } elseif {[catch {check $case $status $text} reason]} {
        set reason "runner error: $reason"
    }
    set expected [expr {$status == 0 ? "draws" : "refused"}]
    if {$reason eq ""} {
        incr passed
        puts [format "%-15s %-8s PASS" $case $expected]
    } else {
        incr failed
        puts [format "%-15s %-8s FAIL %s" $case $expected $reason]
    }
    flush stdout
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
