# Ovela drawing procedures

namespace eval ovela {
    variable site 0.48
    variable height 3.78
    variable rail 0.44
    variable grid 0.005

    # diffusion slots along a row: a contact or a gate every half pitch
    variable pitch 0.255
    variable left 0.27

    # device rows: N diffusion grows up from its base, P diffusion down from its top
    variable nbase 0.55
    variable ptop 3.28
    variable wellbase 1.75

    # pSD band of the row: clear of N+ Activ below and of the NWell tie above
    variable psdband {1.86 3.60}

    # Metal1 tracks, bottom to top
    variable tracks {0.52 1.34 1.68 2.02 2.36}

    variable cell ""
    variable width 0
    variable pins {}
    variable metal {}
    variable metal2 {}
}

# Name errors the way a build log shows them
proc ovela::fail {message} {
    variable cell
    error "ovela: $cell: $message"
}

# Round a coordinate to the manufacturing grid
proc ovela::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ovela::um {value} {
    return "[format %.3f [snap $value]]um"
}

# Paint one rectangle given in microns
proc ovela::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {$layer eq "m1"} {
        variable metal
        lappend metal [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    }
    if {$layer eq "m2"} {
        variable metal2
        lappend metal2 [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    }
}

# Slot position along a row
proc ovela::x {slot} {
    variable left
    variable pitch
    return [snap [expr {$left + $slot * $pitch}]]
}

# Start a cell of a whole number of sites; the first slot lies first um from the left edge
proc ovela::cell {name sites {first 0.27}} {
    variable site
    variable height
    variable rail
    variable wellbase
    variable cell $name
    variable width
    variable left $first
    variable pins {}
    variable metal {}
    variable metal2 {}

    if {![string is integer -strict $sites] || $sites < 1} {
        fail "width of $sites sites is not a whole number of sites"
    }
    set width [snap [expr {$sites * $site}]]

    load $name
    select top cell
    erase *
    box 0 0 [um $width] [um $height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    # rails over their taps
    set half [expr {$rail / 2}]
    rect m1 0 -$half $width $half
    rect m1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    rect psd 0 -0.15 $width 0.15
    rect nsd 0 [expr {$height - 0.15}] $width [expr {$height + 0.15}]
    rect nwell -0.24 $wellbase [expr {$width + 0.24}] [expr {$height + 0.39}]

    # tap contacts at site centres, so neighbours and mirrors keep one pitch
    for {set column 0} {$column < $sites} {incr column} {
        set centre [expr {($column + 0.5) * $site}]
        rect psc [expr {$centre - 0.08}] -0.08 [expr {$centre + 0.08}] 0.08
        rect nsc [expr {$centre - 0.08}] [expr {$height - 0.08}] [expr {$centre + 0.08}] [expr {$height + 0.08}]
    }
    return $width
}

# One diffusion strip of a row, described from left to right.
# Items are "c NET" for a contacted region, "o NET" for one contacted only
# along its outer edge (to keep the channel clear), "d" for a plain shared region,
# "g NET WIDTH" for a gate and "G NET WIDTH" for a long gate over three slots
# (0.64 um long, for weak devices); the strip starts on slot first.
proc ovela::strip {kind first items} {
    variable nbase
    variable ptop
    variable pitch

    if {$kind ni {n p}} { fail "strip kind $kind is neither n nor p" }
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]

    # number the items from the first slot; a long gate takes three
    set slot $first
    set placed {}
    foreach item $items {
        lappend placed [list $slot {*}$item]
        incr slot [expr {[lindex $item 0] eq "G" ? 3 : 1}]
    }
    if {[lindex $placed 0 1] ni {c o} || [lindex $placed end 1] ni {c o}} {
        fail "strip at slot $first must start and end with a contact"
    }

    # each gate keeps its own width, each region the widest beside it. Where a
    # gate is narrower than its region, the region keeps the gate's width for
    # 0.07 um beyond the poly, so the step in the diffusion keeps its distance
    # from the gate (Gat.d), and its contacts sit within that narrower width.
    # A long gate is 0.58 um long, so a contact beside it keeps that distance
    # within its own landing.
    set count [llength $placed]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $placed $index] slot what net wide
        if {$what in {g G}} {
            if {$wide < 0.15} { fail "gate $net at slot $slot is narrower than 0.15 um" }
            if {$slot % 2 != 1} { fail "gate $net must sit on an odd slot, not $slot" }
            lassign [gateedges $what $slot] low high
            diffusion $kind $low $high $wide
            continue
        }
        if {$slot % 2 != 0} { fail "$what region must sit on an even slot, not $slot" }
        set centre [x $slot]
        set wide [regionwidth $placed $slot]
        set low [expr {$centre - 0.15}]
        set high [expr {$centre + 0.15}]
        set narrow $wide
        foreach side {-1 1} {
            set neighbour [expr {$index + $side}]
            if {$neighbour < 0 || $neighbour >= $count} continue
            lassign [lindex $placed $neighbour] other kindof othernet gate
            lassign [gateedges $kindof $other] left right
            set edge [expr {$side < 0 ? $right : $left}]
            if {$gate < $wide} {
                if {$kindof eq "g" && $what in {c o} && $gate < 0.30} {
                    fail "gate $othernet at slot $other is too narrow for the contacts beside it"
                }
                if {$kindof eq "g"} { set narrow [expr {min($narrow, $gate)}] }
                set step [expr {$edge - $side * 0.07}]
                diffusion $kind [expr {min($edge, $step)}] [expr {max($edge, $step)}] $gate
                set edge $step
            }
            if {$side < 0} { set low $edge } else { set high $edge }
        }
        diffusion $kind $low $high $wide
        if {$what eq "c"} {
            contacts $kind $slot [rows $kind $narrow]
        } elseif {$what eq "o"} {
            contacts $kind $slot [rows $kind 0.30]
        }
    }

    # gates over the diffusion
    foreach entry $placed {
        lassign $entry slot what net wide
        if {$what ni {g G}} continue
        set low [expr {$kind eq "n" ? $nbase : $ptop - $wide}]
        set high [expr {$kind eq "n" ? $nbase + $wide : $ptop}]
        lassign [gateedges $what $slot] left right
        rect poly $left [expr {$low - 0.18}] $right [expr {$high + 0.18}]
    }
    return $placed
}

