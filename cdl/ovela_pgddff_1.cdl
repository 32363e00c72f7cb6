* ovela_pgddff_1: pulse-clocked data-dependent sense-amplifier flip-flop with a NAND SR latch
* Written from the circuit; the layout is checked against it.

.SUBCKT ovela_pgddff_1 Q Q_N P D VDD VSS
*.PININFO P:I D:I Q:O Q_N:O VDD:B VSS:B
* input inverter
MN7 DB D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 DB D VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* gating NORs N1 = NOR(DB, QI) and N2 = NOR(D, QBI), static: the pulse is the
* window, and S and R are precharged whenever P is low
MP15 KA DB VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP16 N1 QI KA VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP17 KC QBI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP18 N2 D KC VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN14 N1 DB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN15 N1 QI VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN16 N2 D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN17 N2 QBI VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* sense amplifier: precharge, cross-coupled pair, gated input pair, tail. P drives
* only the two precharge devices and the tail, because one ovela_pgen_1 drives eight
MP1 S P VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 R P VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 S R VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP4 R S VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 S R X VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 R S Y VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN1 X N1 Z VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN2 Y N2 Z VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN5 Z P VSS VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
* NAND SR latch: S low sets QI, R low sets QBI
MP8 QI S VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP9 QI QBI VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN8 QI S N3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN9 N3 QBI VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP10 QBI R VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP11 QBI QI VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN10 QBI R N4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN11 N4 QI VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
* output buffers
MN12 Q QBI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 Q QBI VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 Q_N QI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 Q_N QI VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
