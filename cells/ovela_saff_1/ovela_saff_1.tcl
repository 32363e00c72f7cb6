# ovela_saff_1: sense-amplifier flip-flop with a NAND SR latch

cell ovela_saff_1 22
lassign $ovela::tracks t0 t1 t2 t3 t4
set height $ovela::height
set width $ovela::width
set rail $ovela::rail

set n 0.55
set p 0.64
set nout 0.74
set pout 1.12

# contact rows of the plain and the buffer devices
set nc [expr {$ovela::nbase + $n - 0.15}]
set pc [expr {$ovela::ptop - $p + 0.15}]
set nlow [expr {$ovela::nbase + $nout - 0.49}]
set plow [expr {$ovela::ptop - $pout + 0.15}]
set highway 1.80
set cross 1.40
set output 1.70

# N row: input inverter, input pair and tail, cross-coupled pair with the series bridge, latch, buffers
strip n 0  [list {c VSS} [list g D $n] {c DB}]
strip n 4  [list {c X} [list g D $n] {c Z} [list g CLK $n] {c VSS} [list g CLK $n] {c Z} [list g DB $n] {c Y}]
strip n 14 [list {c S} [list g R $n] {c X} [list g VDD $n] {d} [list g VDD $n] {c Y} [list g S $n] {c R}]
strip n 24 [list {c QI} [list g S $n] {d} [list g QBI $n] {c VSS} [list g QI $n] {d} [list g R $n] {c QBI}]
strip n 34 [list {c Q} [list g QBI $nout] {c VSS} [list g QI $nout] {c Q_N}]

# P row: input inverter, precharge over the tail, cross-coupled pair, latch, buffers
strip p 0  [list {c VDD} [list g D $p] {c DB}]
strip p 6  [list {c S} [list g CLK $p] {c VDD} [list g CLK $p] {c R}]
strip p 14 [list {c S} [list g R $p] {c VDD}]
strip p 20 [list {c VDD} [list g S $p] {c R}]
strip p 24 [list {c VDD} [list g S $p] {c QI} [list g QBI $p] {c VDD} [list g QI $p] {c QBI} [list g R $p] {c VDD}]
strip p 34 [list {c Q} [list g QBI $pout] {c VDD} [list g QI $pout] {c Q_N}]

# tie the supply contacts to the rails
foreach slot {0 8 28} { wire [list [x $slot] $nc [x $slot] 0] }
wire [list [x 36] $nlow [x 36] 0]
foreach slot {0 8 16 20 24 28 32} { wire [list [x $slot] $pc [x $slot] $height] }
wire [list [x 36] $plow [x 36] $height]

# run shared gate columns across the channel
foreach slot {1 7 9 15 21 25 27 29 31 35 37} {
    rect poly [expr {[x $slot] - 0.065}] 1.0 [expr {[x $slot] + 0.065}] 2.8
}

# D: contact beside column 1, poly on to the input device
rect poly [expr {[x 0] - 0.15}] [expr {$t2 - 0.15}] [x 1] [expr {$t2 + 0.15}]
polycontact [x 0] $t2
rect m1 [expr {[x 0] - 0.13}] [expr {$t1 - 0.08}] [expr {[x 0] + 0.13}] [expr {$t3 + 0.08}]
path poly 0.13 [list [x 1] $highway [x 5] $highway]
rect poly [expr {[x 5] - 0.065}] 1.0 [expr {[x 5] + 0.065}] $highway

# DB: inverter output to the other input device
wire [list [x 2] $nc [x 2] $pc]
wire [list [x 2] $t4 [x 11] $t4]
rect poly [expr {[x 11] - 0.065}] 1.0 [expr {[x 11] + 0.065}] $t4
polycontact [x 11] $t4

# CLK: precharge and tail share columns 7 and 9
rect poly [x 7] [expr {$t3 - 0.15}] [x 9] [expr {$t3 + 0.15}]
polycontact [x 8] $t3
# the pad reaches down so that a router's via fits clear of DB above
rect m1 [expr {[x 7] - 0.08}] [expr {$t3 - 0.26}] [expr {[x 9] + 0.08}] [expr {$t3 + 0.08}]

# Z: tail node over the tail's own ground contact
wire [list [x 6] $nc [x 6] $t1 [x 10] $t1 [x 10] $nc]

# Y under the N row, X on Metal2 across the input pair
wire [list [x 12] $nc [x 12] $t0 [x 20] $t0 [x 20] $nc]
foreach slot {4 16} {
    rect m1 [expr {[x $slot] - 0.175}] [expr {$nc - 0.13}] [expr {[x $slot] + 0.175}] [expr {$nc + 0.13}]
    via [x $slot] $nc horizontal
}
path m2 0.20 [list [x 4] $nc [x 16] $nc]

