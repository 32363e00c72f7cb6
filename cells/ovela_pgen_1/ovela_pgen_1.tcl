# ovela_pgen_1: pulse generator for ovela_pgddff_1

cell ovela_pgen_1 15
set height $ovela::height
set width $ovela::width

# device widths, in um (the schematic's)
set nfirst 0.30
set pfirst 0.45
set nsecond 0.30
set psecond 0.20
set nthird 0.15
set pthird 0.45
set nnand 0.89
set pnand 0.90
set nout 0.80
set pout 1.12

# Metal1 and Metal2 levels
set hop 1.20
set clock 1.85
set bridge 2.70
set output 1.70

# a long gate's poly across the channel, with its contact in the middle
proc longgate {first y} {
    rect poly [expr {[x $first] - 0.035}] 0.80 [expr {[x [expr {$first + 2}]] + 0.035}] 3.0
    polycontact [x [expr {$first + 1}]] $y horizontal
}

# ---------------------------------------------------------------- devices

# Left to right: the delay chain, the NAND of CLK and CLKDB, the output inverter
# in three fingers. The long gates of the chain sit in the middle of each strip.
strip n 0 [list {c C1} [list g CLK $nfirst] {c VSS} [list G C1 $nsecond] {c C2}]
strip p 0 [list {c C1} [list g CLK $pfirst] {c VDD} [list G C1 $psecond] {c C2}]
strip n 8 [list {c VSS} [list G C2 $nthird] {c CLKDB}]
strip p 8 [list {c VDD} [list G C2 $pthird] {c CLKDB}]
strip n 14 [list {c VSS} [list g CLKDB $nnand] {d} [list g CLK $nnand] {c PB}]
strip p 14 [list {c PB} [list g CLKDB $pnand] {c VDD} [list g CLK $pnand] {c PB}]
strip n 20 [list {c VSS} [list g PB $nout] {c P} [list g PB $nout] {c VSS} [list g PB $nout] {c P}]
strip p 20 [list {c VDD} [list g PB $pout] {c P} [list g PB $pout] {c VDD} [list g PB $pout] {c P}]

# ---------------------------------------------------------------- supplies

foreach slot {2 8} { wire [list [x $slot] 0.70 [x $slot] 0] }
foreach slot {14 20 24} { wire [list [x $slot] 0.95 [x $slot] 0] }
foreach slot {2 8 16 20 24} { wire [list [x $slot] 2.98 [x $slot] $height] }

# ---------------------------------------------------------------- gate columns

foreach slot {1 15 17 21 23 25} { column $slot 1.0 2.8 }

# ---------------------------------------------------------------- delay chain

# each stage's output column hops over to the long gate of the next
wire [list [x 0] 0.70 [x 0] 2.98]
longgate 3 $hop
wire [list [x 0] $hop [x 4] $hop]
wire [list [x 6] 0.70 [x 6] 2.98]
longgate 9 $hop
wire [list [x 6] $hop [x 10] $hop]

# CLKDB on to the NAND, above the chain's hops and clear of the NAND's contacts
wire [list [x 12] 0.70 [x 12] 2.98]
set offset [expr {[x 15] - 0.11}]
set level 1.90
polycontact $offset $level vertical
wire [list [x 12] $level $offset $level]

# ---------------------------------------------------------------- NAND and output

# PB: the outer pull-up drain over Metal2 to the column of the stack and the other pull-up
wire [list [x 18] 0.82 [x 18] $bridge]
via [x 14] $bridge
landing [x 14] $bridge
via [x 18] $bridge
path m2 0.20 [list [x 14] $bridge [x 18] $bridge]

# PB on to the output gates, on a poly bar between the rows
set offset [expr {[x 21] - 0.11}]
rect poly [expr {$offset - 0.15}] [expr {$output - 0.065}] [x 25] [expr {$output + 0.065}]
polycontact $offset $output vertical
wire [list [x 18] $output $offset $output]

# P: two drain columns joined across the middle
wire [list [x 22] 0.73 [x 22] 3.04]
wire [list [x 26] 0.73 [x 26] 3.04]
wire [list [x 22] $output [x 26] $output]

# ---------------------------------------------------------------- clock

# CLK reaches the first stage and the NAND from a Metal2 strip, which is the pin;
# each contact is set off its column, clear of the output column beside it
foreach offset [list [expr {[x 1] + 0.11}] [expr {[x 17] - 0.11}]] {
    polycontact $offset $clock vertical
    via $offset $clock
    landing $offset $clock
}
path m2 0.20 [list [expr {[x 1] + 0.11}] $clock [expr {[x 17] - 0.11}] $clock]

# ---------------------------------------------------------------- pins and labels

pin P output signal [expr {[x 22] - 0.08}] 0.73 [expr {[x 22] + 0.08}] 3.04
pin CLK input clock [expr {[x 1] + 0.11}] [expr {$clock - 0.10}] [expr {[x 17] - 0.11}] [expr {$clock + 0.10}] m2
pin VDD inout power 0 [expr {$height - $ovela::rail / 2}] $width [expr {$height + $ovela::rail / 2}]
pin VSS inout ground 0 [expr {-$ovela::rail / 2}] $width [expr {$ovela::rail / 2}]

netlabel CLKDB [x 12] 2.40
