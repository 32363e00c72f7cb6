* Pulse bench: ovela_pgen_1 driving one ovela_pgddff_1, and eight behind 45 fF of wire

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clocks at the sharpest and the largest stated CLK slew (20% to 80%), rising
* through VDD/2 at 5 ns and every 10 ns after, eight edges up to the stop
.param sharp = {0.0186n / 0.6}
.param slow = {2.5074n / 0.6}
vclk_f clk_f 0 pulse(0 {vdd} {5n - sharp/2} {sharp} {sharp} {5n - sharp} 10n)
vclk_s clk_s 0 pulse(0 {vdd} {5n - slow/2} {slow} {slow} {5n - slow} 10n)

* D is 0 1 1 0 0 1 0 1 at the eight edges, so every flip-flop captures both
* values and holds both; it moves 2.5 ns after a falling clock edge, while P is
* low. Every second flip-flop of the eight takes the inverse, DN.
vd d 0 pwl(0 0 12.5n 0 12.6n {vdd} 32.5n {vdd} 32.6n 0 52.5n 0 52.6n {vdd} 62.5n {vdd} 62.6n 0 72.5n 0 72.6n {vdd})
vdn dn 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 32.5n 0 32.6n {vdd} 52.5n {vdd} 52.6n 0 62.5n 0 62.6n {vdd} 72.5n {vdd} 72.6n 0)

* one load at the sharpest slew
xgen_1f p_1f clk_f vdd vss ovela_pgen_1
xff_1f q_1f qn_1f p_1f d vdd vss ovela_pgddff_1
cq_1f q_1f 0 5f
cqn_1f qn_1f 0 5f

* one load at the largest slew
xgen_1s p_1s clk_s vdd vss ovela_pgen_1
xff_1s q_1s qn_1s p_1s d vdd vss ovela_pgddff_1
cq_1s q_1s 0 5f
cqn_1s qn_1s 0 5f

* eight loads at the sharpest slew, at the far end of 45 fF and 120 ohm of wire
xgen_8f pg_8f clk_f vdd vss ovela_pgen_1
rw1_8f pg_8f pw1_8f 40
cw1_8f pw1_8f 0 15f
rw2_8f pw1_8f pw2_8f 40
cw2_8f pw2_8f 0 15f
rw3_8f pw2_8f p_8f 40
cw3_8f p_8f 0 15f
xff_8f_1 q_8f_1 qn_8f_1 p_8f d vdd vss ovela_pgddff_1
cq_8f_1 q_8f_1 0 5f
cqn_8f_1 qn_8f_1 0 5f
xff_8f_2 q_8f_2 qn_8f_2 p_8f dn vdd vss ovela_pgddff_1
cq_8f_2 q_8f_2 0 5f
cqn_8f_2 qn_8f_2 0 5f
xff_8f_3 q_8f_3 qn_8f_3 p_8f d vdd vss ovela_pgddff_1
cq_8f_3 q_8f_3 0 5f
cqn_8f_3 qn_8f_3 0 5f
xff_8f_4 q_8f_4 qn_8f_4 p_8f dn vdd vss ovela_pgddff_1
cq_8f_4 q_8f_4 0 5f
cqn_8f_4 qn_8f_4 0 5f
xff_8f_5 q_8f_5 qn_8f_5 p_8f d vdd vss ovela_pgddff_1
cq_8f_5 q_8f_5 0 5f
cqn_8f_5 qn_8f_5 0 5f
xff_8f_6 q_8f_6 qn_8f_6 p_8f dn vdd vss ovela_pgddff_1
cq_8f_6 q_8f_6 0 5f
cqn_8f_6 qn_8f_6 0 5f
xff_8f_7 q_8f_7 qn_8f_7 p_8f d vdd vss ovela_pgddff_1
cq_8f_7 q_8f_7 0 5f
cqn_8f_7 qn_8f_7 0 5f
xff_8f_8 q_8f_8 qn_8f_8 p_8f dn vdd vss ovela_pgddff_1
cq_8f_8 q_8f_8 0 5f
cqn_8f_8 qn_8f_8 0 5f

* eight loads at the largest slew, at the far end of 45 fF and 120 ohm of wire
xgen_8s pg_8s clk_s vdd vss ovela_pgen_1
rw1_8s pg_8s pw1_8s 40
cw1_8s pw1_8s 0 15f
rw2_8s pw1_8s pw2_8s 40
cw2_8s pw2_8s 0 15f
rw3_8s pw2_8s p_8s 40
cw3_8s p_8s 0 15f
xff_8s_1 q_8s_1 qn_8s_1 p_8s d vdd vss ovela_pgddff_1
cq_8s_1 q_8s_1 0 5f
cqn_8s_1 qn_8s_1 0 5f
xff_8s_2 q_8s_2 qn_8s_2 p_8s dn vdd vss ovela_pgddff_1
cq_8s_2 q_8s_2 0 5f
cqn_8s_2 qn_8s_2 0 5f
xff_8s_3 q_8s_3 qn_8s_3 p_8s d vdd vss ovela_pgddff_1
cq_8s_3 q_8s_3 0 5f
cqn_8s_3 qn_8s_3 0 5f
xff_8s_4 q_8s_4 qn_8s_4 p_8s dn vdd vss ovela_pgddff_1
cq_8s_4 q_8s_4 0 5f
cqn_8s_4 qn_8s_4 0 5f
xff_8s_5 q_8s_5 qn_8s_5 p_8s d vdd vss ovela_pgddff_1
cq_8s_5 q_8s_5 0 5f
cqn_8s_5 qn_8s_5 0 5f
xff_8s_6 q_8s_6 qn_8s_6 p_8s dn vdd vss ovela_pgddff_1
cq_8s_6 q_8s_6 0 5f
cqn_8s_6 qn_8s_6 0 5f
xff_8s_7 q_8s_7 qn_8s_7 p_8s d vdd vss ovela_pgddff_1
cq_8s_7 q_8s_7 0 5f
cqn_8s_7 qn_8s_7 0 5f
xff_8s_8 q_8s_8 qn_8s_8 p_8s dn vdd vss ovela_pgddff_1
cq_8s_8 q_8s_8 0 5f
cqn_8s_8 qn_8s_8 0 5f