# S: column 14, precharge device over Metal2, cross gate 21, poly on to the latch
wire [list [x 14] $nc [x 14] $pc]
foreach slot {6 14} { via [x $slot] 3.20 horizontal }
path m2 0.20 [list [x 6] 3.20 [x 14] 3.20]
set offset [expr {[x 21] - 0.095}]
rect poly [expr {$offset - 0.15}] [expr {$t3 - 0.15}] [x 21] [expr {$t3 + 0.15}]
polycontact $offset $t3 vertical
wire [list [x 14] $t3 $offset $t3]
path poly 0.13 [list [x 21] $highway [x 25] $highway]

# R: column 22, precharge device over Metal2, cross gate 15
wire [list [x 22] $nc [x 22] $pc]
foreach slot {10 22} { via [x $slot] $pc horizontal }
path m2 0.20 [list [x 10] $pc [x 22] $pc]
set offset [expr {[x 15] + 0.095}]
rect poly [x 15] [expr {$cross - 0.15}] [expr {$offset + 0.15}] [expr {$cross + 0.15}]
polycontact $offset $cross vertical
wire [list $offset $cross [x 22] $cross]

# bridge gates held on from the supply straps of the cross-coupled PMOS
foreach slot {17 19} {
    rect poly [expr {[x $slot] - 0.065}] 1.0 [expr {[x $slot] + 0.065}] 2.42
}
# strap as tall as the contact's poly, so no notch opens beside it
rect poly [expr {[x 17] - 0.065}] 2.27 [expr {[x 19] + 0.065}] 2.57
polycontact [x 18] 2.42 vertical
rect m1 [expr {[x 16] - 0.08}] 2.34 [expr {[x 20] + 0.08}] 2.70

# latch: QI and QBI cross over with contacts set off their columns
wire [list [x 24] $nc [x 24] $t1 [x 26] $t1 [x 26] $pc]
wire [list [x 32] $nc [x 32] $cross [x 30] $cross [x 30] $pc]
set offset [expr {[x 27] + 0.095}]
rect poly [x 27] [expr {$cross - 0.15}] [expr {$offset + 0.15}] [expr {$cross + 0.15}]
polycontact $offset $cross vertical
wire [list $offset $cross [x 30] $cross]
set offset [expr {[x 29] - 0.095}]
rect poly [expr {$offset - 0.15}] [expr {$t3 - 0.15}] [x 29] [expr {$t3 + 0.15}]
polycontact $offset $t3 vertical
wire [list [x 26] $t3 $offset $t3]

# R on to the latch over Metal2
set offset [expr {[x 31] + 0.095}]
rect poly [x 31] [expr {$t3 - 0.15}] [expr {$offset + 0.15}] [expr {$t3 + 0.15}]
polycontact $offset $t3 vertical
set landing [expr {[x 31] + 0.115}]
rect m1 [expr {[x 31] + 0.015}] [expr {$t3 - 0.145}] [expr {[x 31] + 0.22}] [expr {$t3 + 0.30}]
via [x 22] 1.60
via $landing $t3
path m2 0.20 [list [x 22] 1.60 $landing 1.60 $landing $t3]

# QBI to the Q buffer, on poly under the Q bar
# The contact is set 0.14 um right of column 32, the one place where its poly keeps 0.18 um from
# the R gate and 0.07 um from the buffer diffusion. Keep it low enough to clear the R landing above.
set offset [expr {[x 32] + 0.14}]
set feed 1.50
wire [list [x 32] $cross [x 32] $feed $offset $feed]
polycontact $offset $feed vertical
path poly 0.13 [list $offset $feed [x 35] $feed]

# QI to the Q_N buffer over Metal2, contact set off column 37 to clear the QBI gate
set offset [expr {[x 37] - 0.095}]
rect poly [expr {$offset - 0.15}] [expr {$output - 0.15}] [x 37] [expr {$output + 0.15}]
polycontact $offset $output vertical
rect m1 [expr {[x 36] - 0.105}] [expr {$output - 0.145}] [expr {$offset + 0.08}] [expr {$output + 0.145}]
via [x 26] 2.45
via [x 36] $output
path m2 0.20 [list [x 26] 2.45 [x 36] 2.45 [x 36] $output]

# buffered outputs
set bottom [expr {$nlow - 0.13}]
set top [expr {$plow + 0.68 + 0.13}]
rect m1 [expr {[x 34] - 0.08}] $bottom [expr {[x 34] + 0.08}] $top
rect m1 [expr {[x 38] - 0.08}] $bottom [expr {[x 38] + 0.08}] $top

# pins, in the order of the schematic
pin Q output signal [expr {[x 34] - 0.08}] $bottom [expr {[x 34] + 0.08}] $top
pin Q_N output signal [expr {[x 38] - 0.08}] $bottom [expr {[x 38] + 0.08}] $top
pin CLK input clock [expr {[x 7] - 0.08}] [expr {$t3 - 0.26}] [expr {[x 9] + 0.08}] [expr {$t3 + 0.08}]
pin D input signal [expr {[x 0] - 0.13}] [expr {$t1 - 0.08}] [expr {[x 0] + 0.13}] [expr {$t3 + 0.08}]
pin VDD inout power 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}]
pin VSS inout ground 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]

# name the sense nodes in the top cell for the benches
netlabel S [x 14] 1.50
netlabel R [x 22] 1.20
