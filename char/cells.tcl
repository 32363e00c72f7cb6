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

    # positive-edge flip-flops with Q and Q_N; ties hold other inputs at a level,
    # and extra_tests are setup and hold tests beyond the four of every cell.
    # The DD-SAFF can start a late evaluation and flip Q when D equals Q at the
    # clock edge and moves just after it, which a capturing edge does not show,
    # so its hold is also searched with D equal to Q. Its setup and hold decks
    # add 0.05 fF from every node to ground (cshunt): without it ngspice
    # stopped with "timestep too small" on N1 at ff 1.32 V -40 C and at
    # tt 0.8 V, where a slow D edge raises N1 while the clock rises and the
    # half-latch foot below N1 floats. With 0.01 fF it stopped again at
    # ff 1.32 V -40 C once Metal3 had moved, and with 0.05 fF at tt 1.2 V, in
    # a quiet stretch with the clock low. The decks therefore also take
    # trtol=1 (ngspice's default is 7), which tightens the step control: the 35
    # setup and hold decks of that run at four corners all ran with it, where
    # 0.1 fF alone and 0.05 fF with abstol=1e-11 each stopped on one. It costs
    # about 40% more time on these decks. Its transients start with the latch
    # holding 0 (initial): the operating point can leave the latch balanced
    # between its states, the gated legs then stay off at the first clock
    # edge, and a first pulse of a deck stored nothing at ss 1.08 V 125 C.
    variable known {
        ovela_saff_1 {
            ports {Q Q_N CLK D VDD VSS}
            ties {}
            lef lef/ovela_saff_1.lef
        }
        ovela_ddsaff_1 {
            ports {Q Q_N CLK D VDD VSS}
            ties {}
            lef lef/ovela_ddsaff_1.lef
            extra_tests {hold_fall_equal hold_rise_equal}
            options {cshunt=5e-17 trtol=1}
            initial {qi 0 qbi 1}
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