* pin capacitance as charge over swing: P of one flip-flop holding 0 with D at
* 0, and CLK of one generator with nothing on P, each driven by a 50 ps ramp
vpin ppin 0 pwl(0 0 2n 0 2.05n {vdd})
vdpin dpin 0 0
xpin qpin qnpin ppin dpin vdd vss ovela_pgddff_1
vclkpin clkpin 0 pwl(0 0 2n 0 2.05n {vdd})
xgenpin pgenpin clkpin vdd vss ovela_pgen_1

* start every latch holding 0, as after a power-up and a first capture of 0
.ic v(xpin.qi)=0 v(xpin.qbi)={vdd}
.ic v(xff_1f.qi)=0 v(xff_1f.qbi)={vdd}
.ic v(xff_1s.qi)=0 v(xff_1s.qbi)={vdd}
.ic v(xff_8f_1.qi)=0 v(xff_8f_1.qbi)={vdd}
.ic v(xff_8f_2.qi)=0 v(xff_8f_2.qbi)={vdd}
.ic v(xff_8f_3.qi)=0 v(xff_8f_3.qbi)={vdd}
.ic v(xff_8f_4.qi)=0 v(xff_8f_4.qbi)={vdd}
.ic v(xff_8f_5.qi)=0 v(xff_8f_5.qbi)={vdd}
.ic v(xff_8f_6.qi)=0 v(xff_8f_6.qbi)={vdd}
.ic v(xff_8f_7.qi)=0 v(xff_8f_7.qbi)={vdd}
.ic v(xff_8f_8.qi)=0 v(xff_8f_8.qbi)={vdd}
.ic v(xff_8s_1.qi)=0 v(xff_8s_1.qbi)={vdd}
.ic v(xff_8s_2.qi)=0 v(xff_8s_2.qbi)={vdd}
.ic v(xff_8s_3.qi)=0 v(xff_8s_3.qbi)={vdd}
.ic v(xff_8s_4.qi)=0 v(xff_8s_4.qbi)={vdd}
.ic v(xff_8s_5.qi)=0 v(xff_8s_5.qbi)={vdd}
.ic v(xff_8s_6.qi)=0 v(xff_8s_6.qbi)={vdd}
.ic v(xff_8s_7.qi)=0 v(xff_8s_7.qbi)={vdd}
.ic v(xff_8s_8.qi)=0 v(xff_8s_8.qbi)={vdd}

* Gear steps keep the slow clock edges free of ringing in the supply
.option method=gear
* the stop falls short of the ninth edge at 85 ns
.tran 10p 84.5n 0 25p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage time

* Measures run here, after the one run: .meas lines in the netlist make batch
* ngspice run the transient a second time.
let half = v(vdd)[0] / 2

* pin capacitances in fF
meas tran p_pin_charge integ i(vpin) from=1.9n to=5n
meas tran clk_pin_charge integ i(vclkpin) from=1.9n to=5n
let p_pin_ff = -1e15 * p_pin_charge / v(vdd)[0]
let clk_pin_ff = -1e15 * clk_pin_charge / v(vdd)[0]
print p_pin_ff clk_pin_ff

* the second pulse at eight loads and the sharpest slew, beside the script's
* figures of the same pulse (times in seconds); the first flip-flop captures 1 there
meas tran check_width_load8_sharp_2 trig v(p_8f) val=$&half rise=2 targ v(p_8f) val=$&half fall=2
meas tran check_delay_load8_sharp_2 trig v(clk_f) val=$&half rise=2 targ v(p_8f) val=$&half rise=2
meas tran check_margin_load8_sharp_2 trig v(xff_8f_1.qi) val=$&half rise=1 targ v(p_8f) val=$&half fall=2
meas tran check_peak_load8_sharp_2 max v(p_8f) from=15n to=25n

wrdata pulse.dat v(d) v(dn) v(clk_f) v(clk_s) v(p_1f) v(xff_1f.qi) v(xff_1f.qbi) v(q_1f) v(p_1s) v(xff_1s.qi) v(xff_1s.qbi) v(q_1s) v(p_8f) v(xff_8f_1.qi) v(xff_8f_1.qbi) v(q_8f_1) v(q_8f_2) v(q_8f_3) v(q_8f_4) v(q_8f_5) v(q_8f_6) v(q_8f_7) v(q_8f_8) v(p_8s) v(xff_8s_1.qi) v(xff_8s_1.qbi) v(q_8s_1) v(q_8s_2) v(q_8s_3) v(q_8s_4) v(q_8s_5) v(q_8s_6) v(q_8s_7) v(q_8s_8)
.endc

.end
