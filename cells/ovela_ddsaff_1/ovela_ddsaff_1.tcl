# ovela_ddsaff_1: data-dependent sense-amplifier flip-flop with a NAND SR latch

# The slots start 15 nm further left than in the other cells, so the diffusion
# of the last column keeps 0.105 um from the right edge, as the first does from the left.
cell ovela_ddsaff_1 34 0.255
set height $ovela::height
set width $ovela::width
set rail $ovela::rail

set n 0.55
set p 0.64
set ns 0.80
set nlatch 0.80
set platch 1.00
set small 0.30
set nout 0.74
set pout 1.12

# Metal1 around a via, large enough for the minimum area
proc landing {x y {caps vertical}} {
    if {$caps eq "vertical"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
    } else {
        rect m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
    }
}

# Via1 and Via2 stacked, from Metal1 to Metal3, with the minimum areas
proc stack {x y {shape wide}} {
    via $x $y
    landing $x $y
    switch $shape {
        wide { lassign {0.25 0.145 0.25 0.145} dx dy mx my }
        tall { lassign {0.145 0.25 0.145 0.25} dx dy mx my }
        flat { lassign {0.375 0.10 0.145 0.10} dx dy mx my }
    }
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect v2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect m3 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
}

# contact rows and Metal1 tracks of the gating groups
set nlow 0.70
set plow 2.79
set phigh 3.13
set run 1.20

# gating for N1: input inverter, NOR pull-downs and pull-ups, half-latch foot
strip n 0 [list {c DB} [list g D 0.42] {c VSS} [list g DB $small] {c N1} [list g QI $small] {c VSS} \
    [list g CLK $small] {d} [list g H1 $small] {c N1}]
strip p 0 [list {c DB} [list g D $p] {c VDD} [list g DB $p] {d} [list g QI $small] {d} [list g CLK $p] {c N1}]

# half-latch inverters of N1 and N2
strip n 12 [list {c H1} [list g N1 $small] {c VSS} [list g N2 $small] {c H2}]
strip p 12 [list {c H1} [list g N1 $small] {c VDD} [list g N2 $small] {c H2}]

# gating for N2: half-latch foot, NOR pull-downs and pull-ups
strip n 18 [list {c N2} [list g H2 $small] {d} [list g CLK $small] {c VSS} [list g QBI $small] {c N2} \
    [list g D $small] {c VSS}]
strip p 20 [list {c N2} [list g CLK $p] {d} [list g QBI $small] {d} [list g D $p] {c VDD} \
    [list G QI 0.15] {c S} [list g CLK $p] {c VDD}]

# run shared gate columns across the channel
foreach slot {1 3 5 7 13 15 21 23 25} {
    rect poly [expr {[x $slot] - 0.065}] 1.0 [expr {[x $slot] + 0.065}] 2.85
}

# supplies
foreach slot {2 6 14 22 26} { wire [list [x $slot] $nlow [x $slot] 0] }
foreach slot {2 14 26} { wire [list [x $slot] $phigh [x $slot] $height] }

# D: contact beside the inverter gate, the pin above it
set offset [expr {[x 1] + 0.095}]
rect poly [x 1] 1.25 [expr {$offset + 0.15}] 1.55
polycontact $offset 1.40 vertical
rect m1 [expr {$offset - 0.08}] 1.05 [expr {$offset + 0.08}] 1.85

# DB: inverter output down column 0, over to the NOR gate above the D pin
wire [list [x 0] 0.82 [x 0] $plow]
set offset [expr {[x 3] - 0.095}]
rect poly [expr {$offset - 0.15}] 2.15 [x 3] 2.45
polycontact $offset 2.30 vertical
wire [list [x 0] 2.30 $offset 2.30]

# N1: pull-downs, pull-up and foot joined along the run
wire [list [x 4] $nlow [x 4] $run [x 10] $run]
wire [list [x 10] $nlow [x 10] $run]
wire [list [x 8] $phigh [x 8] $run]

# H1: inverter output down column 12, back to the foot gate
wire [list [x 12] $nlow [x 12] $phigh]
set offset [expr {[x 9] + 0.095}]
rect poly [expr {[x 9] - 0.065}] 1.0 [expr {[x 9] + 0.065}] 1.98
rect poly [x 9] 1.83 [expr {$offset + 0.15}] 2.13
polycontact $offset 1.98 vertical
wire [list [x 12] 1.98 $offset 1.98]

# N2: pull-downs, pull-up and foot joined along the run
wire [list [x 18] $nlow [x 18] $run [x 24] $run]
wire [list [x 24] $nlow [x 24] $run]
wire [list [x 20] $phigh [x 20] $run]

