#!/usr/bin/env tclsh
# DD-SAFF sizing study
#
#   tclsh benches/sizing/ddsaff_sizing.tcl -variants FILE -out FOLDER ?-jobs N? ?-only NAMES?
#
# Results go to FOLDER/results.txt, one "NAME FIGURE VALUE" a line; doc/ddsaff_sizing.md
# describes the decks.

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {pool decks cells} { source [file join $root char $part.tcl] }

namespace eval sizing {
    variable root
    variable out ""
    variable results {}
    variable corners {}
    # device groups of the breakdown; the input inverter is counted with the gating
    variable groups {
        gating {MN7 MP7 MP14 MP15 MP16 MP17 MP18 MP21 MN14 MN15 MN16 MN17 MN18 MP19 MN19 MN22 MN20 MP20 MN21 MN23}
        sense {MP1 MP2 MP3 MP4 MN1 MN2 MN3 MN4 MN5 MP5 MP6}
        latch {MP8 MP9 MN8 MN9 MP10 MP11 MN10 MN11}
        buffers {MN12 MP12 MN13 MP13}
    }
    variable load 0.0234
    variable sharp 0.0186
}
set sizing::root $root

proc sizing::fail {message} {
    error "sizing: $message"
}

# Variants: a dict of name -> {kind ... widths ...}
proc sizing::variants {file} {
    if {![file readable $file]} { fail "no variant list $file" }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set variants {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} { fail "$file:$number: variant name $name" }
        if {[dict exists $variants $name]} { fail "$file:$number: variant $name given twice" }
        set entry [dict create kind schematic cell ovela_ddsaff_1 widths {}]
        foreach word [lrange $words 1 end] {
            if {$word eq "saff"} {
                dict set entry cell ovela_saff_1
            } elseif {[regexp {^extracted=(\S+)$} $word -> path]} {
                dict set entry kind extracted
                dict set entry path $path
            } elseif {[regexp {^(M[NP][0-9]+)=([0-9]*\.?[0-9]+)(/([0-9]*\.?[0-9]+))?$} $word -> device width - length]} {
                if {$width < 0.15 || $width > 5} { fail "$file:$number: $device width $width um is outside 0.15 to 5" }
                if {$length ne "" && ($length < 0.13 || $length > 2)} {
                    fail "$file:$number: $device length $length um is outside 0.13 to 2"
                }
                dict set entry widths $device [expr {$length eq "" ? $width : [list $width $length]}]
            } else {
                fail "$file:$number: cannot read $word"
            }
        }
        dict set variants $name $entry
    }
    if {[dict size $variants] == 0} { fail "$file names no variant" }
    return $variants
}

# Schematic CDL to an ngspice subcircuit: each M line becomes an instance of the
# kit's device with its width replaced where told, and drain and source areas
# estimated as a 0.30 um long region each. With split set, each group's PMOS
# sources, drains and wells go to a supply of its own.
proc sizing::netlist {cdl widths {split 0}} {
    variable groups
    if {![file readable $cdl]} { fail "no schematic $cdl" }
    set channel [open $cdl]
    set text [read $channel]
    close $channel
    set lines {}
    set seen {}
    set header ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
            set header [list $cell $ports]
            if {$split} { append ports " [join [lmap g [dict keys $groups] {string toupper VDD_$g}] " "]" }
            lappend lines ".subckt $cell $ports"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { lappend lines ".ends"; continue }
        # comments, options and blank lines carry no device; any other line must be a MOSFET
        if {[regexp {^\s*$} $line] || [string index $line 0] in {* . +}} continue
        if {![regexp {^M} $line]} { fail "$cdl: not a MOSFET line: $line" }
        if {![regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+m=1\s+w=([0-9.]+)([nu])\s+l=([0-9.]+)([nu])\s+ng=1\s*$} \
                $line -> device d g s b model w wu l lu]} {
            fail "$cdl: cannot read $line"
        }
        set w [expr {$wu eq "n" ? $w / 1000.0 : $w}]
        set l [expr {$lu eq "n" ? $l / 1000.0 : $l}]
        if {[dict exists $widths $device]} { lassign [dict get $widths $device] w length }
        if {[info exists length] && $length ne ""} { set l $length }
        unset -nocomplain length
        lappend seen $device
        if {$split} {
            set group ""
            dict for {name members} $groups {
                if {$device in $members} { set group $name }
            }
            if {$group eq ""} { fail "$device is in no group" }
            set supply [string toupper VDD_$group]
            foreach terminal {d s b} {
                if {[set $terminal] eq "VDD"} { set $terminal $supply }
            }
        }
        set area [format %.4g [expr {$w * 0.30}]]
        set perimeter [format %.4g [expr {2 * ($w + 0.30)}]]
        lappend lines [format "X%s %s %s %s %s %s w=%.3fu l=%.3fu ad=%sp as=%sp pd=%su ps=%su" \
            $device $d $g $s $b $model $w $l $area $area $perimeter $perimeter]
    }
    if {$header eq ""} { fail "$cdl has no subcircuit" }
    foreach device [dict keys $widths] {
        if {$device ni $seen} { fail "$cdl has no device $device" }
    }
    return [join $lines \n]\n
}

