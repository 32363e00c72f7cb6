# Characterisation decks

namespace eval deck {
    # share of the swing between the slew thresholds
    variable span 0.6

    # simulator options: tight steps where edges are measured, gear where currents are averaged
    variable accurate "trtol=0.5 reltol=1e-4 chgtol=1e-16"
    variable coarse "method=gear reltol=1e-4 rshunt=1e12"
    variable settled "method=gear abstol=1e-15"
}

# Number in seconds or farads for a deck, to six significant digits unless told
proc deck::si {value unit {digits 6}} {
    return [format %.${digits}g$unit $value]
}

# Straight-ramp source: level at zero, then {time slew} edges by their 50% points, in ns.
#   A flat point shortly before each edge is a breakpoint, so ngspice comes into
#   every edge with short steps however long its steps were in between, and a
#   slow edge is cut into pieces, because long steps along a slow clock edge
#   decided the sense amplifier wrongly. An edge given as {time slew quiet}
#   with quiet 1 gets neither: a sharp edge far from any measurement. An edge
#   given as {time slew 0 from to} is cut only between from and to. Times
#   have six significant digits unless told.
proc deck::ramp {name node vdd start edges {lead 0.0} {piece 0.0} {digits 6}} {
    variable span
    set level [expr {$start ? $vdd : 0.0}]
    set points [list 0 $level]
    set last 0.0
    foreach edge $edges {
        lassign $edge middle slew quiet from to
        set full [expr {$slew / $span}]
        set quiet [expr {$quiet eq "" ? 0 : $quiet}]
        set begin [expr {$middle - $full / 2}]
        set end [expr {$middle + $full / 2}]
        if {$begin <= $last} {
            error "edges of $name overlap at [format %.4f $middle] ns"
        }
        if {!$quiet && $lead > 0 && $begin - $lead > $last} {
            lappend points [si [expr {($begin - $lead) * 1e-9}] "" $digits] $level
        }
        lappend points [si [expr {$begin * 1e-9}] "" $digits] $level
        set target [expr {$level > 0 ? 0.0 : $vdd}]

        # cut a slow ramp into short straight pieces, each a breakpoint, or
        # only the part of it between from and to where those are given; the
        # first branch keeps the arithmetic, and so the breakpoints, of the
        # delay, energy and probe decks exactly as they were
        if {$piece > 0 && !$quiet && $from eq ""} {
            set pieces [expr {max(1, int(ceil($full / $piece)))}]
            for {set k 1} {$k < $pieces} {incr k} {
                set share [expr {double($k) / $pieces}]
                lappend points [si [expr {($begin + $share * $full) * 1e-9}] "" $digits] \
                    [format %.6g [expr {$level + $share * ($target - $level)}]]
            }
        } elseif {$piece > 0 && !$quiet} {
            set first [expr {max($begin, $from)}]
            set stop [expr {min($end, $to)}]
            set cuts {}
            if {$stop > $first} {
                if {$first > $begin} { lappend cuts $first }
                set pieces [expr {max(1, int(ceil(($stop - $first) / $piece)))}]
                for {set k 1} {$k < $pieces} {incr k} {
                    lappend cuts [expr {$first + double($k) / $pieces * ($stop - $first)}]
                }
                if {$stop < $end} { lappend cuts $stop }
            }
            foreach cut $cuts {
                set share [expr {($cut - $begin) / $full}]
                lappend points [si [expr {$cut * 1e-9}] "" $digits] \
                    [format %.6g [expr {$level + $share * ($target - $level)}]]
            }
        }
        set level $target
        lappend points [si [expr {$end * 1e-9}] "" $digits] $level
        set last $end
    }
    return "v$name $node 0 pwl([join $points " "])"
}

# Title, models, supplies and the cell
proc deck::head {title corner cell netlist ports ties options} {
    set vdd [dict get $corner vdd]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list "* $title" \
        ".lib \"$models\" mos_[dict get $corner process]" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".options $options" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0"]
    set nodes {}
    foreach port $ports {
        if {$port in {VDD VSS}} {
            lappend nodes [string tolower $port]
        } elseif {[dict exists $ties $port]} {
            lappend nodes [expr {[dict get $ties $port] ? "vdd" : "vss"}]
        } else {
            lappend nodes [string tolower $port]
        }
    }
    lappend lines "x1 [join $nodes " "] $cell"
    return $lines
}

# Time of a crossing after a start, in ns
proc deck::when {name node level edge start} {
    return ".meas tran $name when v($node)=[format %.6g $level] $edge=1 td=[si [expr {$start * 1e-9}] ""]"
}

proc deck::level {name node time} {
    return ".meas tran $name find v($node) at=[si [expr {$time * 1e-9}] ""]"
}

proc deck::charge {name source from to} {
    return ".meas tran $name integ i($source) from=[si [expr {$from * 1e-9}] ""] to=[si [expr {$to * 1e-9}] ""]"
}

proc deck::average {name source from to} {
    return ".meas tran $name avg i($source) from=[si [expr {$from * 1e-9}] ""] to=[si [expr {$to * 1e-9}] ""]"
}

proc deck::tran {stop step {longest ""}} {
    if {$longest eq ""} { set longest [expr {20 * $step}] }
    return ".tran [si [expr {$step * 1e-9}] ""] [si [expr {$stop * 1e-9}] ""] 0 [si [expr {$longest * 1e-9}] ""]"
}