# H2: inverter output down column 16, back to the foot gate, above the N2 via
wire [list [x 16] $nlow [x 16] $phigh]
set offset [expr {[x 19] - 0.095}]
rect poly [expr {[x 19] - 0.065}] 1.0 [expr {[x 19] + 0.065}] 1.90
rect poly [expr {$offset - 0.15}] 1.75 [x 19] 2.05
polycontact $offset 1.90 vertical
wire [list [x 16] 1.90 $offset 1.90]

# sense amplifier: tail fingers at either end under the precharge devices, input legs, cross-coupled pair
strip n 30 [list {o VSS} [list g CLK $ns] {o Z} [list g N1 $ns] {d} [list g R $ns] {o S}]
strip n 38 [list {o R} [list g S $ns] {d} [list g N2 $ns] {o Z} [list g CLK $ns] {o VSS}]
strip p 34 [list {c VDD} [list g R $p] {c S}]
strip p 38 [list {c R} [list g S $p] {c VDD}]
strip p 42 [list {c VDD} [list g CLK $p] {c R} [list G QBI 0.15] {o VDD} [list g S $platch] {o QI} \
    [list g QBI $platch] {o VDD} [list g QI $platch] {o QBI} [list g R $platch] {o VDD}]


# sense amplifier supplies
foreach slot {30 44} { wire [list [x $slot] $nlow [x $slot] 0] }
foreach slot {32 34 40 42} { wire [list [x $slot] $phigh [x $slot] $height] }

# S and R: columns 36 and 38, the precharge drains joined along the top of the channel
set top2 2.40
wire [list [x 36] $nlow [x 36] $phigh]
wire [list [x 38] $nlow [x 38] $phigh]
wire [list [x 30] $plow [x 30] $top2 [x 36] $top2]
wire [list [x 44] $plow [x 44] $top2 [x 38] $top2]

# cross-coupled gates: each fed on poly from the other node's column
foreach slot {31 35 39 43} {
    rect poly [expr {[x $slot] - 0.065}] 1.5 [expr {[x $slot] + 0.065}] 2.5
}
set offset [expr {[x 36] + 0.14}]
path poly 0.13 [list $offset 1.70 [x 39] 1.70]
polycontact $offset 1.70 vertical
set offset [expr {[x 38] - 0.14}]
path poly 0.13 [list [x 35] 2.25 $offset 2.25]
polycontact $offset 2.25 vertical

# Z: tail drains joined under the row on Metal2
foreach slot {32 42} {
    via [x $slot] $nlow
    landing [x $slot] $nlow
}
path m2 0.20 [list [x 32] $nlow [x 42] $nlow]

# input legs N1 and N2, and the tail fingers on CLK
foreach slot {33 41} {
    rect poly [expr {[x $slot] - 0.065}] 1.4 [expr {[x $slot] + 0.065}] 1.62
    polycontact [x $slot] 1.62 horizontal
}
foreach slot {31 43} { polycontact [x $slot] 1.98 horizontal }

# keepers: gates brought down to contacts where no device lies, the one of QI
# above the channel and the one of QBI below it
set keep 2.60
rect poly [expr {[x 28] - 0.065}] $keep [expr {[x 28] + 0.065}] 2.95
polycontact [x 28] $keep vertical
rect poly [expr {[x 46] - 0.065}] $nlow [expr {[x 46] + 0.065}] 2.95
polycontact [x 46] $nlow vertical

# latch and buffers
strip n 48 [list {o QI} [list g S $nlatch] {d} [list g QBI $nlatch] {o VSS} [list g QI $nlatch] {d} [list g R $nlatch] {o QBI}]
strip n 58 [list {c Q} [list g QBI $nout] {c VSS} [list g QI $nout] {c Q_N}]
strip p 58 [list {c Q} [list g QBI $pout] {c VDD} [list g QI $pout] {c Q_N}]