# Netlist file of a variant, written into its folder
proc sizing::prepare {name entry} {
    variable root
    variable out
    set folder [file join $out $name]
    file mkdir $folder
    set cell [dict get $entry cell]
    if {[dict get $entry kind] eq "extracted"} {
        set path [file normalize [dict get $entry path]]
        if {![file readable $path]} { fail "$name: no extracted netlist $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
    } else {
        set cdl [file join $root cdl $cell.cdl]
        set text [netlist $cdl [dict get $entry widths]]
        if {$cell eq "ovela_ddsaff_1"} {
            pool::write [file join $folder split.spice] [netlist $cdl [dict get $entry widths] 1]
        }
    }
    pool::write [file join $folder cell.spice] $text
    return [list $cell [file join $folder cell.spice]]
}

proc sizing::put {name figure value} {
    variable results
    dict set results $name $figure $value
}

# Models, temperature and the kit cells
proc sizing::head {corner netlist options} {
    variable corners
    set c [dict get $corners $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return [list "* $corner" ".lib \"$models\" mos_[dict get $c process]" ".include \"$kit\"" \
        ".include \"$netlist\"" ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]" ".options $options"]
}

proc sizing::ic {instance cell vdd} {
    if {$cell ne "ovela_ddsaff_1"} { return {} }
    return [list ".ic v($instance.qi)=0 v($instance.qbi)=$vdd"]
}

# The activity bench's stage at activity 0, 1/10 and 1
proc sizing::energy_deck {corner cell netlist} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set lines [head $corner $netlist $deck::coarse]
    lappend lines "vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)" \
        "vd_a100 d_a100 0 pulse(0 {vdd} 1.5n 50p 50p 9.95n 20n)" \
        "vd_a10 d_a10 0 pulse(0 {vdd} 1.5n 50p 50p 99.95n 200n)" \
        "vd_a0 d_a0 0 0" "vload load 0 {vdd}"
    foreach act {a100 a10 a0} {
        foreach supply {cell clock data} {
            lappend lines "v${act}_$supply ${act}_$supply 0 {vdd}" \
                "bq_${act}_$supply 0 q_${act}_$supply i=-i(v${act}_$supply)" "cq_${act}_$supply q_${act}_$supply 0 1p"
        }
        lappend lines "xclock_$act ck_$act clk ${act}_clock 0 sg13g2_buf_2" \
            "xdata_$act dd_$act d_$act ${act}_data 0 sg13g2_buf_2" \
            "xff_$act q_$act qn_$act ck_$act dd_$act ${act}_cell 0 $cell"
        for {set k 1} {$k <= 4} {incr k} { lappend lines "xq${k}_$act y${k}_$act q_$act load 0 sg13g2_inv_1" }
        lappend lines "xqn_$act yn_$act qn_$act load 0 sg13g2_inv_1"
        lappend lines {*}[ic xff_$act $cell $vdd]
    }
    foreach bare {clock data} input {clk d_a100} {
        lappend lines "vbare_$bare bare_$bare 0 {vdd}" "xbare_$bare bare_${bare}_out $input bare_$bare 0 sg13g2_buf_2" \
            "bq_bare_$bare 0 q_bare_$bare i=-i(vbare_$bare)" "cq_bare_$bare q_bare_$bare 0 1p"
    }
    set ics {}
    foreach node [list {*}[lmap a {a100 a10 a0} {lmap s {cell clock data} {string cat q_${a}_$s}}] q_bare_clock q_bare_data] {
        foreach n $node { lappend ics "v($n)=0" }
    }
    lappend lines ".ic [join $ics " "]" ".tran 20p 250n 0 20p"
    foreach act {a100 a10 a0} {
        set end [expr {$act eq "a10" ? "248n" : "208n"}]
        foreach supply {cell clock data} {
            lappend lines ".meas tran ${act}_${supply}_s find v(q_${act}_$supply) at=48n" \
                ".meas tran ${act}_${supply}_e find v(q_${act}_$supply) at=$end"
        }
        # Q against D at the end of each window's last cycle
        lappend lines ".meas tran ${act}_q find v(q_$act) at=$end" ".meas tran ${act}_d find v(d_$act) at=$end"
    }
    foreach bare {clock data} {
        lappend lines ".meas tran bare_${bare}_s find v(q_bare_$bare) at=48n" ".meas tran bare_${bare}_e find v(q_bare_$bare) at=208n"
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

proc sizing::energy_names {} {
    set names {}
    foreach act {a100 a10 a0} {
        foreach supply {cell clock data} { lappend names ${act}_${supply}_s ${act}_${supply}_e }
        lappend names ${act}_q ${act}_d
    }
    foreach bare {clock data} { lappend names bare_${bare}_s bare_${bare}_e }
    return $names
}

# Energy per cycle in fJ: the three supplies, less the bare buffers' share
proc sizing::energy_back {name corner values} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set fj [dict create]
    foreach key [dict keys $values *_s] {
        set base [string range $key 0 end-2]
        dict set fj $base [expr {$vdd * ([dict get $values ${base}_e] - [dict get $values $key]) * 1e3}]
    }
    foreach act {a100 a10 a0} cycles {16 20 16} toggles {16 2 0} {
        set q [dict get $values ${act}_q]
        set d [dict get $values ${act}_d]
        if {abs($q - $d) > 0.1 * $vdd} { fail "$name $corner activity $act: Q is $q V where D is $d V" }
        set total [expr {[dict get $fj ${act}_cell] + [dict get $fj ${act}_clock] - $cycles / 16.0 * [dict get $fj bare_clock] \
            + [dict get $fj ${act}_data] - $toggles / 16.0 * [dict get $fj bare_data]}]
        put $name energy_${act}_$corner [format %.2f [expr {$total / $cycles}]]
    }
}

# Delay deck: capture 1 then 0, at a CLK slew, with pin charges on the idle edges
proc sizing::delay_deck {corner cell netlist slew half {load 0.0234}} {
    variable corners
    variable sharp
    set vdd [dict get $corners $corner vdd]
    set lines [head $corner $netlist $deck::accurate]
    lappend lines "vvdd vdd 0 $vdd" "x1 q q_n ck d vdd 0 $cell" {*}[ic x1 $cell $vdd]
    set edges {}
    for {set k 0} {$k < 5} {incr k} {
        lappend edges [list [expr {(2 * $k + 1) * $half}] $slew] [list [expr {(2 * $k + 2) * $half}] $slew]
    }
    lappend lines [deck::ramp clk ck $vdd 0 $edges [expr {$half / 20}] [expr {$half / 80}]]
    lappend lines [deck::ramp d d $vdd 0 [list [list [expr {4.5 * $half}] $sharp] [list [expr {8.5 * $half}] $sharp]]]
    lappend lines "cq q 0 ${load}p" "cqn q_n 0 ${load}p"
    set ramp [expr {$slew / $deck::span}]
    lappend lines [deck::when rise_clk ck [expr {$vdd / 2}] rise [expr {5 * $half - $ramp}]]
    lappend lines [deck::when rise_q q [expr {$vdd / 2}] rise [expr {5 * $half - $ramp}]]
    lappend lines [deck::when fall_clk ck [expr {$vdd / 2}] rise [expr {9 * $half - $ramp}]]
    lappend lines [deck::when fall_q q [expr {$vdd / 2}] fall [expr {9 * $half - $ramp}]]
    # idle edges with D equal to Q: the second rise and fall of the clock, each
    # window in quiet time on both sides of its ramp
    lappend lines [deck::charge clk_rise vclk [expr {2.5 * $half}] [expr {4 * $half - $ramp}]]
    lappend lines [deck::charge clk_fall vclk [expr {4 * $half - $ramp}] [expr {4.45 * $half}]]
    # D edges with the clock low, each window in quiet time
    lappend lines [deck::charge d_rise vd [expr {4.25 * $half}] [expr {5 * $half - $ramp}]]
    lappend lines [deck::charge d_fall vd [expr {8.25 * $half}] [expr {9 * $half - $ramp}]]
    lappend lines [deck::tran [expr {10.5 * $half}] 0.002 [expr {$half / 50}]] ".end"
    return [join $lines \n]\n
}

proc sizing::delay_names {} {
    return {rise_clk rise_q fall_clk fall_q clk_rise clk_fall d_rise d_fall}
}

proc sizing::delay_back {name corner tag values} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set rise [expr {([dict get $values rise_q] - [dict get $values rise_clk]) * 1e12}]
    set fall [expr {([dict get $values fall_q] - [dict get $values fall_clk]) * 1e12}]
    put $name ckq_rise_$tag [format %.1f $rise]
    put $name ckq_fall_$tag [format %.1f $fall]
    if {$tag eq "pins"} {
        # charge of the source into the pin over an edge, divided by the swing
        put $name cap_clk_rise [format %.2f [expr {-[dict get $values clk_rise] / $vdd * 1e15}]]
        put $name cap_clk_fall [format %.2f [expr {[dict get $values clk_fall] / $vdd * 1e15}]]
        put $name cap_d_rise [format %.2f [expr {-[dict get $values d_rise] / $vdd * 1e15}]]
        put $name cap_d_fall [format %.2f [expr {[dict get $values d_fall] / $vdd * 1e15}]]
    }
}

# One capture with D moving at offset ns before the clock's 50% point (negative: after).
#   The probe follows Q until 5.2 ns and then jumps past the rail, so its
#   crossing is always found; the delay counts only where Q_end shows a capture.
proc sizing::setup_deck {corner cell netlist sense offset} {
    variable corners
    variable load
    variable sharp
    set vdd [dict get $corners $corner vdd]
    set lines [head $corner $netlist $deck::accurate]
    lappend lines "vvdd vdd 0 $vdd" "x1 q q_n ck d vdd 0 $cell" {*}[ic x1 $cell $vdd]
    set clock 4.0
    # the first edge holds or stores the opposite of the tested value
    set edges [list [list 1.0 $sharp] [list 2.0 $sharp] [list $clock $sharp] [list 5.0 $sharp]]
    lappend lines [deck::ramp clk ck $vdd 0 $edges 0.05 0.0]
    set start [expr {$sense eq "rise" ? 0 : 1}]
    lappend lines [deck::ramp d d $vdd $start [list [list [expr {$clock - $offset}] $sharp]] 0.05 0.0]
    lappend lines "cq q 0 ${load}p" "cqn q_n 0 ${load}p"
    set sign [expr {$sense eq "rise" ? "+" : "-"}]
    lappend lines "bprobe probe 0 v=v(q) $sign (time > 5.2e-9 ? $vdd : 0)"
    lappend lines [deck::when t_clk ck [expr {$vdd / 2}] rise [expr {$clock - 0.2}]]
    lappend lines [deck::level q_end q 4.95]
    lappend lines [deck::when t_q probe [expr {$vdd / 2}] $sense [expr {$clock - 0.2}]]
    lappend lines [deck::tran 5.5 0.001 0.01] ".end"
    return [join $lines \n]\n
}

# Clock-to-Q of one setup deck in ns, or "" where Q did not capture
proc sizing::setup_delay {corner sense values} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set target [expr {$sense eq "rise" ? $vdd : 0.0}]
    if {abs([dict get $values q_end] - $target) > 0.1 * $vdd} { return "" }
    return [expr {([dict get $values t_q] - [dict get $values t_clk]) * 1e9}]
}

