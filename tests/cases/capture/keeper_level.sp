* ovela_ddsaff_1 S against its keeper, operating point
.lib "%MODELS%" mos_tt
.include "%NETLIST%"
.temp 25
.param vdd=1.2

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {vdd}
vd d 0 {vdd}
x1 q q_n clk d vdd vss ovela_ddsaff_1

* Hold the latch at 0, as the bench does
vqi x1.qi 0 0
vqbi x1.qbi 0 {vdd}

* Hold N1 at its precharged level. With the clock high N1 is a dynamic node,
* and at DC it leaks down and turns the stack off, leaving S at VDD.
vn1 x1.n1 0 {vdd}

.control
op
print v(x1.s) v(x1.n1) v(x1.qi) v(x1.qbi)
.endc

.end