# Left and right poly edges of a gate that starts on slot
proc ovela::gateedges {what slot} {
    if {$what eq "G"} {
        return [list [expr {[x $slot] - 0.035}] [expr {[x [expr {$slot + 2}]] + 0.035}]]
    }
    return [list [expr {[x $slot] - 0.065}] [expr {[x $slot] + 0.065}]]
}

# Diffusion of a row between x1 and x2, from its outer edge inwards by wide
proc ovela::diffusion {kind x1 x2 wide} {
    variable nbase
    variable ptop
    if {$kind eq "n"} {
        rect ndiff $x1 $nbase $x2 [expr {$nbase + $wide}]
    } else {
        rect pdiff $x1 [expr {$ptop - $wide}] $x2 $ptop
    }
}

# Widest gate beside the region on slot, at least a contact's landing
proc ovela::regionwidth {placed slot} {
    set wide 0.30
    foreach entry $placed {
        lassign $entry other what net gate
        set beside [expr {$what eq "g" && abs($other - $slot) == 1}]
        if {$what eq "G" && ($other - $slot == 1 || $slot - $other == 3)} { set beside 1 }
        if {$beside} { set wide [expr {max($wide, $gate)}] }
    }
    return $wide
}

# Contact rows of a region: from the channel side outwards, one every 0.34 um
proc ovela::rows {kind wide} {
    variable nbase
    variable ptop
    set count [expr {int(($wide - 0.30) / 0.34 + 1e-6) + 1}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        if {$kind eq "n"} {
            lappend rows [snap [expr {$nbase + $wide - 0.15 - 0.34 * $index}]]
        } else {
            lappend rows [snap [expr {$ptop - $wide + 0.15 + 0.34 * $index}]]
        }
    }
    return [lsort -real $rows]
}