proc sizing::setup_back {key offset values} {
    variable searching
    dict set searching $key last [list $offset $values]
}

# Queue one setup deck of a search, D moving offset ns before the clock
proc sizing::setup_submit {corner key offset} {
    variable searching
    set state [dict get $searching $key]
    set sense [lindex $key 1]
    pool::submit [file join [dict get $state folder] setup_${sense}_[format %.5f $offset]] \
        [setup_deck $corner [dict get $state cell] [dict get $state netlist] $sense $offset] {q_end t_clk t_q} \
        [list sizing::setup_back $key $offset]
}

# Bisection of the setup times of every search side by side, in rounds:
#   the latest D edge whose clock-to-Q stays within 1.05 times the figure with D 1 ns early
proc sizing::setup_searches {searches} {
    variable searching {}
    set corner tt_1p20V_25C
    foreach search $searches {
        lassign $search name cell netlist folder
        foreach sense {rise fall} {
            dict set searching [list $name $sense] [dict create cell $cell netlist $netlist folder $folder good 1.0 bad -0.3 early ""]
        }
    }
    # the early and the late end first
    foreach offset {1.0 -0.3} {
        foreach key [dict keys $searching] { setup_submit $corner $key $offset }
        pool::wait
        dict for {key state} $searching {
            lassign $key name sense
            set delay [setup_delay $corner $sense [lindex [dict get $state last] 1]]
            if {$offset > 0} {
                if {$delay eq ""} { fail "$name: no capture with D 1 ns early (D $sense)" }
                dict set searching $key early $delay
            } elseif {$delay ne "" && $delay <= 1.05 * [dict get $state early]} {
                fail "$name: D 0.3 ns after the clock still captured (D $sense)"
            }
        }
    }
    for {set k 0} {$k < 12} {incr k} {
        dict for {key state} $searching {
            setup_submit $corner $key [expr {([dict get $state good] + [dict get $state bad]) / 2}]
        }
        pool::wait
        dict for {key state} $searching {
            lassign [dict get $state last] middle values
            set delay [setup_delay $corner [lindex $key 1] $values]
            if {$delay ne "" && $delay <= 1.05 * [dict get $state early]} {
                dict set searching $key good $middle
            } else {
                dict set searching $key bad $middle
            }
        }
    }
    dict for {key state} $searching {
        lassign $key name sense
        put $name setup_$sense [format %.0f [expr {[dict get $state good] * 1000}]]
    }
}

