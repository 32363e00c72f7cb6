# ovela_ddsaff_1: data-dependent sense-amplifier flip-flop with a NAND SR latch

cell ovela_ddsaff_1 32
set height $ovela::height
set width $ovela::width

# device widths, in um (the schematic's)
set small 0.30
set pinv 0.64
set pnor 0.80
set pgate 0.64
set ninv 0.42
set ns 0.80
set ncross 0.60
set pcross 0.30
set pre 0.30

# Metal1 levels of the contact rows
set nc 0.70
set pc 3.13

# Metal2 and Metal3 tracks
set bar 2.30
set h1track 1.72
set n1track 1.30
set ztrack 0.65
set qbitrack 2.80
set strack 1.74
set rtrack 1.22
set dtrack 2.25
set qitrack 3.25
set keep 2.78

# ---------------------------------------------------------------- devices

# Left to right: the half-latch and input inverters, the gating of N1, the
# sense amplifier, the gating of N2 with its half-latch inverter, the latch and
# the buffers. Each gating block's clocked PMOS and half-latch foot sit beside
# a tail finger and its precharge device, so four clocked gates share one poly
# bar on each side and the clock needs only a short Metal2 link between the
# bars. The long nets (S, R, D and QI) keep off that link on Metal3.

# half-latch inverter of N1 and the input inverter
strip n 0 [list {c H1} [list g N1 $small] {c VSS} [list g D $ninv] {c DB}]
strip p 0 [list {c H1} [list g N1 $small] {c VDD} [list g D $pinv] {c DB}]

# gating of N1: NOR pull-downs, NOR pull-up ending in its clocked PMOS
strip n 6 [list {c VSS} [list g DB $small] {c N1} [list g QI $small] {c VSS}]
strip p 6 [list {c VDD} [list g DB $pnor] {d} [list g QI $pgate] {d} [list g CLK $small] {c N1}]

# half-latch hold and foot of N1, the left tail finger, the S leg
strip n 12 [list {c N1} [list g H1 $small] {d} [list g CLK $small] {c VSS} [list g CLK $ns] {c Z} \
    [list g N1 $ns] {d} [list g R $ncross] {c S}]
# S keeper, precharge of S, cross-coupled PMOS of S
strip p 14 [list {c VDD} [list G QI 0.15] {c S} [list g CLK $pre] {c VDD} [list g R $pcross] {c S}]

# R leg, the right tail finger, half-latch foot and hold of N2
strip n 24 [list {c R} [list g S $ncross] {d} [list g N2 $ns] {c Z} [list g CLK $ns] {c VSS} \
    [list g CLK $small] {d} [list g H2 $small] {c N2}]
# cross-coupled PMOS of R, precharge of R, R keeper
strip p 24 [list {c R} [list g S $pcross] {c VDD} [list g CLK $pre] {c R} [list G QBI 0.15] {c VDD}]

# gating of N2: NOR pull-up starting with its clocked PMOS, half-latch inverter
strip p 34 [list {c N2} [list g CLK $small] {d} [list g QBI $pgate] {d} [list g D $pnor] {c VDD} \
    [list g N2 $small] {c H2}]
strip n 36 [list {c VSS} [list g QBI $small] {c N2} [list g D $small] {c VSS} [list g N2 $small] {c H2}]

# NAND latch and output buffers
set latch [latch 44]

# ---------------------------------------------------------------- supplies

foreach slot {2 6 10 16 30 36 40} { wire [list [x $slot] $nc [x $slot] 0] }
foreach slot {2 6 14 20 26 32 40} { wire [list [x $slot] $pc [x $slot] $height] }

# ---------------------------------------------------------------- shared gate columns

foreach slot {1 3 7 9 21 25 37 39 41} { column $slot 1.0 2.9 }

# ---------------------------------------------------------------- clock

