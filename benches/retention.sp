* Retention with the clock stopped

* Write the state in three edges, stop the clock, then move D
.subckt hold_saff q qn supply params: stored=0 stopped=0
vclk clk 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+ 45n 0 45.05n {vdd} 55n {vdd} 55.05n {stopped*vdd})
vd d 0 PWL(0 {stored*vdd} 60n {stored*vdd} 60.05n {(1-stored)*vdd})
xcell q qn clk d supply 0 ovela_saff_1
.ends

.subckt hold_ddsaff q qn supply params: stored=0 stopped=0
vclk clk 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+ 45n 0 45.05n {vdd} 55n {vdd} 55.05n {stopped*vdd})
vd d 0 PWL(0 {stored*vdd} 60n {stored*vdd} 60.05n {(1-stored)*vdd})
xcell q qn clk d supply 0 ovela_ddsaff_1
.ends

.subckt hold_pgddff q qn supply params: stored=0 stopped=0
vclk clk 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+ 45n 0 45.05n {vdd} 55n {vdd} 55.05n {stopped*vdd})
vd d 0 PWL(0 {stored*vdd} 60n {stored*vdd} 60.05n {(1-stored)*vdd})
* the pulse generator has a supply of its own, so the rows give the flip-flop's leakage
vgen gen 0 {vdd}
xgen p clk gen 0 ovela_pgen_1
xcell q qn p d supply 0 ovela_pgddff_1
.ends

.subckt hold_kit q qn supply params: stored=0 stopped=0
vclk clk 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+ 45n 0 45.05n {vdd} 55n {vdd} 55.05n {stopped*vdd})
vd d 0 PWL(0 {stored*vdd} 60n {stored*vdd} 60.05n {(1-stored)*vdd})
xcell q qn clk d supply supply 0 sg13g2_dfrbp_1
.ends

* One supply for each instance
vsaff_clk0_q0 vsaff_clk0_q0 0 {vdd}
vsaff_clk0_q1 vsaff_clk0_q1 0 {vdd}
vsaff_clk1_q0 vsaff_clk1_q0 0 {vdd}
vsaff_clk1_q1 vsaff_clk1_q1 0 {vdd}
vddsaff_clk0_q0 vddsaff_clk0_q0 0 {vdd}
vddsaff_clk0_q1 vddsaff_clk0_q1 0 {vdd}
vddsaff_clk1_q0 vddsaff_clk1_q0 0 {vdd}
vddsaff_clk1_q1 vddsaff_clk1_q1 0 {vdd}
vpgddff_clk0_q0 vpgddff_clk0_q0 0 {vdd}
vpgddff_clk0_q1 vpgddff_clk0_q1 0 {vdd}
vpgddff_clk1_q0 vpgddff_clk1_q0 0 {vdd}
vpgddff_clk1_q1 vpgddff_clk1_q1 0 {vdd}
vkit_clk0_q0 vkit_clk0_q0 0 {vdd}
vkit_clk0_q1 vkit_clk0_q1 0 {vdd}
vkit_clk1_q0 vkit_clk1_q0 0 {vdd}
vkit_clk1_q1 vkit_clk1_q1 0 {vdd}

