* ovela_ddsaff_1 latch threshold on S, DC sweep
.lib "%MODELS%" mos_tt
.include "%NETLIST%"
.temp 25
.param vdd=1.2

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 0
vd d 0 0
x1 q q_n clk d vdd vss ovela_ddsaff_1

* Drive S down from VDD with the latch free
vs x1.s 0 {vdd}

* Start the sweep holding 0. Each point starts from the one before, so the
* latch keeps that state until it flips at its own threshold.
.nodeset v(x1.qi)=0 v(x1.qbi)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vs 1.2 0 -1m
wrdata latch_sweep.dat v(x1.s) v(x1.qi) v(x1.qbi)
.endc

.end
