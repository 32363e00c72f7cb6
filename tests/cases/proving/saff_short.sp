* ovela_saff_1 with D held at 1 for six clock edges
.lib "%MODELS%" mos_tt
.include "%NETLIST%"
.temp 25
.options method=gear reltol=1e-4

vvdd vdd 0 1.2
vvss vss 0 0
vclk clk 0 pulse(0 1.2 10n 50p 50p 9.95n 20n)
vd d 0 pwl(0 0 1n 0 1.05n 1.2)
x1 q q_n clk d vdd vss ovela_saff_1
cq q 0 5f
cqn q_n 0 5f

* each crossing of VDD/2 on S and R after the first edge's cycle, one measure a crossing
.meas tran s1 when v(x1.s)=0.6 cross=1 td=25n
.meas tran s2 when v(x1.s)=0.6 cross=2 td=25n
.meas tran s3 when v(x1.s)=0.6 cross=3 td=25n
.meas tran s4 when v(x1.s)=0.6 cross=4 td=25n
.meas tran s5 when v(x1.s)=0.6 cross=5 td=25n
.meas tran s6 when v(x1.s)=0.6 cross=6 td=25n
.meas tran s7 when v(x1.s)=0.6 cross=7 td=25n
.meas tran s8 when v(x1.s)=0.6 cross=8 td=25n
.meas tran s9 when v(x1.s)=0.6 cross=9 td=25n
.meas tran s10 when v(x1.s)=0.6 cross=10 td=25n
.meas tran s11 when v(x1.s)=0.6 cross=11 td=25n
.meas tran s12 when v(x1.s)=0.6 cross=12 td=25n
.meas tran r1 when v(x1.r)=0.6 cross=1 td=25n
.meas tran r2 when v(x1.r)=0.6 cross=2 td=25n
.meas tran r3 when v(x1.r)=0.6 cross=3 td=25n
.meas tran r4 when v(x1.r)=0.6 cross=4 td=25n
.meas tran r5 when v(x1.r)=0.6 cross=5 td=25n
.meas tran r6 when v(x1.r)=0.6 cross=6 td=25n
.meas tran r7 when v(x1.r)=0.6 cross=7 td=25n
.meas tran r8 when v(x1.r)=0.6 cross=8 td=25n
.meas tran r9 when v(x1.r)=0.6 cross=9 td=25n
.meas tran r10 when v(x1.r)=0.6 cross=10 td=25n
.meas tran r11 when v(x1.r)=0.6 cross=11 td=25n
.meas tran r12 when v(x1.r)=0.6 cross=12 td=25n

.tran 10p 125n 0 100p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata saff_short.dat v(clk) v(d) v(x1.s) v(x1.r) v(q)
.endc

.end