# latch: QI and QBI cross over with contacts set off their columns; the latch
# devices are wider than in ovela_saff_1 because QI and QBI also drive the gating
# NORs and the keepers, so their contacts sit along the outer edges
set nc $nlow
set t1 1.0
set cross 1.58
set t3 2.06
wire [list [x 52] $nc [x 52] 0]
foreach slot {48 52 56} { wire [list [x $slot] $phigh [x $slot] $height] }
foreach slot {49 51 53 55 59 61} {
    rect poly [expr {[x $slot] - 0.065}] 1.0 [expr {[x $slot] + 0.065}] 2.8
}
wire [list [x 48] $nc [x 48] $t1 [x 50] $t1 [x 50] $phigh]
wire [list [x 56] $nc [x 56] $cross [x 54] $cross [x 54] $phigh]
set offset [expr {[x 51] + 0.095}]
rect poly [x 51] [expr {$cross - 0.15}] [expr {$offset + 0.15}] [expr {$cross + 0.15}]
polycontact $offset $cross vertical
wire [list $offset $cross [x 54] $cross]
set offset [expr {[x 53] - 0.095}]
rect poly [expr {$offset - 0.15}] [expr {$t3 - 0.15}] [x 53] [expr {$t3 + 0.15}]
polycontact $offset $t3 vertical
wire [list [x 50] $t3 $offset $t3]

# S on to the latch: contact set off column 49, its Metal1 reaching left over the free column 48
set offset [expr {[x 49] - 0.095}]
rect poly [expr {$offset - 0.15}] 1.75 [x 49] 2.05
polycontact $offset 1.90 vertical
rect m1 [expr {[x 47] - 0.045}] 1.77 [expr {$offset + 0.08}] 2.03

# R on to the latch: contact and landing off column 55
set offset [expr {[x 55] + 0.095}]
rect poly [x 55] [expr {$t3 - 0.15}] [expr {$offset + 0.15}] [expr {$t3 + 0.15}]
polycontact $offset $t3 vertical
set landing [expr {[x 55] + 0.115}]
rect m1 [expr {[x 55] + 0.015}] [expr {$t3 - 0.145}] [expr {[x 55] + 0.22}] [expr {$t3 + 0.30}]

# QBI to the Q buffer, on poly under the Q bar
set offset [expr {[x 56] + 0.14}]
polycontact $offset $cross vertical
path poly 0.13 [list $offset $cross [x 59] $cross]
rect m1 [expr {[x 56] - 0.105}] 1.15 [expr {$offset + 0.08}] [expr {$cross + 0.08}]

# QI to the Q_N buffer: contact set off column 61 to clear the QBI gate
set output 1.70
set offset [expr {[x 61] - 0.095}]
rect poly [expr {$offset - 0.15}] [expr {$output - 0.15}] [x 61] [expr {$output + 0.15}]
polycontact $offset $output vertical
rect m1 [expr {[x 60] - 0.105}] [expr {$output - 0.145}] [expr {$offset + 0.08}] [expr {$output + 0.145}]

# buffered outputs and their supplies
set nbuf [expr {$ovela::nbase + $nout - 0.49}]
set pbuf [expr {$ovela::ptop - $pout + 0.15}]
wire [list [x 60] $nbuf [x 60] 0]
wire [list [x 60] $pbuf [x 60] $height]
set bottom [expr {$nbuf - 0.13}]
set top [expr {$pbuf + 0.68 + 0.13}]
rect m1 [expr {[x 58] - 0.08}] $bottom [expr {[x 58] + 0.08}] $top
rect m1 [expr {[x 62] - 0.08}] $bottom [expr {[x 62] + 0.08}] $top

# Metal2 tracks of the long nets, bottom to top, and Metal3 for the latch outputs
set low 1.16
set mid 1.57
set high 1.98
set clock 2.39
set upper 2.80
set over 3.21

# N1 from the pull-downs' run to the inverter gate and the sense amplifier leg
set offset [expr {[x 11] - 0.095}]
wire [list [x 10] $run $offset $run]
polycontact $offset $run vertical
path poly 0.13 [list $offset $run [x 13] $run]
via [x 9] $run horizontal
rect m1 [expr {[x 8] - 0.08}] 1.055 [expr {[x 10] + 0.08}] 1.345
via [x 33] $mid horizontal
landing [x 33] $mid horizontal
path m2 0.20 [list [x 9] $run [x 9] $mid [x 33] $mid]
rect m2 [expr {[x 9] - 0.145}] $run [expr {[x 9] + 0.145}] $mid

# N2 likewise, under it
set offset [expr {[x 17] + 0.095}]
wire [list [x 18] $run $offset $run]
polycontact $offset $run vertical
path poly 0.13 [list [x 15] $run $offset $run]
via [x 20] $low
via [x 41] $mid horizontal
landing [x 41] $mid horizontal
path m2 0.20 [list [x 20] $low [x 41] $low [x 41] $mid]

