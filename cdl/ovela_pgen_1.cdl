* ovela_pgen_1: pulse generator, one high pulse on P for each rising edge of CLK
* Written from the circuit; the layout is checked against it.

.SUBCKT ovela_pgen_1 P CLK VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
* delay chain: CLKDB is CLK delayed and inverted. The last two stages have
* 0.58 um gates and narrow devices on the edges that end the pulse (C2 rising,
* CLKDB falling), which give the delay in little area
MN1 C1 CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 C1 CLK VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN2 C2 C1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=580.00n ng=1
MP2 C2 C1 VDD VDD sg13_lv_pmos m=1 w=200.00n l=580.00n ng=1
MN3 CLKDB C2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=580.00n ng=1
MP3 CLKDB C2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=580.00n ng=1
* restoring output: PB = NAND(CLK, CLKDB) is low from the rising edge of CLK
* until CLKDB falls, and the inverter drives P to the rails at the stated
* max_capacitance (eight P pins and 45 fF of wire)
MN4 PB CLK N5 VSS sg13_lv_nmos m=1 w=890.00n l=130.00n ng=1
MN5 N5 CLKDB VSS VSS sg13_lv_nmos m=1 w=890.00n l=130.00n ng=1
MP4 PB CLK VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP5 PB CLKDB VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN6 P PB VSS VSS sg13_lv_nmos m=1 w=2.40u l=130.00n ng=1
MP6 P PB VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=1
.ENDS