* Every cell, stored state and clock level
xsaff_clk0_q0 qsaff_clk0_q0 qnsaff_clk0_q0 vsaff_clk0_q0 hold_saff stored=0 stopped=0
xsaff_clk0_q1 qsaff_clk0_q1 qnsaff_clk0_q1 vsaff_clk0_q1 hold_saff stored=1 stopped=0
xsaff_clk1_q0 qsaff_clk1_q0 qnsaff_clk1_q0 vsaff_clk1_q0 hold_saff stored=0 stopped=1
xsaff_clk1_q1 qsaff_clk1_q1 qnsaff_clk1_q1 vsaff_clk1_q1 hold_saff stored=1 stopped=1
xddsaff_clk0_q0 qddsaff_clk0_q0 qnddsaff_clk0_q0 vddsaff_clk0_q0 hold_ddsaff stored=0 stopped=0
xddsaff_clk0_q1 qddsaff_clk0_q1 qnddsaff_clk0_q1 vddsaff_clk0_q1 hold_ddsaff stored=1 stopped=0
xddsaff_clk1_q0 qddsaff_clk1_q0 qnddsaff_clk1_q0 vddsaff_clk1_q0 hold_ddsaff stored=0 stopped=1
xddsaff_clk1_q1 qddsaff_clk1_q1 qnddsaff_clk1_q1 vddsaff_clk1_q1 hold_ddsaff stored=1 stopped=1
xpgddff_clk0_q0 qpgddff_clk0_q0 qnpgddff_clk0_q0 vpgddff_clk0_q0 hold_pgddff stored=0 stopped=0
xpgddff_clk0_q1 qpgddff_clk0_q1 qnpgddff_clk0_q1 vpgddff_clk0_q1 hold_pgddff stored=1 stopped=0
xpgddff_clk1_q0 qpgddff_clk1_q0 qnpgddff_clk1_q0 vpgddff_clk1_q0 hold_pgddff stored=0 stopped=1
xpgddff_clk1_q1 qpgddff_clk1_q1 qnpgddff_clk1_q1 vpgddff_clk1_q1 hold_pgddff stored=1 stopped=1
xkit_clk0_q0 qkit_clk0_q0 qnkit_clk0_q0 vkit_clk0_q0 hold_kit stored=0 stopped=0
xkit_clk0_q1 qkit_clk0_q1 qnkit_clk0_q1 vkit_clk0_q1 hold_kit stored=1 stopped=0
xkit_clk1_q0 qkit_clk1_q0 qnkit_clk1_q0 vkit_clk1_q0 hold_kit stored=0 stopped=1
xkit_clk1_q1 qkit_clk1_q1 qnkit_clk1_q1 vkit_clk1_q1 hold_kit stored=1 stopped=1

* Start the DD-SAFF and PGDD-FF latches holding 0
* The first edge cannot write a latch that the operating point leaves balanced,
* because both gated legs stay off. The edges then write 1 where it is wanted.
.ic v(xddsaff_clk0_q0.xcell.qi)=0 v(xddsaff_clk0_q0.xcell.qbi)={vdd}
.ic v(xddsaff_clk0_q1.xcell.qi)=0 v(xddsaff_clk0_q1.xcell.qbi)={vdd}
.ic v(xddsaff_clk1_q0.xcell.qi)=0 v(xddsaff_clk1_q0.xcell.qbi)={vdd}
.ic v(xddsaff_clk1_q1.xcell.qi)=0 v(xddsaff_clk1_q1.xcell.qbi)={vdd}
.ic v(xpgddff_clk0_q0.xcell.qi)=0 v(xpgddff_clk0_q0.xcell.qbi)={vdd}
.ic v(xpgddff_clk0_q1.xcell.qi)=0 v(xpgddff_clk0_q1.xcell.qbi)={vdd}
.ic v(xpgddff_clk1_q0.xcell.qi)=0 v(xpgddff_clk1_q0.xcell.qbi)={vdd}
.ic v(xpgddff_clk1_q1.xcell.qi)=0 v(xpgddff_clk1_q1.xcell.qbi)={vdd}

* Write for 60 ns, then hold for 20 us with long steps
* Gear integration is used because trapezoidal steps of 100 ns leave the supply
* currents ringing by microamps around a leakage of a nanoamp.
.option method=gear
.tran 0.1n 20.06u 0 100n

* Read Q at the end of every hold
.meas tran saff_q_clk0_q0 find v(qsaff_clk0_q0) at=20.06u
.meas tran saff_q_clk0_q1 find v(qsaff_clk0_q1) at=20.06u
.meas tran saff_q_clk1_q0 find v(qsaff_clk1_q0) at=20.06u
.meas tran saff_q_clk1_q1 find v(qsaff_clk1_q1) at=20.06u
.meas tran ddsaff_q_clk0_q0 find v(qddsaff_clk0_q0) at=20.06u
.meas tran ddsaff_q_clk0_q1 find v(qddsaff_clk0_q1) at=20.06u
.meas tran ddsaff_q_clk1_q0 find v(qddsaff_clk1_q0) at=20.06u
.meas tran ddsaff_q_clk1_q1 find v(qddsaff_clk1_q1) at=20.06u
.meas tran pgddff_q_clk0_q0 find v(qpgddff_clk0_q0) at=20.06u
.meas tran pgddff_q_clk0_q1 find v(qpgddff_clk0_q1) at=20.06u
.meas tran pgddff_q_clk1_q0 find v(qpgddff_clk1_q0) at=20.06u
.meas tran pgddff_q_clk1_q1 find v(qpgddff_clk1_q1) at=20.06u
.meas tran kit_q_clk0_q0 find v(qkit_clk0_q0) at=20.06u
.meas tran kit_q_clk0_q1 find v(qkit_clk0_q1) at=20.06u
.meas tran kit_q_clk1_q0 find v(qkit_clk1_q0) at=20.06u
.meas tran kit_q_clk1_q1 find v(qkit_clk1_q1) at=20.06u