# D from the pin to the NOR gate of N2
set offset [expr {[x 25] - 0.095}]
rect poly [expr {$offset - 0.15}] [expr {$clock - 0.15}] [x 25] [expr {$clock + 0.15}]
polycontact $offset $clock vertical
via [expr {[x 1] + 0.12}] 1.85
via [expr {[x 25] - 0.12}] $clock
landing [expr {[x 25] - 0.12}] $clock
path m2 0.20 [list [expr {[x 1] + 0.12}] 1.85 [expr {[x 1] + 0.12}] $clock [expr {[x 25] - 0.12}] $clock]

# CLK: the pin over the first NOR gate, the second NOR gate and both ends of the sense amplifier
set offset [expr {[x 7] - 0.095}]
rect poly [expr {$offset - 0.15}] [expr {$clock - 0.15}] [x 7] [expr {$clock + 0.15}]
polycontact $offset $clock vertical
rect m1 [expr {$offset - 0.08}] 1.50 [expr {$offset + 0.08}] 2.45
via [expr {[x 7] - 0.12}] $high
set offset [expr {[x 21] + 0.095}]
rect poly [x 21] 1.55 [expr {$offset + 0.15}] 1.85
polycontact $offset 1.70 vertical
wire [list $offset 1.70 $offset $high]
via [expr {[x 21] + 0.12}] $high
rect m1 [expr {[x 21] + 0.015}] 1.62 [expr {[x 21] + 0.225}] 2.125
foreach slot {31 43} {
    via [x $slot] $high horizontal
    landing [x $slot] $high horizontal
}
path m2 0.20 [list [expr {[x 7] - 0.12}] $high [x 43] $high]

# S and R to the latch
via [x 36] $upper
rect m1 [expr {[x 36] - 0.105}] $top2 [expr {[x 36] + 0.105}] $upper
via [expr {[x 47] + 0.10}] 1.90 horizontal
path m2 0.20 [list [x 36] $upper [expr {[x 47] + 0.10}] $upper [expr {[x 47] + 0.10}] 1.90]
via [x 38] $over
via $landing $t3
path m2 0.20 [list [x 38] $over $landing $over $landing $t3]

# QI: NOR gate of N1, keeper, latch and the Q_N buffer, over Metal3. Metal3
# keeps 0.43 um from the top and bottom edges, clear of the power grid's via
# stacks on the rails, which the flow does not keep from a cell's obstructions.
set qi 3.25
polycontact [x 5] 1.62 horizontal
wire [list [x 5] 1.62 [x 5] 2.95]
foreach {slot y shape} [list 5 2.95 tall 28 $keep wide 50 2.45 wide 60 $output wide] {
    stack [x $slot] $y $shape
    path m3 0.29 [list [x $slot] $y [x $slot] $qi]
}
path m3 0.20 [list [x 5] $qi [x 60] $qi]
rect m1 [expr {[x 50] - 0.08}] $t3 [expr {[x 50] + 0.105}] 2.45

# QBI: NOR gate of N2, keeper and latch, over Metal3 along the bottom
set qbi 0.55
set offset [expr {[x 23] - 0.095}]
rect poly [expr {$offset - 0.15}] 2.27 [x 23] 2.57
polycontact $offset 2.42 vertical
wire [list $offset 2.42 $offset 2.84]
foreach {x y shape} [list $offset 2.84 flat [x 46] $nlow wide [x 56] 1.15 wide] {
    stack $x $y $shape
    rect m3 [expr {$x - 0.145}] [expr {$qbi - 0.10}] [expr {$x + 0.145}] $y
}
path m3 0.20 [list $offset $qbi [x 56] $qbi]

# pins, in the order of the schematic
pin Q output signal [expr {[x 58] - 0.08}] $bottom [expr {[x 58] + 0.08}] $top
pin Q_N output signal [expr {[x 62] - 0.08}] $bottom [expr {[x 62] + 0.08}] $top
# CLK on the whole of its Metal2 trunk: the Metal1 under it holds the cell's own
# Via1 between the D trunk and the bar below, which leaves no room for a router's
# Via1. Over the left part of the trunk alone (to column 19), where D's Metal2
# runs 0.21 um above it, one DD-SAFF of the dd build had no access point.
pin CLK input clock [expr {[x 7] - 0.22}] [expr {$high - 0.10}] [expr {[x 43] + 0.10}] [expr {$high + 0.10}] m2
pin D input signal [expr {[x 1] + 0.015}] 1.05 [expr {[x 1] + 0.175}] 1.85
pin VDD inout power 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}]
pin VSS inout ground 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]

# name the inner nodes in the top cell for the benches
netlabel S [x 36] 1.20
netlabel R [x 38] 1.20
netlabel N1 [x 4] $run
netlabel N2 [x 24] $run
