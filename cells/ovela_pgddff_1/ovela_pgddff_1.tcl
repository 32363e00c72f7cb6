# ovela_pgddff_1: pulse-clocked data-dependent sense-amplifier flip-flop with a NAND SR latch

cell ovela_pgddff_1 23
set height $ovela::height
set width $ovela::width

# device widths, in um (the schematic's)
set small 0.30
set pinv 0.64
set pnor 0.64
set ninv 0.42
set ns 0.80
set ncross 0.60
set pcross 0.30
set pre 0.30

# Metal1 levels of the contact rows
set nc 0.70
set pc 3.13

# Metal1, Metal2 and Metal3 tracks
set bar 2.30
set link 2.72
set run 1.10
set gates 1.62
set ztrack 0.65
set qbitrack 2.80
set strack 1.74
set rtrack 1.22
set dtrack 2.25
set qitrack 3.25

# ---------------------------------------------------------------- devices

# Left to right: the input inverter and the gating of N1, the sense amplifier
# with its tail in two fingers, the gating of N2, the latch and the buffers.
# The sense amplifier mirrors about slot 13, and each side's precharge PMOS
# sits over the leg beside its tail finger, so P needs a short poly bar on each
# side and one Metal2 link between them.

strip n 0 [list {c DB} [list g D $ninv] {c VSS} [list g DB $small] {c N1} [list g QI $small] {c VSS} \
    [list g P $ns] {c Z} [list g N1 $ns] {d} [list g R $ncross] {c S}]
strip p 0 [list {c DB} [list g D $pinv] {c VDD} [list g DB $pnor] {d} [list g QI $pnor] {c N1}]
strip p 8 [list {c S} [list g P $pre] {c VDD} [list g R $pcross] {c S}]

strip n 14 [list {c R} [list g S $ncross] {d} [list g N2 $ns] {c Z} [list g P $ns] {c VSS} \
    [list g D $small] {c N2} [list g QBI $small] {c VSS}]
strip p 14 [list {c R} [list g S $pcross] {c VDD} [list g P $pre] {c R}]
strip p 20 [list {c N2} [list g D $pnor] {d} [list g QBI $pnor] {c VDD}]

# NAND latch and output buffers
set latch [latch 26]

# ---------------------------------------------------------------- supplies

foreach slot {2 6 20 24} { wire [list [x $slot] $nc [x $slot] 0] }
foreach slot {2 10 16 24} { wire [list [x $slot] $pc [x $slot] $height] }

# ---------------------------------------------------------------- shared gate columns

foreach slot {1 3 5 11 15 21 23} { column $slot 1.0 2.9 }

# ---------------------------------------------------------------- pulse clock

# each bar joins a tail finger to the precharge PMOS over the next leg; the
# contact between them takes Via1 up to the Metal2 link, which is the pin
foreach {first last} {7 9 17 19} {
    rect poly [expr {[x $first] - 0.065}] [expr {$bar - 0.15}] [expr {[x $last] + 0.065}] [expr {$bar + 0.15}]
}
foreach slot {7 19} { column $slot 1.0 $bar }
foreach slot {9 17} { column $slot $bar 2.9 }
foreach slot {8 18} {
    polycontact [x $slot] $bar horizontal
    via [x $slot] $bar horizontal
    landing [x $slot] $bar horizontal
}
path m2 0.20 [list [x 8] $bar [x 18] $bar]

# ---------------------------------------------------------------- input inverter and N1

# DB: inverter output down column 0, over to the NOR gate of column 3
wire [list [x 0] 0.82 [x 0] $pc]
wire [list [x 0] 1.60 [x 3] 1.60]
polycontact [x 3] 1.60 horizontal

# N1: pull-down of column 4 and pull-up of column 6, on to the leg of column 9
wire [list [x 4] $nc [x 4] $run [x 6] $run [x 6] $pc]
set offset [expr {[x 9] + 0.11}]
column 9 1.0 $gates
polycontact $offset $gates vertical
wire [list [x 6] $gates $offset $gates]

# ---------------------------------------------------------------- N2, mirrored

