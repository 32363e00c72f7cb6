* ovela_ddsaff_1: data-dependent sense-amplifier flip-flop with a NAND SR latch
* Written from the circuit; the layout is checked against it.

.SUBCKT ovela_ddsaff_1 Q Q_N CLK D VDD VSS
*.PININFO CLK:I D:I Q:O Q_N:O VDD:B VSS:B
* input inverter
MN7 DB D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 DB D VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* gating NORs N1 = NOR(DB, QI) and N2 = NOR(D, QBI); the CLK-gated PMOS sits at the
* output end of each pull-up, so N1 and N2 can only fall while CLK is high. The
* clocked PMOS is 0.30 um because the clock toggles in every cycle; the DB, D, QI
* and QBI devices of the pull-ups are wider instead, to keep the setup time
MP15 KA DB VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP16 KB QI KA VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP14 N1 CLK KB VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP17 KC D VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP18 KD QBI KC VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP21 N2 CLK KD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN14 N1 DB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN15 N1 QI VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN16 N2 D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN17 N2 QBI VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* half latches: while CLK is high a gate output that was low stays held low;
* the CLK-gated foot keeps them from fighting the pull-ups while CLK is low
MN18 H1 N1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP19 H1 N1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN19 N1 H1 J1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN22 J1 CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN20 H2 N2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP20 H2 N2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN21 N2 H2 J2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN23 J2 CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* sense amplifier: precharge, cross-coupled pair, gated input pair, tail. The tail
* stays at 1.6 um for the cold 0.8 V corners; the precharge devices are 0.30 um,
* because the clock drives them in every cycle and S or R needs recharging only
* after a capture. The cross-coupled pair is narrower than in ovela_saff_1, which
* lightens S and R and speeds a capture at ss 0.8 V -40 C
MP1 S CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 R CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 S R VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP4 R S VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 S R X VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 R S Y VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN1 X N1 Z VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN2 Y N2 Z VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN5 Z CLK VSS VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
* keepers: hold the node whose fall would change the stored value. The stack
* must win against them at sf 0.8 V -40 C, where the race is worst: there a
* 0.15/0.13 keeper stopped a capture in the schematic and 0.15/0.25 slowed it
* by a third; 0.15/0.58 is one long gate of the row
MP5 S QI VDD VDD sg13_lv_pmos m=1 w=150.00n l=580.00n ng=1
MP6 R QBI VDD VDD sg13_lv_pmos m=1 w=150.00n l=580.00n ng=1
* NAND SR latch: S low sets QI, R low sets QBI; wider than in ovela_saff_1, because QI
* and QBI also drive the gating NORs and the keepers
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