# left bar: the clocked PMOS of N1's pull-up, the foot, the left tail finger,
# the precharge of S; right bar likewise. Each bar's contact takes Via1 up to
# the Metal2 link between them, which is the pin.
foreach {first last} {11 19 27 35} {
    rect poly [expr {[x $first] - 0.065}] [expr {$bar - 0.075}] [expr {[x $last] + 0.065}] [expr {$bar + 0.075}]
}
foreach slot {11 19 27 35} { column $slot $bar 2.9 }
foreach slot {15 17 29 31} { column $slot 1.0 $bar }
foreach slot {14 32} {
    polycontact [x $slot] $bar horizontal
    via [x $slot] $bar horizontal
    landing [x $slot] $bar horizontal
}
# fill the notches between each contact's pad and the clocked column beside it
rect poly [expr {[x 14] - 0.15}] [expr {$bar - 0.15}] [expr {[x 15] + 0.065}] [expr {$bar + 0.15}]
rect poly [expr {[x 31] - 0.065}] [expr {$bar - 0.15}] [expr {[x 32] + 0.15}] [expr {$bar + 0.15}]
path m2 0.20 [list [x 14] $bar [x 32] $bar]

# ---------------------------------------------------------------- N1 and H1

# H1: inverter output down column 0, over Metal2 to the hold gate of column 13
wire [list [x 0] $nc [x 0] $pc]
set offset [expr {[x 13] + 0.11}]
column 13 1.0 1.45
polycontact $offset 1.45 vertical
rect m1 [expr {$offset - 0.105}] 1.32 [expr {$offset + 0.105}] [expr {$h1track + 0.145}]
via [x 0] 2.10
via $offset $h1track
path m2 0.20 [list [x 0] 2.10 [x 0] $h1track $offset $h1track]
rect m2 [expr {[x 0] - 0.145}] [expr {$h1track - 0.10}] [expr {[x 0] + 0.145}] 2.20

# N1: pull-down, hold and clocked pull-up joined on Metal1; over Metal2 to the
# inverter gate of column 1 and the S leg of column 19
set run 1.20
wire [list [x 8] $nc [x 8] $run [x 12] $run]
wire [list [x 12] $nc [x 12] $pc]
set offset [expr {[x 1] + 0.11}]
polycontact $offset $n1track vertical
via $offset $n1track
landing $offset $n1track
via [x 10] $n1track horizontal
set leg [expr {[x 19] + 0.11}]
column 19 1.0 1.62
polycontact $leg 1.62 vertical
rect m1 [expr {$leg - 0.105}] [expr {$n1track - 0.145}] [expr {$leg + 0.105}] 1.75
via $leg $n1track
path m2 0.20 [list $offset $n1track $leg $n1track]

# DB: inverter output down column 4, on to the NOR gate of column 7
wire [list [x 4] 0.82 [x 4] 2.79]
wire [list [x 4] 2.00 [x 7] 2.00]
polycontact [x 7] 2.00 horizontal

# ---------------------------------------------------------------- N2 and H2, mirrored

wire [list [x 42] $nc [x 42] $pc]
set offset [expr {[x 33] - 0.11}]
column 33 1.0 1.45
polycontact $offset 1.45 vertical
rect m1 [expr {$offset - 0.105}] 1.32 [expr {$offset + 0.105}] [expr {$h1track + 0.145}]
via [x 42] 2.10
via $offset $h1track
path m2 0.20 [list $offset $h1track [x 42] $h1track [x 42] 2.10]
rect m2 [expr {[x 42] - 0.145}] [expr {$h1track - 0.10}] [expr {[x 42] + 0.145}] 2.20

wire [list [x 38] $nc [x 38] $run [x 34] $run]
wire [list [x 34] $nc [x 34] $pc]
set offset [expr {[x 41] - 0.11}]
polycontact $offset $n1track vertical
via $offset $n1track
landing $offset $n1track
via [x 36] $n1track horizontal
set leg [expr {[x 27] - 0.11}]
column 27 1.0 1.62
polycontact $leg 1.62 vertical
rect m1 [expr {$leg - 0.105}] [expr {$n1track - 0.145}] [expr {$leg + 0.105}] 1.75
via $leg $n1track
path m2 0.20 [list $leg $n1track $offset $n1track]

# ---------------------------------------------------------------- sense amplifier

# S and R: full columns 22 and 24; the precharge drains join them along 2.40
wire [list [x 22] 0.73 [x 22] 3.26]
wire [list [x 24] 0.73 [x 24] 3.26]
wire [list [x 18] $pc [x 18] 2.40 [x 22] 2.40]
wire [list [x 28] $pc [x 28] 2.40 [x 24] 2.40]