# A 3 ns high phase with a 1 ns CLK slew: capture 1, then 0
proc sizing::phase_deck {corner cell netlist} {
    variable corners
    variable sharp
    set vdd [dict get $corners $corner vdd]
    set lines [head $corner $netlist $deck::accurate]
    lappend lines "vvdd vdd 0 $vdd" "x1 q q_n ck d vdd 0 $cell" {*}[ic x1 $cell $vdd]
    set slew 1.0
    set full [expr {$slew / $deck::span}]
    # 50% points: an idle edge at 4 ns, then captures at 20 and 40 ns; each
    # ramps to the top, stays 3 ns high and falls. The idle edge settles the
    # inner nodes from the operating point, and D moves 10 ns before each
    # capture, so only the high phase is tested.
    set high 3.0
    set edges {}
    foreach r {4.0 20.0 40.0} {
        lappend edges [list $r $slew] [list [expr {$r + $full + $high}] $slew]
    }
    lappend lines [deck::ramp clk ck $vdd 0 $edges 0.2 0.02]
    lappend lines [deck::ramp d d $vdd 0 [list [list 10.0 $sharp] [list 30.0 $sharp]] 0.05]
    lappend lines "cq q 0 0.0234p" "cqn q_n 0 0.0234p"
    foreach r {20.0 40.0} tag {one zero} {
        set falls [expr {$r + $full / 2 + $high}]
        lappend lines [deck::level q_$tag q $falls] [deck::level qn_$tag q_n $falls]
    }
    lappend lines [deck::tran 48 0.005 0.05] ".end"
    return [join $lines \n]\n
}