* Average the supply power over the last 5 us
* The window is placed late because, with the clock stopped high, the undriven S
* or R of the DD-SAFF still drifts through the first microseconds.
.meas tran saff_leakage_clk0_q0_nw avg par('-1e9*v(vsaff_clk0_q0)*i(vsaff_clk0_q0)') from=15.06u to=20.06u
.meas tran saff_leakage_clk0_q1_nw avg par('-1e9*v(vsaff_clk0_q1)*i(vsaff_clk0_q1)') from=15.06u to=20.06u
.meas tran saff_leakage_clk1_q0_nw avg par('-1e9*v(vsaff_clk1_q0)*i(vsaff_clk1_q0)') from=15.06u to=20.06u
.meas tran saff_leakage_clk1_q1_nw avg par('-1e9*v(vsaff_clk1_q1)*i(vsaff_clk1_q1)') from=15.06u to=20.06u
.meas tran ddsaff_leakage_clk0_q0_nw avg par('-1e9*v(vddsaff_clk0_q0)*i(vddsaff_clk0_q0)') from=15.06u to=20.06u
.meas tran ddsaff_leakage_clk0_q1_nw avg par('-1e9*v(vddsaff_clk0_q1)*i(vddsaff_clk0_q1)') from=15.06u to=20.06u
.meas tran ddsaff_leakage_clk1_q0_nw avg par('-1e9*v(vddsaff_clk1_q0)*i(vddsaff_clk1_q0)') from=15.06u to=20.06u
.meas tran ddsaff_leakage_clk1_q1_nw avg par('-1e9*v(vddsaff_clk1_q1)*i(vddsaff_clk1_q1)') from=15.06u to=20.06u
.meas tran pgddff_leakage_clk0_q0_nw avg par('-1e9*v(vpgddff_clk0_q0)*i(vpgddff_clk0_q0)') from=15.06u to=20.06u
.meas tran pgddff_leakage_clk0_q1_nw avg par('-1e9*v(vpgddff_clk0_q1)*i(vpgddff_clk0_q1)') from=15.06u to=20.06u
.meas tran pgddff_leakage_clk1_q0_nw avg par('-1e9*v(vpgddff_clk1_q0)*i(vpgddff_clk1_q0)') from=15.06u to=20.06u
.meas tran pgddff_leakage_clk1_q1_nw avg par('-1e9*v(vpgddff_clk1_q1)*i(vpgddff_clk1_q1)') from=15.06u to=20.06u
.meas tran kit_leakage_clk0_q0_nw avg par('-1e9*v(vkit_clk0_q0)*i(vkit_clk0_q0)') from=15.06u to=20.06u
.meas tran kit_leakage_clk0_q1_nw avg par('-1e9*v(vkit_clk0_q1)*i(vkit_clk0_q1)') from=15.06u to=20.06u
.meas tran kit_leakage_clk1_q0_nw avg par('-1e9*v(vkit_clk1_q0)*i(vkit_clk1_q0)') from=15.06u to=20.06u
.meas tran kit_leakage_clk1_q1_nw avg par('-1e9*v(vkit_clk1_q1)*i(vkit_clk1_q1)') from=15.06u to=20.06u

* Count the holds that lost their state
.meas tran saff_flips param='(saff_q_clk0_q0 > vdd/2) + (saff_q_clk0_q1 < vdd/2) + (saff_q_clk1_q0 > vdd/2) + (saff_q_clk1_q1 < vdd/2)'
.meas tran ddsaff_flips param='(ddsaff_q_clk0_q0 > vdd/2) + (ddsaff_q_clk0_q1 < vdd/2) + (ddsaff_q_clk1_q0 > vdd/2) + (ddsaff_q_clk1_q1 < vdd/2)'
.meas tran pgddff_flips param='(pgddff_q_clk0_q0 > vdd/2) + (pgddff_q_clk0_q1 < vdd/2) + (pgddff_q_clk1_q0 > vdd/2) + (pgddff_q_clk1_q1 < vdd/2)'
.meas tran kit_flips param='(kit_q_clk0_q0 > vdd/2) + (kit_q_clk0_q1 < vdd/2) + (kit_q_clk1_q0 > vdd/2) + (kit_q_clk1_q1 < vdd/2)'

.end
