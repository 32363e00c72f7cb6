# Cells and grids of the characteriser

namespace eval cells {
    # delay, slew and energy tables: CLK slew in ns by output load in pF
    variable slews {0.0186 0.174 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.0648 0.18 0.3}

    # constraint tables: D slew by CLK slew, in ns
    variable data_slews {0.0186 0.51636 2.5074}
    variable clock_slews {0.0186 0.51636 2.5074}

    # bisection steps after both bracket ends, and the allowed clock-to-Q push-out
    variable steps 7
    variable pushout 1.05

    # load of the constraint decks, in pF
    variable constraint_load 0.0234

    # the clock slew and load at which the pin capacitances are taken
    variable capacitance_point {1 0}

    # positive-edge flip-flops with Q and Q_N; ties hold other inputs at a level
    variable known {
        ovela_saff_1 {
            ports {Q Q_N CLK D VDD VSS}
            ties {}
            lef lef/ovela_saff_1.lef
        }
        sg13g2_dfrbp_1 {
            ports {Q Q_N CLK D RESET_B VDD VSS}
            ties {RESET_B 1}
            lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
        }
    }
}

# Description of one cell, with its area from the LEF
proc cells::get {root name} {
    variable known
    if {![dict exists $known $name]} {
        error "char: no description of cell $name"
    }
    set cell [dict get $known $name]
    set lef [string map [list \$PDK_ROOT $::env(PDK_ROOT)] [dict get $cell lef]]
    if {[file pathtype $lef] ne "absolute"} { set lef [file join $root $lef] }
    dict set cell area [area $lef $name]
    return $cell
}

proc cells::area {lef name} {
    if {![file readable $lef]} { error "char: no LEF $lef" }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    set pattern "MACRO $name\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text -> width height]} {
        error "char: no SIZE of $name in $lef"
    }
    return [format %.4f [expr {$width * $height}]]
}

# Corners of the specification, read from its TOML
proc cells::corners {file} {
    if {![file readable $file]} { error "char: no corner list $file" }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} { lappend corners $current }

    set table {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "char: a corner in $file has no $key" }
        }
        dict set table [dict get $corner name] $corner
    }
    return $table
}