proc sizing::phase_back {name corner values} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set ok [expr {[dict get $values q_one] > 0.9 * $vdd && [dict get $values qn_one] < 0.1 * $vdd &&
        [dict get $values q_zero] < 0.1 * $vdd && [dict get $values qn_zero] > 0.9 * $vdd}]
    put $name phase_$corner [expr {$ok ? "yes" : "no"}]
}

# Keeper race at sf 0.8 V -40 C: CLK to S at half VDD, capture of 1
proc sizing::keeper_deck {corner cell netlist} {
    variable corners
    variable sharp
    set vdd [dict get $corners $corner vdd]
    set lines [head $corner $netlist $deck::accurate]
    lappend lines "vvdd vdd 0 $vdd" "x1 q q_n ck d vdd 0 $cell" {*}[ic x1 $cell $vdd]
    # an idle edge first settles the inner nodes from the operating point; D
    # then moves 3 ns before the capturing edge at 19 ns
    lappend lines [deck::ramp clk ck $vdd 0 [list [list 5.0 1.0] [list 12.0 1.0] [list 19.0 1.0] [list 26.0 1.0]] 0.2 0.02]
    lappend lines [deck::ramp d d $vdd 0 [list [list 16.0 $sharp]] 0.05]
    lappend lines "cq q 0 0.0234p" "cqn q_n 0 0.0234p"
    lappend lines [deck::when t_clk ck [expr {$vdd / 2}] rise 18.0]
    lappend lines [deck::when t_s x1.s [expr {$vdd / 2}] fall 18.0]
    lappend lines [deck::level q_end q 25.0]
    lappend lines [deck::tran 28 0.005 0.05] ".end"
    return [join $lines \n]\n
}