# cross-coupled gates, each fed on poly from the other node's column
set offset [expr {[x 22] + 0.14}]
path poly 0.13 [list $offset 1.70 [x 25] 1.70]
polycontact $offset 1.70 vertical
set offset [expr {[x 24] - 0.14}]
path poly 0.13 [list [x 21] 2.25 $offset 2.25]
polycontact $offset 2.25 vertical

# Z: the two tail drains over Metal2
foreach slot {18 28} { via [x $slot] $ztrack }
path m2 0.20 [list [x 18] $ztrack [x 28] $ztrack]

# keepers: gates brought down to contacts above the bars
foreach slot {16 30} {
    rect poly [expr {[x $slot] - 0.15}] $keep [expr {[x $slot] + 0.15}] 2.96
    polycontact [x $slot] $keep vertical
}

# ---------------------------------------------------------------- long nets

# S and R to the latch over Metal3, clear of the clock link
lassign [dict get $latch s] sx sy
stack [x 22] $strack
stack $sx $sy
path m3 0.20 [list [x 22] $strack $sx $strack $sx $sy]
lassign [dict get $latch r] rx ry
stack [x 24] $rtrack
stack $rx $ry
path m3 0.20 [list [x 24] $rtrack $rx $rtrack $rx $ry]

# D: the pin beside the inverter gate, over Metal3 to the NOR gate of column 39
set offset [expr {[x 3] - 0.11}]
polycontact $offset 2.00 vertical
rect m1 [expr {$offset - 0.105}] 1.87 [expr {$offset + 0.105}] 2.475
stack $offset $dtrack flat
# the pin is a Metal2 strip up from the stack: the stack's own Via1 fills the
# Metal1 under the gate contact, so a router's Via1 would have no room there
rect m2 [expr {$offset - 0.145}] [expr {$dtrack - 0.145}] [expr {$offset + 0.145}] 3.30
polycontact [x 39] $dtrack horizontal
stack [x 39] $dtrack flat
path m3 0.20 [list $offset $dtrack [x 39] $dtrack]

# QI: NOR gate of column 9, S keeper, latch and the Q_N buffer, over Metal3 along the top.
# Metal3 keeps 0.43 um from the top and bottom edges, clear of the power grid's via
# stacks on the rails, which the flow does not keep from a cell's obstructions.
polycontact [x 9] 2.25 vertical
rect m1 [expr {[x 9] - 0.08}] 2.12 [expr {[x 9] + 0.08}] 2.72
lassign [dict get $latch qi] latchx latchy bufferx buffery
foreach {x y shape} [list [x 9] 2.72 tall [x 16] $keep flat $latchx $latchy flat $bufferx $buffery flat] {
    stack $x $y $shape
    path m3 0.20 [list $x $y $x $qitrack]
}
path m3 0.20 [list [x 9] $qitrack $bufferx $qitrack]

# QBI: R keeper, NOR gate of column 37 and latch, over Metal2 along the top
polycontact [x 37] 2.25 vertical
rect m1 [expr {[x 37] - 0.105}] 2.12 [expr {[x 37] + 0.105}] [expr {$qbitrack + 0.145}]
foreach x [list [x 30] [x 37] [dict get $latch qbi]] { via $x $qbitrack }
rect m1 [expr {[x 30] - 0.105}] 2.50 [expr {[x 30] + 0.105}] [expr {$qbitrack + 0.145}]
path m2 0.20 [list [x 30] $qbitrack [dict get $latch qbi] $qbitrack]

# ---------------------------------------------------------------- pins and labels

pin Q output signal {*}[dict get $latch q]
pin Q_N output signal {*}[dict get $latch q_n]
pin CLK input clock [x 14] [expr {$bar - 0.10}] [x 32] [expr {$bar + 0.10}] m2
pin D input signal [expr {[x 3] - 0.255}] 2.40 [expr {[x 3] + 0.035}] 3.30 m2
pin VDD inout power 0 [expr {$height - $ovela::rail / 2}] $width [expr {$height + $ovela::rail / 2}]
pin VSS inout ground 0 [expr {-$ovela::rail / 2}] $width [expr {$ovela::rail / 2}]

netlabel S [x 22] 1.20
netlabel R [x 24] 1.20
netlabel N1 [x 12] 2.60
netlabel N2 [x 34] 2.60
