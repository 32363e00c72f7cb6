* ovela_saff_1: sense-amplifier flip-flop with a NAND SR latch
* Written from the circuit; the layout is checked against it.

.SUBCKT ovela_saff_1 Q Q_N CLK D VDD VSS
*.PININFO CLK:I D:I Q:O Q_N:O VDD:B VSS:B
* input inverter
MN7 DB D VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP7 DB D VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* sense amplifier: precharge, cross-coupled pair, input pair, tail, always-on series bridge
MP1 S CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP2 R CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP3 S R VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP4 R S VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 S R X VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN4 R S Y VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN1 X D Z VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN2 Y DB Z VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN5 Z CLK VSS VSS sg13_lv_nmos m=1 w=1.10u l=130.00n ng=1
MN6A X VDD M6 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN6B M6 VDD Y VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
* NAND SR latch: S low sets QI, R low sets QBI
MP8 QI S VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP9 QI QBI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN8 QI S N3 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN9 N3 QBI VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP10 QBI R VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP11 QBI QI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN10 QBI R N4 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN11 N4 QI VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
* output buffers
MN12 Q QBI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 Q QBI VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 Q_N QI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 Q_N QI VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
