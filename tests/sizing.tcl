# Sizing study tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sizing]
set scratch [file join $root build tests sizing]
set schematic [file join $root cdl ovela_ddsaff_1.cdl]
set extracted [file join $root build extracted ovela_ddsaff_1.spice]
set standin [file join $cases standin.spice]
set table_script [file join $root benches sizing table.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0
set began [clock seconds]

source [file join $root benches sizing ddsaff_sizing.tcl]
source [file join $root benches sizing table.tcl]
source [file join $root char liberty_read.tcl]
set sizing::corners [cells::corners [file join $root signoff ovela.limits.toml]]

proc miss {reason} {
    return -code error -errorcode {TEST MISS} $reason
}

proc case {name body} {
    global passed failed
    if {[catch {uplevel #0 [list apply [list {} $body]]} problem options] == 0} {
        puts [format "%-24s PASS" $name]
        incr passed
    } else {
        if {[dict get $options -errorcode] ne {TEST MISS}} { set problem "runner error: $problem" }
        puts [format "%-24s FAIL  %s" $name $problem]
        incr failed
    }
    flush stdout
}

proc near {value wanted share} {
    return [expr {[string is double -strict $value] && abs($value - $wanted) <= $share * abs($wanted)}]
}

# Stop unless the script raises an error that matches the pattern
proc refused {what pattern script} {
    if {![catch {uplevel 1 $script} message]} { miss "$what: accepted" }
    if {![string match $pattern $message]} { miss "$what: stopped with \"$message\"" }
}

# Run the decks the script queues on a pool of eight workers
proc simulate {script} {
    if {[catch {
        pool::start 8
        uplevel 1 $script
        pool::wait
    } problem]} { miss $problem }
}

# X lines of a converted netlist as word lists, by device
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> device rest]} { dict set found $device [regexp -all -inline {\S+} $rest] }
    }
    return $found
}

# Compare two conversions that must differ only in the width and length of one device
proc changed {before after device width length} {
    if {[dict keys $before] ne [dict keys $after]} { miss "devices [dict keys $after], not [dict keys $before]" }
    dict for {name words} $before {
        if {$name ne $device && [dict get $after $name] ne $words} { miss "$name changed: [dict get $after $name]" }
    }
    set words [dict get $after $device]
    if {[lrange $words 0 4] ne [lrange [dict get $before $device] 0 4]} { miss "$device: terminals or model changed: $words" }
    if {[lrange $words 5 6] ne [list w=$width l=$length]} { miss "$device: [lrange $words 5 6], not w=$width l=$length" }
}