proc sizing::keeper_back {name corner values} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    if {[dict get $values q_end] < 0.9 * $vdd} {
        put $name keeper_race none
    } else {
        put $name keeper_race [format %.0f [expr {([dict get $values t_s] - [dict get $values t_clk]) * 1e12}]]
    }
}

# Breakdown: one idle cycle and one capture, each group on its own supply
proc sizing::groups_deck {corner netlist} {
    variable corners
    variable groups
    set vdd [dict get $corners $corner vdd]
    set lines [head $corner $netlist $deck::coarse]
    set supplies [lmap g [dict keys $groups] {string cat vdd_$g}]
    lappend lines "vvdd vdd 0 $vdd" "vload load 0 {vdd}" "vclock clock 0 {vdd}" "vdata data 0 {vdd}"
    foreach s $supplies {
        lappend lines "v$s $s 0 $vdd" "bq_$s 0 q_$s i=-i(v$s)" "cq_$s q_$s 0 1p"
    }
    foreach s {clock data} input {clk d_in} {
        lappend lines "bq_$s 0 q_$s i=-i(v$s)" "cq_$s q_$s 0 1p" "vbare_$s bare_$s 0 {vdd}" \
            "xbare_$s bare_${s}_out $input bare_$s 0 sg13g2_buf_2" "bq_bare_$s 0 q_bare_$s i=-i(vbare_$s)" "cq_bare_$s q_bare_$s 0 1p"
    }
    lappend lines "vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)"
    # D rises in the fifth cycle and falls in the seventh: the cycles before are idle
    lappend lines "vd d_in 0 pwl(0 0 42.475n 0 42.525n {vdd} 62.475n {vdd} 62.525n 0)"
    lappend lines "xclock ck clk clock 0 sg13g2_buf_2" "xdata dd d_in data 0 sg13g2_buf_2"
    lappend lines "x1 q qn ck dd vdd 0 [join $supplies " "] ovela_ddsaff_1" {*}[ic x1 ovela_ddsaff_1 $vdd]
    for {set k 1} {$k <= 4} {incr k} { lappend lines "xq$k y$k q load 0 sg13g2_inv_1" }
    lappend lines "xqn yn qn load 0 sg13g2_inv_1"
    set all [list {*}$supplies clock data bare_clock bare_data]
    lappend lines ".ic [join [lmap s $all {string cat v(q_$s)=0}] " "]"
    lappend lines ".tran 20p 80n 0 20p"
    # idle: 32 to 42 ns (CLK rises at 35, falls at 40); captures of 1 and of 0:
    # 42 to 52 ns (D rises at 42.5, CLK rises at 45 and falls at 50) and 62 to 72 ns
    foreach s $all {
        foreach t {32 42 52 62 72} { lappend lines ".meas tran ${s}_$t find v(q_$s) at=${t}n" }
    }
    lappend lines ".meas tran q_one find v(q) at=60n" ".meas tran q_zero find v(q) at=78n" ".end"
    return [join $lines \n]\n
}

proc sizing::groups_names {} {
    variable groups
    set names {q_one q_zero}
    foreach s [list {*}[lmap g [dict keys $groups] {string cat vdd_$g}] clock data bare_clock bare_data] {
        foreach t {32 42 52 62 72} { lappend names ${s}_$t }
    }
    return $names
}