# A column of diffusion contacts for a wide device, on slot at heights rows
proc ovela::contacts {kind slot rows} {
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set centre [x $slot]
    set low [expr {[lindex $rows 0] - 0.13}]
    set high [expr {[lindex $rows end] + 0.13}]
    rect m1 [expr {$centre - 0.08}] $low [expr {$centre + 0.08}] $high
    foreach row $rows {
        rect $contact [expr {$centre - 0.08}] [expr {$row - 0.08}] [expr {$centre + 0.08}] [expr {$row + 0.08}]
    }
}

# Poly contact centred at x y; its Metal1 is capped left and right, or above and below
proc ovela::polycontact {x y {caps horizontal}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$caps eq "horizontal"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } elseif {$caps eq "vertical"} {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    } else {
        fail "poly contact caps must be horizontal or vertical, not $caps"
    }
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via1 centred at x y; its Metal1 is capped above and below, or left and right
proc ovela::via {x y {caps vertical}} {
    if {$caps eq "vertical"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } elseif {$caps eq "horizontal"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    } else {
        fail "via caps must be horizontal or vertical, not $caps"
    }
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Manhattan path through points {x y x y ...} on layer, drawn width wide
proc ovela::path {layer wide points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        fail "path on $layer needs pairs of coordinates, got {$points}"
    }
    set half [expr {$wide / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} { fail "path segment ($x1 $y1) to ($x2 $y2) on $layer is not Manhattan" }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc ovela::wire {points} { path m1 0.16 $points }

# Poly jumper with a contact at each end, carrying a net under crossing Metal1
proc ovela::jumper {points} {
    path poly 0.13 $points
    polycontact [lindex $points 0] [lindex $points 1]
    polycontact [lindex $points end-1] [lindex $points end]
}

# Label a pin on its Metal1, or on its Metal2 where the last argument is m2.
# The box must lie on drawn metal of that layer everywhere, so the LEF pin covers only metal.
proc ovela::pin {name direction use x1 y1 x2 y2 {layer m1}} {
    variable pins
    variable metal
    variable metal2
    if {$x2 <= $x1 || $y2 <= $y1} { fail "pin $name has an empty box" }
    switch -- $layer {
        m1 { set shapes $metal; set title Metal1; set magic metal1 }
        m2 { set shapes $metal2; set title Metal2; set magic metal2 }
        default { fail "pin $name on layer $layer: pins are on m1 or m2" }
    }
    set open [list [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]]
    foreach shape $shapes {
        set open [uncovered $open $shape]
    }
    if {[llength $open] > 0} {
        set area 0.0
        foreach piece $open {
            lassign $piece a b c d
            set area [expr {$area + ($c - $a) * ($d - $b)}]
        }
        fail "pin $name misses its $title: [format %.4f $area] um2 of the label lies off the metal"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $magic
    port make [expr {[llength $pins] + 1}]
    port class $direction
    port use $use
    lappend pins $name
}

# Name an inner net at a point of its Metal1, so extraction and benches keep the name
proc ovela::netlabel {name x y} {
    set spot [list [snap $x] [snap $y] [snap $x] [snap $y]]
    variable metal
    set found 0
    foreach shape $metal {
        lassign $shape x1 y1 x2 y2
        if {$x1 <= [snap $x] && [snap $x] <= $x2 && $y1 <= [snap $y] && [snap $y] <= $y2} { set found 1 }
    }
    if {!$found} { fail "label $name at ($x $y) is not on Metal1" }
    box [um $x] [um $y] [um $x] [um $y]
    label $name c metal1
}

# Pieces of the rectangles in pieces that shape does not cover
proc ovela::uncovered {pieces shape} {
    lassign $shape sx1 sy1 sx2 sy2
    set left {}
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        if {$sx2 <= $x1 || $sx1 >= $x2 || $sy2 <= $y1 || $sy1 >= $y2} {
            lappend left $piece
            continue
        }
        if {$sx1 > $x1} { lappend left [list $x1 $y1 $sx1 $y2] }
        if {$sx2 < $x2} { lappend left [list $sx2 $y1 $x2 $y2] }
        set mx1 [expr {max($x1, $sx1)}]
        set mx2 [expr {min($x2, $sx2)}]
        if {$sy1 > $y1} { lappend left [list $mx1 $y1 $mx2 $sy1] }
        if {$sy2 < $y2} { lappend left [list $mx1 $sy2 $mx2 $y2] }
    }
    return $left
}

# Save the layout, its GDS and its LEF under the build folder
proc ovela::finish {build} {
    variable cell
    variable width
    variable psdband
    foreach folder {mag gds lef} { file mkdir [file join $build $folder] }
    select top cell
    cellname filepath $cell [file normalize [file join $build mag]]
    writeall force $cell
    # full-width pSD band for abutment; Magic drops this hint when the .mag is read back, so it is set just before gds write
    lassign $psdband low high
    property MASKHINTS_PSD "[um 0] [um $low] [um $width] [um $high]"
    gds write [file join $build gds $cell.gds]

    # keep poly out of the abstract, so pins and blockages are metal only
    set lef [file join $build lef $cell.lef]
    lef write $lef -nomaster -pinonly
    set handle [open $lef]
    set text [read $handle]
    close $handle
    set handle [open $lef w]
    puts -nonewline $handle "# $cell abstract, written by Magic from cells/$cell/$cell.tcl (make views)\n$text"
    close $handle
}

# Metal1 around a via, large enough for the minimum area
proc ovela::landing {x y {caps vertical}} {
    if {$caps eq "vertical"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
    } elseif {$caps eq "horizontal"} {
        rect m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
    } else {
        fail "landing caps must be horizontal or vertical, not $caps"
    }
}

# Via1 and Via2 stacked, from Metal1 to Metal3, with the minimum areas; the
# Metal2 pad lies along shape (tall or flat)
proc ovela::stack {x y {shape tall}} {
    via $x $y
    landing $x $y
    if {$shape eq "tall"} {
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    } elseif {$shape eq "flat"} {
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
    } else {
        fail "stack shape must be tall or flat, not $shape"
    }
    rect v2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# A gate column's poly across the channel, from y1 to y2
proc ovela::column {slot y1 y2} {
    rect poly [expr {[x $slot] - 0.065}] $y1 [expr {[x $slot] + 0.065}] $y2
}

# NAND SR latch and output buffers of the data-dependent cells, over the 15
# slots from first. S, R, QI and QBI are left for the cell to bring in; the
# result holds where: s (stack of S), r (stack of R), qi (the two stacks of
# QI, latch and Q_N buffer), qbi (the latch's QBI column) and the boxes of the
# Q and Q_N pins.
proc ovela::latch {first} {
    variable height
    variable nbase
    variable ptop
    set nlatch 0.80
    set platch 1.00
    set nout 0.74
    set pout 1.12
    set nc 0.70
    set pc 3.13
    set t1 1.0
    set cross 1.58
    set t3 2.06
    set output 1.70
    foreach slot {0 1 2 3 4 5 6 7 8 10 11 12 13 14} { set l($slot) [x [expr {$first + $slot}]] }

    # devices
    strip n $first [list {o QI} [list g S $nlatch] {d} [list g QBI $nlatch] {o VSS} [list g QI $nlatch] {d} [list g R $nlatch] {o QBI}]
    strip p $first [list {o VDD} [list g S $platch] {o QI} [list g QBI $platch] {o VDD} [list g QI $platch] {o QBI} [list g R $platch] {o VDD}]
    strip n [expr {$first + 10}] [list {c Q} [list g QBI $nout] {c VSS} [list g QI $nout] {c Q_N}]
    strip p [expr {$first + 10}] [list {c Q} [list g QBI $pout] {c VDD} [list g QI $pout] {c Q_N}]

    # supplies, gate columns and the latch's cross-over
    wire [list $l(4) $nc $l(4) 0]
    foreach slot {0 4 8} { wire [list $l($slot) $pc $l($slot) $height] }
    foreach slot {1 3 5 7 11 13} { column [expr {$first + $slot}] 1.0 2.8 }
    wire [list $l(0) $nc $l(0) $t1 $l(2) $t1 $l(2) $pc]
    wire [list $l(8) $nc $l(8) $cross $l(6) $cross $l(6) $pc]
    set offset [expr {$l(3) + 0.095}]
    rect poly $l(3) [expr {$cross - 0.15}] [expr {$offset + 0.15}] [expr {$cross + 0.15}]
    polycontact $offset $cross vertical
    wire [list $offset $cross $l(6) $cross]
    set offset [expr {$l(5) - 0.095}]
    rect poly [expr {$offset - 0.15}] [expr {$t3 - 0.15}] $l(5) [expr {$t3 + 0.15}]
    polycontact $offset $t3 vertical
    wire [list $l(2) $t3 $offset $t3]

    # S: contact set off its column, its stack on the free middle of the first slot
    set offset [expr {$l(1) - 0.095}]
    rect poly [expr {$offset - 0.15}] 1.65 $l(1) 1.95
    polycontact $offset 1.80 vertical

    # R: contact and landing off its column
    set offset [expr {$l(7) + 0.095}]
    rect poly $l(7) [expr {$t3 - 0.15}] [expr {$offset + 0.15}] [expr {$t3 + 0.15}]
    polycontact $offset $t3 vertical
    rect m1 [expr {$l(7) + 0.015}] [expr {$t3 - 0.145}] [expr {$l(7) + 0.22}] [expr {$t3 + 0.30}]

    # QBI to the Q buffer, on poly under the Q bar
    set offset [expr {$l(8) + 0.14}]
    polycontact $offset $cross vertical
    path poly 0.13 [list $offset $cross $l(11) $cross]
    rect m1 [expr {$l(8) - 0.105}] 1.15 [expr {$offset + 0.08}] [expr {$cross + 0.08}]

    # QI to the Q_N buffer: contact set off its column to clear the QBI gate
    set offset [expr {$l(13) - 0.095}]
    rect poly [expr {$offset - 0.15}] [expr {$output - 0.15}] $l(13) [expr {$output + 0.15}]
    polycontact $offset $output vertical
    rect m1 [expr {$l(12) - 0.105}] [expr {$output - 0.145}] [expr {$offset + 0.08}] [expr {$output + 0.145}]

    # buffered outputs and their supplies
    set nbuf [expr {$nbase + $nout - 0.49}]
    set pbuf [expr {$ptop - $pout + 0.15}]
    wire [list $l(12) $nbuf $l(12) 0]
    wire [list $l(12) $pbuf $l(12) $height]
    set bottom [expr {$nbuf - 0.13}]
    set top [expr {$pbuf + 0.68 + 0.13}]
    rect m1 [expr {$l(10) - 0.08}] $bottom [expr {$l(10) + 0.08}] $top
    rect m1 [expr {$l(14) - 0.08}] $bottom [expr {$l(14) + 0.08}] $top

    return [dict create \
        s [list $l(0) 1.70] \
        r [list [expr {$l(7) + 0.115}] [expr {$t3 + 0.05}]] \
        qi [list $l(2) 2.30 $l(12) $output] \
        qbi $l(6) \
        q [list [expr {$l(10) - 0.08}] $bottom [expr {$l(10) + 0.08}] $top] \
        q_n [list [expr {$l(14) - 0.08}] $bottom [expr {$l(14) + 0.08}] $top]]
}