wire [list [x 22] $nc [x 22] $run [x 20] $run [x 20] $pc]
set offset [expr {[x 17] - 0.11}]
column 17 1.0 $gates
polycontact $offset $gates vertical
wire [list $offset $gates [x 20] $gates]

# ---------------------------------------------------------------- sense amplifier

# S and R: full columns 12 and 14; the outer precharge drains join them above the bars
wire [list [x 12] 0.87 [x 12] 3.26]
wire [list [x 14] 0.87 [x 14] 3.26]
wire [list [x 8] $pc [x 8] $link [x 12] $link]
wire [list [x 18] $pc [x 18] $link [x 14] $link]

# cross-coupled gates, each fed on poly from the other node's column
set offset [expr {[x 12] + 0.14}]
path poly 0.13 [list $offset 1.70 [x 15] 1.70]
polycontact $offset 1.70 vertical
set offset [expr {[x 14] - 0.14}]
path poly 0.13 [list [x 11] 2.25 $offset 2.25]
polycontact $offset 2.25 vertical

# Z: the two tail drains over Metal2
foreach slot {8 18} { via [x $slot] $ztrack }
path m2 0.20 [list [x 8] $ztrack [x 18] $ztrack]

# ---------------------------------------------------------------- long nets

# S and R to the latch over Metal3, clear of the pulse link
lassign [dict get $latch s] sx sy
stack [x 12] $strack
stack $sx $sy
path m3 0.20 [list [x 12] $strack $sx $strack $sx $sy]
lassign [dict get $latch r] rx ry
stack [x 14] $rtrack
stack $rx $ry
path m3 0.20 [list [x 14] $rtrack $rx $rtrack $rx $ry]

# D: the pin beside the inverter gate, over Metal3 to the NOR gate of column 21
set left [expr {[x 1] + 0.11}]
polycontact $left $dtrack vertical
stack $left $dtrack
# the pin is a Metal2 strip up from the stack: the stack's own Via1 fills the
# Metal1 under the gate contact, so a router's Via1 would have no room there
rect m2 [expr {$left - 0.145}] [expr {$dtrack - 0.145}] [expr {$left + 0.145}] 3.30
set right [expr {[x 21] + 0.11}]
polycontact $right $dtrack vertical
stack $right $dtrack
path m3 0.20 [list $left $dtrack $right $dtrack]

# QI: NOR gate of column 5, the latch and the Q_N buffer, over Metal3 along the top.
# Metal3 keeps 0.43 um from the top and bottom edges, clear of the power grid's via
# stacks on the rails, which the flow does not keep from a cell's obstructions.
set offset [expr {[x 5] - 0.11}]
polycontact $offset 2.40 vertical
lassign [dict get $latch qi] latchx latchy bufferx buffery
foreach {x y shape} [list $offset 2.72 tall $latchx $latchy flat $bufferx $buffery flat] {
    stack $x $y $shape
    path m3 0.20 [list $x $y $x $qitrack]
}
path m3 0.20 [list $offset $qitrack $bufferx $qitrack]

# QBI: NOR gate of column 23 and the latch, over Metal2 along the top
set offset [expr {[x 23] + 0.11}]
polycontact $offset $gates vertical
via $offset $gates
landing $offset $gates
path m2 0.20 [list $offset $gates $offset $qbitrack [dict get $latch qbi] $qbitrack]
via [dict get $latch qbi] $qbitrack

# ---------------------------------------------------------------- pins and labels

pin Q output signal {*}[dict get $latch q]
pin Q_N output signal {*}[dict get $latch q_n]
pin P input clock [x 8] [expr {$bar - 0.10}] [x 18] [expr {$bar + 0.10}] m2
pin D input signal [expr {$left - 0.145}] 2.40 [expr {$left + 0.145}] 3.30 m2
pin VDD inout power 0 [expr {$height - $ovela::rail / 2}] $width [expr {$height + $ovela::rail / 2}]
pin VSS inout ground 0 [expr {-$ovela::rail / 2}] $width [expr {$ovela::rail / 2}]

netlabel S [x 12] 1.20
netlabel R [x 14] 1.20
netlabel N1 [x 6] 2.00
netlabel N2 [x 20] 2.00