# Run table.tcl and return its exit status and output
proc tabulate {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::table_script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { miss "could not run table.tcl: $output" }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Measurement dict of zeros but for the values given
proc values {names args} {
    set values {}
    foreach name $names { dict set values $name 0 }
    return [dict merge $values $args]
}

# ovela_ddsaff_1 of the committed typical Liberty
proc liberty {} {
    set file [file join $::root lib ovela_tt_1p20V_25C.lib]
    if {[catch {libread::load $file ovela_ddsaff_1} library]} { miss "cannot read $file: $library" }
    if {[libread::attr $library time_unit] ne "1ns"} { miss "$file: time unit [libread::attr $library time_unit]" }
    return [libread::cell $library ovela_ddsaff_1]
}

# Table of the one timing group of a pin against CLK of a timing type
proc arc {cell pin type name} {
    set found {}
    foreach timing [libread::find [lindex [libread::find $cell pin $pin] 0] timing] {
        if {[libread::attr $timing related_pin] eq "CLK" && [libread::attr $timing timing_type] eq $type} { lappend found $timing }
    }
    if {[llength $found] != 1} { miss "[llength $found] $type groups on pin $pin" }
    set group [lindex [libread::find [lindex $found 0] $name] 0]
    if {$group eq ""} { miss "no $name in $type of pin $pin" }
    return [libread::table $group]
}

# Entry of a table at an index_1 and an index_2 value
proc entry {table first second} {
    set row [lsearch -exact -real [dict get $table index_1] $first]
    set column [lsearch -exact -real [dict get $table index_2] $second]
    if {$row < 0 || $column < 0} { miss "no entry at $first, $second" }
    return [lindex [dict get $table values] [expr {$row * [llength [dict get $table index_2]] + $column}]]
}

# Variant lists
case variants_good {
    set variants [sizing::variants [file join $::cases variants_good.txt]]
    if {[dict keys $variants] ne {saff saff_layout extracted plain wide keeper}} { miss "variants [dict keys $variants]" }
    foreach {name kind cell widths} {
        saff schematic ovela_saff_1 {} saff_layout extracted ovela_saff_1 {} extracted extracted ovela_ddsaff_1 {}
        plain schematic ovela_ddsaff_1 {} wide schematic ovela_ddsaff_1 {MN5 5 MN3 0.15}
        keeper schematic ovela_ddsaff_1 {MP5 {0.15 0.80} MP6 {0.15 2} MN1 {0.8 0.13}}
    } {
        set entry [dict get $variants $name]
        if {[dict get $entry kind] ne $kind} { miss "$name is [dict get $entry kind], not $kind" }
        if {[dict get $entry cell] ne $cell} { miss "$name is a [dict get $entry cell], not $cell" }
        if {[dict get $entry widths] ne $widths} { miss "$name has widths [dict get $entry widths], not $widths" }
    }
    if {[dict get $variants extracted path] ne "build/extracted/ovela_ddsaff_1.spice"} {
        miss "extracted path [dict get $variants extracted path]"
    }
}

case variants_narrow {
    refused 0.149 "sizing: *MP5 width 0.149 um is outside 0.15 to 5" { sizing::variants [file join $::cases variants_narrow.txt] }
}

case variants_wide {
    refused 5.01 "sizing: *MN5 width 5.01 um is outside 0.15 to 5" { sizing::variants [file join $::cases variants_wide.txt] }
}

case variants_long {
    refused 2.01 "sizing: *MP5 length 2.01 um is outside 0.13 to 2" { sizing::variants [file join $::cases variants_long.txt] }
}

case variants_short {
    refused 0.129 "sizing: *MP5 length 0.129 um is outside 0.13 to 2" { sizing::variants [file join $::cases variants_short.txt] }
}

case variants_garbled {
    refused garbled "sizing: *cannot read MP5=0.3um" { sizing::variants [file join $::cases variants_garbled.txt] }
}

case variants_repeated {
    refused repeated "sizing: *:3: variant twice given twice" { sizing::variants [file join $::cases variants_repeated.txt] }
}

case variants_empty {
    refused empty "sizing: *names no variant" { sizing::variants [file join $::cases variants_empty.txt] }
}

case variants_missing {
    refused missing "sizing: no variant list *" { sizing::variants [file join $::cases variants_none.txt] }
}

# Schematic netlists
case netlist_width {
    set before [devices [sizing::netlist $::schematic {}]]
    if {[lrange [dict get $before MN5] 5 6] ne {w=1.600u l=0.130u}} { miss "MN5 converts to [dict get $before MN5]" }
    changed $before [devices [sizing::netlist $::schematic {MN5 2.5}]] MN5 2.500u 0.130u
}

case netlist_length {
    set before [devices [sizing::netlist $::schematic {}]]
    changed $before [devices [sizing::netlist $::schematic {MP5 {0.15 0.80}}]] MP5 0.150u 0.800u
}

case netlist_unknown {
    refused MN6 "sizing: *has no device MN6" { sizing::netlist $::schematic {MN5 2.5 MN6 1.0} }
}

case netlist_garbled {
    refused garbled "sizing: *garbled.cdl: cannot read MN5 *" { sizing::netlist [file join $::cases garbled.cdl] {} }
}

case netlist_missing {
    refused missing "sizing: no schematic *" { sizing::netlist [file join $::cases none.cdl] {} }
}

# A device line the converter does not take must stop it, not vanish
case netlist_lowercase {
    set file [file join $::cases lowercase.cdl]
    if {![catch {sizing::netlist $file {}} text] && ![dict exists [devices $text] mn24] && ![dict exists [devices $text] MN24]} {
        miss "mn24 of $file was dropped without a word"
    }
}

case netlist_split {
    set plain [devices [sizing::netlist $::schematic {}]]
    set text [sizing::netlist $::schematic {} 1]
    if {![regexp -line {^\.subckt ovela_ddsaff_1 (.*)$} $text -> ports]} { miss "no subcircuit line" }
    if {$ports ne "Q Q_N CLK D VDD VSS VDD_GATING VDD_SENSE VDD_LATCH VDD_BUFFERS"} { miss "ports $ports" }
    set split [devices $text]
    foreach {device wanted} {MP1 {S CLK VDD_SENSE VDD_SENSE} MP12 {Q QBI VDD_BUFFERS VDD_BUFFERS}
            MP7 {DB D VDD_GATING VDD_GATING} MP8 {QI S VDD_LATCH VDD_LATCH}} {
        if {[lrange [dict get $split $device] 0 3] ne $wanted} { miss "$device is [dict get $split $device]" }
    }
    dict for {device words} $split {
        if {[lindex $words 4] eq "sg13_lv_nmos" && $words ne [dict get $plain $device]} { miss "$device changed: $words" }
        if {"VDD" in [lrange $words 0 3]} { miss "$device still on VDD: $words" }
        if {[lrange $words 4 end] ne [lrange [dict get $plain $device] 4 end]} { miss "$device sizes changed: $words" }
    }
}

case netlist_ungrouped {
    refused MP99 "sizing: MP99 is in no group" { sizing::netlist [file join $::cases ungrouped.cdl] {} 1 }
}

# Results tables
case results_garbled {
    refused garbled "table: *:2: energy_a10_tt_1p20V_25C of today is 1O.25" { table::read_results [file join $::cases results_garbled.txt] }
}

case results_not_numbers {
    foreach name {nan inf} {
        refused $name "table: *energy_a10_tt_1p20V_25C of today is*" { table::read_results [file join $::cases results_$name.txt] }
    }
}

case results_repeated {
    refused repeated "table: *:3: energy_a0_tt_1p20V_25C of today given twice" { table::read_results [file join $::cases results_repeated.txt] }
}

case results_short {
    refused short "table: *:2: not NAME FIGURE VALUE*" { table::read_results [file join $::cases results_short.txt] }
}

case results_empty {
    refused empty "table: *holds no result" { table::read_results [file join $::cases results_empty.txt] }
}

case results_get_missing {
    set results [table::read_results [file join $::cases results_missing.txt]]
    refused missing "table: no keeper_race for today" { table::get $results today keeper_race }
}

# 100 (1 - ours / theirs): 12 against 24 saves 50%, 30 against 24 costs 25%
case saving_lower {
    set results [table::read_results [file join $::cases results_saving.txt]]
    set forward [table::saving $results low saff tt_1p20V_25C]
    set backward [table::saving $results saff low tt_1p20V_25C]
    if {$forward ne "50.0" || $backward ne "-100.0"} { miss "12 against 24 gives $forward, 24 against 12 gives $backward" }
}

case saving_higher {
    set results [table::read_results [file join $::cases results_saving.txt]]
    set forward [table::saving $results high saff tt_1p20V_25C]
    set backward [table::saving $results saff high tt_1p20V_25C]
    if {$forward ne "-25.0" || $backward ne "20.0"} { miss "30 against 24 gives $forward, 24 against 30 gives $backward" }
}

# Whole numbers are valid results, and must not divide as integers
case saving_whole_numbers {
    set results [table::read_results [file join $::cases results_integers.txt]]
    set lower [table::saving $results low saff tt_1p20V_25C]
    set higher [table::saving $results high saff tt_1p20V_25C]
    if {$lower ne "50.0" || $higher ne "-25.0"} { miss "12 against 24 gives $lower, 30 against 24 gives $higher" }
}

case phase_missed {
    set results [table::read_results [file join $::cases results_phase.txt]]
    set said [table::phase $results misser]
    if {$said ne "misses ff_1p32V_m40C, ss_0p80V_m40C"} { miss "misser: $said" }
}

case phase_all {
    set results [table::read_results [file join $::cases results_phase.txt]]
    set said [table::phase $results keeper]
    if {$said ne "all"} { miss "keeper: $said" }
}

case phase_no_runs {
    set results [table::read_results [file join $::cases results_phase.txt]]
    refused bare "table: no high-phase runs for bare" { table::phase $results bare }
}

case table_main {
    lassign [tabulate [file join $::cases results_good.txt] saff saff today] status output
    if {$status} { miss "stopped: [string trim $output]" }
    set lines [split $output \n]
    if {[lsearch -glob $lines "| today |*| 50.0% / -25.0% | misses ss_0p80V_m40C | 995 |"] < 0} { miss "no row of today in\n$output" }
    if {[lsearch -glob $lines "| saff |*| (reference) | - | - |"] < 0} { miss "no row of saff in\n$output" }
    set sum "| today | tt_1p20V_25C | capture | 12.57 | 10.62 | 15.75 | 17.88 | 16.66 | 2.93 | 76.41 |"
    if {$sum ni $lines} { miss "no breakdown row \"$sum\"" }
}

case table_main_missing {
    lassign [tabulate [file join $::cases results_missing.txt] saff saff today] status output
    if {!$status} { miss "ran to the end" }
    if {![string match "*no keeper_race for today*" $output]} { miss "stopped with \"[string trim $output]\"" }
}

case table_groups {
    lassign [tabulate -groups today [file join $::cases results_good.txt] saff saff today] status output
    if {$status} { miss "stopped: [string trim $output]" }
    if {[llength [lsearch -all -glob [split $output \n] "| today | tt_*"]] != 4} { miss "breakdown of today is not four rows in\n$output" }
    lassign [tabulate -groups nokit [file join $::cases results_good.txt] saff saff today] status output
    if {!$status} { miss "took a breakdown of a candidate outside the table" }
}

# Read-back limits at tt 1.2 V: 90% of VDD is 1.08 V and 10% is 0.12 V
case energy_q_against_d {
    sizing::energy_back limits tt_1p20V_25C [values [sizing::energy_names] a100_q 1.2 a100_d 1.081]
    refused 0.121 "sizing: *activity a100: Q is 1.2 V where D is 1.079 V" {
        sizing::energy_back limits tt_1p20V_25C [values [sizing::energy_names] a100_q 1.2 a100_d 1.079]
    }
}

case phase_levels {
    set good {q_one 1.081 qn_one 0.119 q_zero 0.119 qn_zero 1.081}
    set sizing::results {}
    sizing::phase_back inside tt_1p20V_25C $good
    if {[dict get $sizing::results inside phase_tt_1p20V_25C] ne "yes"} { miss "inside the levels: no" }
    foreach {name value} {q_one 1.079 qn_one 0.121 q_zero 0.121 qn_zero 1.079} {
        sizing::phase_back $name tt_1p20V_25C [dict replace $good $name $value]
        if {[dict get $sizing::results $name phase_tt_1p20V_25C] ne "no"} { miss "$name at $value: yes" }
    }
}

case keeper_levels {
    set sizing::results {}
    sizing::keeper_back inside tt_1p20V_25C {t_clk 5e-9 t_s 6e-9 q_end 1.081}
    sizing::keeper_back outside tt_1p20V_25C {t_clk 5e-9 t_s 6e-9 q_end 1.079}
    set inside [dict get $sizing::results inside keeper_race]
    set outside [dict get $sizing::results outside keeper_race]
    if {$inside ne "1000" || $outside ne "none"} { miss "Q at 1.081 V gives $inside, at 1.079 V $outside" }
}

case setup_levels {
    set said {}
    foreach sense {rise rise fall fall} level {1.081 1.079 0.119 0.121} {
        set delay [sizing::setup_delay tt_1p20V_25C $sense [list q_end $level t_clk 4e-9 t_q 4.25e-9]]
        lappend said [expr {$delay eq "" ? "none" : [format %.2f $delay]}]
    }
    if {$said ne {0.25 none 0.25 none}} { miss "Q at 1.081, 1.079, 0.119 and 0.121 V gives $said" }
}

case groups_levels {
    sizing::groups_back inside tt_1p20V_25C [values [sizing::groups_names] q_one 1.081 q_zero 0.119]
    refused q_one "sizing: *did not complete" { sizing::groups_back low tt_1p20V_25C [values [sizing::groups_names] q_one 1.079 q_zero 0.119] }
    refused q_zero "sizing: *did not complete" { sizing::groups_back high tt_1p20V_25C [values [sizing::groups_names] q_one 1.081 q_zero 0.121] }
}

# Stand-in cell: 5 fF on CLK, 3 fF on D, nothing from VDD. By hand a cycle
# costs C_CLK VDD^2 idle, and D at activity 1 rises every second cycle, so it
# adds C_D VDD^2 / 2, at activity 1/10 a tenth of that. A loaded sg13g2_buf_2
# also draws more through its own devices than an unloaded one (about 9% of
# C VDD at these loads), so the stage's figure is held to the hand figure
# only within 15%, which still catches a factor of 2, and to a second
# simulation of the same buffers with .meas integ within 3%.
proc buffer_deck {corner load period} {
    set lines [sizing::head $corner $::standin "method=gear reltol=1e-4 rshunt=1e12"]
    lappend lines "vin in 0 pulse(0 {vdd} 5n 50p 50p [expr {$period / 2 - 0.05}]n ${period}n)" \
        "vloaded loaded 0 {vdd}" "vbare bare 0 {vdd}" \
        "xloaded out in loaded 0 sg13g2_buf_2" "cload out 0 ${load}f" \
        "xbare spare in bare 0 sg13g2_buf_2" ".tran 20p 250n 0 20p" \
        ".meas tran loaded_q integ i(vloaded) from=48n to=208n" \
        ".meas tran bare_q integ i(vbare) from=48n to=208n" ".end"
    return [join $lines \n]\n
}

proc buffer_back {key vdd cycles values} {
    set charge [expr {[dict get $values bare_q] - [dict get $values loaded_q]}]
    dict set ::buffers $key [expr {$vdd * $charge * 1e15 / $cycles}]
}

case hand_energy {
    set sizing::results {}
    set ::buffers {}
    simulate {
        foreach corner {tt_1p20V_25C tt_0p80V_25C} {
            set vdd [dict get $sizing::corners $corner vdd]
            pool::submit [file join $::scratch hand energy_$corner] [sizing::energy_deck $corner ovela_standin $::standin] \
                [sizing::energy_names] [list sizing::energy_back hand $corner]
            pool::submit [file join $::scratch hand clock_$corner] [buffer_deck $corner 5 10] {loaded_q bare_q} \
                [list buffer_back [list clock $corner] $vdd 16]
            pool::submit [file join $::scratch hand data_$corner] [buffer_deck $corner 3 20] {loaded_q bare_q} \
                [list buffer_back [list data $corner] $vdd 16]
        }
    }
    set wrong {}
    foreach corner {tt_1p20V_25C tt_0p80V_25C} {
        set vdd [dict get $sizing::corners $corner vdd]
        set clock [dict get $::buffers [list clock $corner]]
        set data [dict get $::buffers [list data $corner]]
        foreach activity {a0 a10 a100} share {0 0.1 1} {
            set value [dict get $sizing::results hand energy_${activity}_$corner]
            set hand [expr {5.0 * $vdd ** 2 + $share * 3.0 * $vdd ** 2 / 2}]
            set second [expr {$clock + $share * $data}]
            if {![near $value $hand 0.15]} { lappend wrong "$activity at $corner $value fJ, by hand [format %.2f $hand]" }
            if {![near $value $second 0.03]} { lappend wrong "$activity at $corner $value fJ, buffers alone [format %.2f $second]" }
        }
    }
    if {[llength $wrong]} { miss [join $wrong "; "] }
}

# Pin capacitances of the stand-in at the Liberty's point: CLK slew 0.174 ns, 0.001 pF
case hand_pins {
    set sizing::results {}
    simulate {
        pool::submit [file join $::scratch hand pins] [sizing::delay_deck tt_1p20V_25C ovela_standin $::standin 0.174 1.0 0.001] \
            [sizing::delay_names] {sizing::delay_back hand tt_1p20V_25C pins}
    }
    set wrong {}
    foreach figure {cap_clk_rise cap_clk_fall cap_d_rise cap_d_fall} wanted {5.0 5.0 3.0 3.0} {
        set value [dict get $sizing::results hand $figure]
        if {![near $value $wanted 0.02]} { lappend wrong "$figure $value fF, not $wanted" }
    }
    if {[llength $wrong]} { miss [join $wrong "; "] }
}

# Breakdown by group against the whole cell, schematic at tt 1.2 V
case groups_sum {
    set folder [file join $::scratch groups]
    file mkdir $folder
    pool::write [file join $folder cell.spice] [sizing::netlist $::schematic {}]
    pool::write [file join $folder split.spice] [sizing::netlist $::schematic {} 1]
    set sizing::results {}
    simulate {
        pool::submit [file join $folder energy] [sizing::energy_deck tt_1p20V_25C ovela_ddsaff_1 [file join $folder cell.spice]] \
            [sizing::energy_names] {sizing::energy_back today tt_1p20V_25C}
        pool::submit [file join $folder breakdown] [sizing::groups_deck tt_1p20V_25C [file join $folder split.spice]] \
            [sizing::groups_names] {sizing::groups_back today tt_1p20V_25C}
    }
    set wrong {}
    foreach cycle {idle capture} activity {a0 a100} {
        set sum 0.0
        foreach group {gating sense latch buffers clock data} {
            set sum [expr {$sum + [dict get $sizing::results today group_${group}_${cycle}_tt_1p20V_25C]}]
        }
        set whole [dict get $sizing::results today energy_${activity}_tt_1p20V_25C]
        if {![near $sum $whole 0.03]} { lappend wrong "$cycle: groups sum to [format %.2f $sum] fJ, energy_$activity is $whole fJ" }
    }
    if {[llength $wrong]} { miss [join $wrong "; "] }
}

# Keeper race against the capture of 1 of the delay deck, 1 ns CLK slew and
# 8 ns half period at sf 0.8 V -40 C, with S measured from the capturing edge
case keeper_second {
    set folder [file join $::scratch keeper]
    set netlist [file join $folder cell.spice]
    file mkdir $folder
    pool::write $netlist [sizing::netlist $::schematic {}]
    set corner sf_0p80V_m40C
    set vdd [dict get $sizing::corners $corner vdd]
    set start [expr {5 * 8.0 - 1.0 / $deck::span}]
    set deck [string map [list "\n.end\n" "\n[deck::when t_s x1.s [expr {$vdd / 2}] fall $start]\n.end\n"] \
        [sizing::delay_deck $corner ovela_ddsaff_1 $netlist 1.0 8.0]]
    if {[string first "meas tran t_s" $deck] < 0} { miss "no measure of S in the delay deck" }
    set sizing::results {}
    simulate {
        pool::submit [file join $folder race] [sizing::keeper_deck $corner ovela_ddsaff_1 $netlist] {t_clk t_s q_end} \
            [list sizing::keeper_back today $corner]
        pool::submit [file join $folder delay] $deck {rise_clk t_s rise_q} {set ::second}
    }
    set race [dict get $sizing::results today keeper_race]
    if {![string is double -strict $race]} { miss "the keeper deck did not capture: $race" }
    lassign [dict values $::second] clock node output
    if {$node <= $clock || $node >= $output} { miss "S falls at $node s, outside CLK $clock s to Q $output s" }
    set again [expr {($node - $clock) * 1e12}]
    if {![near $race $again 0.05]} { miss "keeper deck $race ps, delay deck [format %.0f $again] ps" }
}

# Extracted cell against the committed Liberty at tt 1.2 V: clock-to-Q at
# CLK slew 0.0186 ns and 0.0234 pF, setup at the sharpest D and CLK slews
case liberty_clock_to_q {
    if {![file readable $::extracted]} { miss "no $::extracted: run make layouts first" }
    set cell [liberty]
    set sizing::results {}
    simulate {
        pool::submit [file join $::scratch liberty delay] [sizing::delay_deck tt_1p20V_25C ovela_ddsaff_1 $::extracted 0.0186 1.0 0.0234] \
            [sizing::delay_names] {sizing::delay_back extracted tt_1p20V_25C tt_1p20V_25C}
    }
    set wrong {}
    foreach edge {rise fall} {
        set stated [expr {1000 * [entry [arc $cell Q rising_edge cell_$edge] 0.0186 0.0234]}]
        set value [dict get $sizing::results extracted ckq_${edge}_tt_1p20V_25C]
        puts [format "  clock-to-Q, Q %s: %s ps, Liberty %.1f ps" $edge $value $stated]
        if {![near $value $stated 0.10]} { lappend wrong "Q $edge $value ps, Liberty [format %.1f $stated] ps" }
    }
    if {[llength $wrong]} { miss [join $wrong "; "] }
}

case liberty_setup {
    if {![file readable $::extracted]} { miss "no $::extracted: run make layouts first" }
    set cell [liberty]
    set folder [file join $::scratch liberty setup]
    file mkdir $folder
    set sizing::results {}
    simulate { sizing::setup_searches [list [list extracted ovela_ddsaff_1 $::extracted $folder]] }
    set wrong {}
    foreach edge {rise fall} {
        set stated [expr {1000 * [entry [arc $cell D setup_rising ${edge}_constraint] 0.0186 0.0186]}]
        set value [dict get $sizing::results extracted setup_$edge]
        puts [format "  setup, D %s: %s ps, Liberty %.0f ps" $edge $value $stated]
        if {![string is double -strict $value] || abs($value - $stated) > max(0.10 * abs($stated), 20.0)} {
            lappend wrong "D $edge $value ps, Liberty [format %.0f $stated] ps"
        }
    }
    if {[llength $wrong]} { miss [join $wrong "; "] }
}

puts "$passed passed, $failed failed in [expr {[clock seconds] - $began}] s"
exit [expr {$failed > 0}]
