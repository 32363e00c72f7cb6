* ovela_saff_1, extracted by Magic
.subckt ovela_saff_1 Q Q_N CLK D VDD VSS
X0 y VDD m6 VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X1 VDD r s VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X2 r s y VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X3 n3 s qi VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X4 VSS qbi n3 VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X5 r s VDD VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X6 n4 qi VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X7 z D x VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X8 qbi r n4 VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X9 qi s VDD VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X10 VSS CLK z VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X11 VSS qbi Q VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X12 VDD qbi qi VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X13 qbi qi VDD VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X14 Q_N qi VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X15 VDD r qbi VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X16 db D VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X17 VDD CLK s VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X18 VDD qbi Q VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X19 Q_N qi VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X20 z CLK VSS VSS sg13_lv_nmos ad=0.1045p pd=0.9