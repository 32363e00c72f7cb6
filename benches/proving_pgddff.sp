* proving bench: ovela_pgddff_1 behind its own ovela_pgen_1 with D held and toggled

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock: first rising edge at 10 ns, period 20 ns, 153 edges up to the stop
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
xbuf clk_gen clk vdd vss sg13g2_buf_2

* D, 1 ns after a falling clock edge: 0 for edges 1 and 2, 1 from edge 3
* (held over edges 4 to 67), 0 from edge 68 (held over edges 69 to 132),
* then a new value at every edge from 133 on
vheld d held pwl(0 0 41n 0 41.05n {vdd} 1341n {vdd} 1341.05n 0)
vtoggle held 0 pulse(0 {vdd} 2641n 50p 50p 19.95n 40n)

* cell under test, its P from the generator
xgen p clk_gen vdd vss ovela_pgen_1
xff q qn p d vdd vss ovela_pgddff_1
cq q 0 5f
cqn qn 0 5f

* start holding 0: from a balanced latch the gated legs stay off
.ic v(xff.qi)=0 v(xff.qbi)={vdd}

* Gear integration: with the trapezoidal rule the SAFF deck stopped with
* "timestep too small" on the clock buffer's inner node at fs_1p32V_m40C
.option method=gear
.tran 10p 3070n 0 100p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage time
wrdata proving.dat v(clk) v(d) v(xff.s) v(xff.r) v(q)
.endc

.end
