* proving bench: ovela_saff_1, ovela_ddsaff_1 and ovela_pgddff_1 with D held and toggled

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock: first rising edge at 10 ns, period 20 ns, 153 edges up to the stop
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
xbuf_saff clk_saff clk vdd vss sg13g2_buf_2
xbuf_dd clk_dd clk vdd vss sg13g2_buf_2
xbuf_pg clk_pg clk vdd vss sg13g2_buf_2

* D, 1 ns after a falling clock edge: 0 for edges 1 and 2, 1 from edge 3
* (held over edges 4 to 67), 0 from edge 68 (held over edges 69 to 132),
* then a new value at every edge from 133 on
vheld d held pwl(0 0 41n 0 41.05n {vdd} 1341n {vdd} 1341.05n 0)
vtoggle held 0 pulse(0 {vdd} 2641n 50p 50p 19.95n 40n)

* cells under test
xsaff q_saff qn_saff clk_saff d vdd vss ovela_saff_1
xdd q_dd qn_dd clk_dd d vdd vss ovela_ddsaff_1
cq_saff q_saff 0 5f
cqn_saff qn_saff 0 5f
cq_dd q_dd 0 5f
cqn_dd qn_dd 0 5f

* the PGDD-FF behind its own pulse generator
xgen p_pg clk_pg vdd vss ovela_pgen_1
xpg q_pg qn_pg p_pg d vdd vss ovela_pgddff_1
cq_pg q_pg 0 5f
cqn_pg qn_pg 0 5f

* start the DD-SAFF and the PGDD-FF holding 0: from a balanced latch their gated legs stay off
.ic v(xdd.qi)=0 v(xdd.qbi)={vdd}
.ic v(xpg.qi)=0 v(xpg.qbi)={vdd}

.tran 10p 3070n 0 100p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage time
wrdata proving.dat v(clk) v(d) v(xsaff.s) v(xsaff.r) v(q_saff) v(xdd.s) v(xdd.r) v(q_dd) v(xpg.s) v(xpg.r) v(q_pg)
.endc

.end