proc sizing::groups_back {name corner values} {
    variable corners
    variable groups
    set vdd [dict get $corners $corner vdd]
    if {[dict get $values q_one] < 0.9 * $vdd || [dict get $values q_zero] > 0.1 * $vdd} {
        fail "$name groups $corner: the captures did not complete"
    }
    set energy {}
    foreach s [list {*}[lmap g [dict keys $groups] {string cat vdd_$g}] clock data bare_clock bare_data] {
        dict set energy $s idle [expr {$vdd * ([dict get $values ${s}_42] - [dict get $values ${s}_32]) * 1e3}]
        # a capture: the mean of the capture of 1 and the capture of 0
        dict set energy $s capture [expr {$vdd * ([dict get $values ${s}_52] - [dict get $values ${s}_42] \
            + [dict get $values ${s}_72] - [dict get $values ${s}_62]) / 2 * 1e3}]
    }
    # the clock and data pins: their buffers' supplies less the unloaded buffers';
    # the bare data buffer toggles with D, so it has the capture's toggle too
    foreach cycle {idle capture} {
        foreach s {clock data} {
            dict set energy $s $cycle [expr {[dict get $energy $s $cycle] - [dict get $energy bare_$s $cycle]}]
        }
        foreach s [list {*}[lmap g [dict keys $groups] {string cat vdd_$g}] clock data] {
            put $name group_[string map {vdd_ {}} $s]_${cycle}_$corner [format %.2f [dict get $energy $s $cycle]]
        }
    }
}

proc sizing::main {arguments} {
    variable out
    variable corners
    variable results
    variable root
    set file ""
    set jobs 1
    set only {}
    foreach {key value} $arguments {
        switch -- $key {
            -variants { set file $value }
            -out { set out [file normalize $value] }
            -jobs { set jobs $value }
            -only { set only [split $value ,] }
            default { fail "unknown option $key" }
        }
    }
    if {$file eq "" || $out eq ""} { fail "usage: ddsaff_sizing.tcl -variants FILE -out FOLDER ?-jobs N? ?-only NAMES?" }
    set variants [variants $file]
    set corners [cells::corners [file join $root signoff ovela.limits.toml]]
    pool::start $jobs
    file mkdir $out
    set searches {}
    dict for {name entry} $variants {
        if {[llength $only] && $name ni $only} continue
        lassign [prepare $name $entry] cell netlist
        set folder [file join $out $name]
        foreach corner {tt_1p20V_25C tt_0p80V_25C} {
            pool::submit [file join $folder energy_$corner] [energy_deck $corner $cell $netlist] [energy_names] \
                [list sizing::energy_back $name $corner]
            # half a clock period: D moves half of it before the capturing edge
            set half [expr {$corner eq "tt_1p20V_25C" ? 1.0 : 3.0}]
            pool::submit [file join $folder delay_$corner] [delay_deck $corner $cell $netlist 0.0186 $half] \
                [delay_names] [list sizing::delay_back $name $corner $corner]
        }
        # the pin capacitances at the Liberty's point: CLK slew 0.174 ns, 0.001 pF
        pool::submit [file join $folder pins] [delay_deck tt_1p20V_25C $cell $netlist 0.174 1.0 0.001] \
            [delay_names] [list sizing::delay_back $name tt_1p20V_25C pins]
        pool::submit [file join $folder delay_slow] [delay_deck ss_0p80V_m40C $cell $netlist 1.0 8.0] \
            [delay_names] [list sizing::delay_back $name ss_0p80V_m40C ss_0p80V_m40C_1ns]
        if {$cell eq "ovela_ddsaff_1"} {
            foreach corner [dict keys $corners] {
                pool::submit [file join $folder phase_$corner] [phase_deck $corner $cell $netlist] {q_one qn_one q_zero qn_zero} \
                    [list sizing::phase_back $name $corner]
            }
            pool::submit [file join $folder keeper] [keeper_deck sf_0p80V_m40C $cell $netlist] {t_clk t_s q_end} \
                [list sizing::keeper_back $name sf_0p80V_m40C]
            if {[dict get $entry kind] eq "schematic"} {
                foreach corner {tt_1p20V_25C tt_0p80V_25C} {
                    pool::submit [file join $folder groups_$corner] [groups_deck $corner [file join $folder split.spice]] \
                        [groups_names] [list sizing::groups_back $name $corner]
                }
            }
        }
        lappend searches [list $name $cell $netlist $folder]
    }
    pool::wait
    # the setup searches run one deck at a time each, so run them after the rest
    setup_searches $searches
    set lines {}
    dict for {name figures} $results {
        dict for {figure value} $figures { lappend lines "$name $figure $value" }
    }
    pool::write [file join $out results.txt] [join $lines \n]\n
    puts "sizing: [dict size $results] candidates, results in [file join $out results.txt]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
