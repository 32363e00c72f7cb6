* Energy per clock cycle against data activity

* Clock every 10 ns: rising at 5 ns, falling at 10 ns in each cycle
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* Data for activity 1, 1/2, 1/4, 1/8, 1/10 and 0, moving 1.5 ns into a cycle
vd_a100 d_a100 0 pulse(0 {vdd} 1.5n 50p 50p 9.95n 20n)
vd_a50 d_a50 0 pulse(0 {vdd} 1.5n 50p 50p 19.95n 40n)
vd_a25 d_a25 0 pulse(0 {vdd} 1.5n 50p 50p 39.95n 80n)
vd_a12 d_a12 0 pulse(0 {vdd} 1.5n 50p 50p 79.95n 160n)
vd_a10 d_a10 0 pulse(0 {vdd} 1.5n 50p 50p 99.95n 200n)
vd_a0 d_a0 0 0

* Stages: a clock buffer, a data buffer, the flip-flop and its fan-out
.subckt stage_saff clock_in data_in q cell clock data load
xclock clk clock_in clock 0 sg13g2_buf_2
xdata d data_in data 0 sg13g2_buf_2
xff q qn clk d cell 0 ovela_saff_1
xq1 y1 q load 0 sg13g2_inv_1
xq2 y2 q load 0 sg13g2_inv_1
xq3 y3 q load 0 sg13g2_inv_1
xq4 y4 q load 0 sg13g2_inv_1
xqn yn qn load 0 sg13g2_inv_1
.ends

.subckt stage_ddsaff clock_in data_in q cell clock data load
xclock clk clock_in clock 0 sg13g2_buf_2
xdata d data_in data 0 sg13g2_buf_2
xff q qn clk d cell 0 ovela_ddsaff_1
xq1 y1 q load 0 sg13g2_inv_1
xq2 y2 q load 0 sg13g2_inv_1
xq3 y3 q load 0 sg13g2_inv_1
xq4 y4 q load 0 sg13g2_inv_1
xqn yn qn load 0 sg13g2_inv_1
.ends

.subckt stage_kit clock_in data_in q cell clock data load
xclock clk clock_in clock 0 sg13g2_buf_2
xdata d data_in data 0 sg13g2_buf_2
xff q qn clk d cell cell 0 sg13g2_dfrbp_1
xq1 y1 q load 0 sg13g2_inv_1
xq2 y2 q load 0 sg13g2_inv_1
xq3 y3 q load 0 sg13g2_inv_1
xq4 y4 q load 0 sg13g2_inv_1
xqn yn qn load 0 sg13g2_inv_1
.ends

* Supplies: the flip-flop, its clock buffer and its data buffer apart
vsaff_a100_cell saff_a100_cell 0 {vdd}
vsaff_a100_clock saff_a100_clock 0 {vdd}
vsaff_a100_data saff_a100_data 0 {vdd}
vsaff_a50_cell saff_a50_cell 0 {vdd}
vsaff_a50_clock saff_a50_clock 0 {vdd}
vsaff_a50_data saff_a50_data 0 {vdd}
vsaff_a25_cell saff_a25_cell 0 {vdd}
vsaff_a25_clock saff_a25_clock 0 {vdd}
vsaff_a25_data saff_a25_data 0 {vdd}
vsaff_a12_cell saff_a12_cell 0 {vdd}
vsaff_a12_clock saff_a12_clock 0 {vdd}
vsaff_a12_data saff_a12_data 0 {vdd}
vsaff_a10_cell saff_a10_cell 0 {vdd}
vsaff_a10_clock saff_a10_clock 0 {vdd}
vsaff_a10_data saff_a10_data 0 {vdd}
vsaff_a0_cell saff_a0_cell 0 {vdd}
vsaff_a0_clock saff_a0_clock 0 {vdd}
vsaff_a0_data saff_a0_data 0 {vdd}
vddsaff_a100_cell ddsaff_a100_cell 0 {vdd}
vddsaff_a100_clock ddsaff_a100_clock 0 {vdd}
vddsaff_a100_data ddsaff_a100_data 0 {vdd}
vddsaff_a50_cell ddsaff_a50_cell 0 {vdd}
vddsaff_a50_clock ddsaff_a50_clock 0 {vdd}
vddsaff_a50_data ddsaff_a50_data 0 {vdd}
vddsaff_a25_cell ddsaff_a25_cell 0 {vdd}
vddsaff_a25_clock ddsaff_a25_clock 0 {vdd}
vddsaff_a25_data ddsaff_a25_data 0 {vdd}
vddsaff_a12_cell ddsaff_a12_cell 0 {vdd}
vddsaff_a12_clock ddsaff_a12_clock 0 {vdd}
vddsaff_a12_data ddsaff_a12_data 0 {vdd}
vddsaff_a10_cell ddsaff_a10_cell 0 {vdd}
vddsaff_a10_clock ddsaff_a10_clock 0 {vdd}
vddsaff_a10_data ddsaff_a10_data 0 {vdd}
vddsaff_a0_cell ddsaff_a0_cell 0 {vdd}
vddsaff_a0_clock ddsaff_a0_clock 0 {vdd}
vddsaff_a0_data ddsaff_a0_data 0 {vdd}
vkit_a100_cell kit_a100_cell 0 {vdd}
vkit_a100_clock kit_a100_clock 0 {vdd}
vkit_a100_data kit_a100_data 0 {vdd}
vkit_a50_cell kit_a50_cell 0 {vdd}
vkit_a50_clock kit_a50_clock 0 {vdd}
vkit_a50_data kit_a50_data 0 {vdd}
vkit_a25_cell kit_a25_cell 0 {vdd}
vkit_a25_clock kit_a25_clock 0 {vdd}
vkit_a25_data kit_a25_data 0 {vdd}
vkit_a12_cell kit_a12_cell 0 {vdd}
vkit_a12_clock kit_a12_clock 0 {vdd}
vkit_a12_data kit_a12_data 0 {vdd}
vkit_a10_cell kit_a10_cell 0 {vdd}
vkit_a10_clock kit_a10_clock 0 {vdd}
vkit_a10_data kit_a10_data 0 {vdd}
vkit_a0_cell kit_a0_cell 0 {vdd}
vkit_a0_clock kit_a0_clock 0 {vdd}
vkit_a0_data kit_a0_data 0 {vdd}

* Supply the fan-out apart, because it belongs to the next stage
vload load 0 {vdd}

* Place every cell at every activity
xsaff_a100 clk d_a100 q_saff_a100 saff_a100_cell saff_a100_clock saff_a100_data load stage_saff
xsaff_a50 clk d_a50 q_saff_a50 saff_a50_cell saff_a50_clock saff_a50_data load stage_saff
xsaff_a25 clk d_a25 q_saff_a25 saff_a25_cell saff_a25_clock saff_a25_data load stage_saff
xsaff_a12 clk d_a12 q_saff_a12 saff_a12_cell saff_a12_clock saff_a12_data load stage_saff
xsaff_a10 clk d_a10 q_saff_a10 saff_a10_cell saff_a10_clock saff_a10_data load stage_saff
xsaff_a0 clk d_a0 q_saff_a0 saff_a0_cell saff_a0_clock saff_a0_data load stage_saff
xddsaff_a100 clk d_a100 q_ddsaff_a100 ddsaff_a100_cell ddsaff_a100_clock ddsaff_a100_data load stage_ddsaff
xddsaff_a50 clk d_a50 q_ddsaff_a50 ddsaff_a50_cell ddsaff_a50_clock ddsaff_a50_data load stage_ddsaff
xddsaff_a25 clk d_a25 q_ddsaff_a25 ddsaff_a25_cell ddsaff_a25_clock ddsaff_a25_data load stage_ddsaff
xddsaff_a12 clk d_a12 q_ddsaff_a12 ddsaff_a12_cell ddsaff_a12_clock ddsaff_a12_data load stage_ddsaff
xddsaff_a10 clk d_a10 q_ddsaff_a10 ddsaff_a10_cell ddsaff_a10_clock ddsaff_a10_data load stage_ddsaff
xddsaff_a0 clk d_a0 q_ddsaff_a0 ddsaff_a0_cell ddsaff_a0_clock ddsaff_a0_data load stage_ddsaff
xkit_a100 clk d_a100 q_kit_a100 kit_a100_cell kit_a100_clock kit_a100_data load stage_kit
xkit_a50 clk d_a50 q_kit_a50 kit_a50_cell kit_a50_clock kit_a50_data load stage_kit
xkit_a25 clk d_a25 q_kit_a25 kit_a25_cell kit_a25_clock kit_a25_data load stage_kit
xkit_a12 clk d_a12 q_kit_a12 kit_a12_cell kit_a12_clock kit_a12_data load stage_kit
xkit_a10 clk d_a10 q_kit_a10 kit_a10_cell kit_a10_clock kit_a10_data load stage_kit
xkit_a0 clk d_a0 q_kit_a0 kit_a0_cell kit_a0_clock kit_a0_data load stage_kit

* Add unloaded buffers for the energy that the stage buffers spend on themselves
vbare_clock bare_clock 0 {vdd}
vbare_data bare_data 0 {vdd}
xbare_clock bare_clock_out clk bare_clock 0 sg13g2_buf_2
xbare_data bare_data_out d_a100 bare_data 0 sg13g2_buf_2

* Start the DD-SAFF latches holding 0
* From a balanced latch both gated legs stay off at the first edge.
.ic v(xddsaff_a100.xff.qi)=0 v(xddsaff_a100.xff.qbi)={vdd}
.ic v(xddsaff_a50.xff.qi)=0 v(xddsaff_a50.xff.qbi)={vdd}
.ic v(xddsaff_a25.xff.qi)=0 v(xddsaff_a25.xff.qbi)={vdd}
.ic v(xddsaff_a12.xff.qi)=0 v(xddsaff_a12.xff.qbi)={vdd}
.ic v(xddsaff_a10.xff.qi)=0 v(xddsaff_a10.xff.qbi)={vdd}
.ic v(xddsaff_a0.xff.qi)=0 v(xddsaff_a0.xff.qbi)={vdd}

* Integrate the charge of every supply on a 1 pF capacitor, 1 V for 1 pC
* The integrators take part in ngspice's step control. With integ measures on
* the supply currents instead, the figures of a copy of this deck with six of
* its stages at tt 1.2 V moved by up to 8% between step limits of 50, 20 and
* 5 ps; the integrators with a 20 ps limit came within 1% of them at 5 ps.
bcharge_saff_a100_cell 0 charge_saff_a100_cell i=-i(vsaff_a100_cell)
ccharge_saff_a100_cell charge_saff_a100_cell 0 1p
bcharge_saff_a100_clock 0 charge_saff_a100_clock i=-i(vsaff_a100_clock)
ccharge_saff_a100_clock charge_saff_a100_clock 0 1p
bcharge_saff_a100_data 0 charge_saff_a100_data i=-i(vsaff_a100_data)
ccharge_saff_a100_data charge_saff_a100_data 0 1p
bcharge_saff_a50_cell 0 charge_saff_a50_cell i=-i(vsaff_a50_cell)
ccharge_saff_a50_cell charge_saff_a50_cell 0 1p
bcharge_saff_a50_clock 0 charge_saff_a50_clock i=-i(vsaff_a50_clock)
ccharge_saff_a50_clock charge_saff_a50_clock 0 1p
bcharge_saff_a50_data 0 charge_saff_a50_data i=-i(vsaff_a50_data)
ccharge_saff_a50_data charge_saff_a50_data 0 1p
bcharge_saff_a25_cell 0 charge_saff_a25_cell i=-i(vsaff_a25_cell)
ccharge_saff_a25_cell charge_saff_a25_cell 0 1p
bcharge_saff_a25_clock 0 charge_saff_a25_clock i=-i(vsaff_a25_clock)
ccharge_saff_a25_clock charge_saff_a25_clock 0 1p
bcharge_saff_a25_data 0 charge_saff_a25_data i=-i(vsaff_a25_data)
ccharge_saff_a25_data charge_saff_a25_data 0 1p
bcharge_saff_a12_cell 0 charge_saff_a12_cell i=-i(vsaff_a12_cell)
ccharge_saff_a12_cell charge_saff_a12_cell 0 1p
bcharge_saff_a12_clock 0 charge_saff_a12_clock i=-i(vsaff_a12_clock)
ccharge_saff_a12_clock charge_saff_a12_clock 0 1p
bcharge_saff_a12_data 0 charge_saff_a12_data i=-i(vsaff_a12_data)
ccharge_saff_a12_data charge_saff_a12_data 0 1p
bcharge_saff_a10_cell 0 charge_saff_a10_cell i=-i(vsaff_a10_cell)
ccharge_saff_a10_cell charge_saff_a10_cell 0 1p
bcharge_saff_a10_clock 0 charge_saff_a10_clock i=-i(vsaff_a10_clock)
ccharge_saff_a10_clock charge_saff_a10_clock 0 1p
bcharge_saff_a10_data 0 charge_saff_a10_data i=-i(vsaff_a10_data)
ccharge_saff_a10_data charge_saff_a10_data 0 1p
bcharge_saff_a0_cell 0 charge_saff_a0_cell i=-i(vsaff_a0_cell)
ccharge_saff_a0_cell charge_saff_a0_cell 0 1p
bcharge_saff_a0_clock 0 charge_saff_a0_clock i=-i(vsaff_a0_clock)
ccharge_saff_a0_clock charge_saff_a0_clock 0 1p
bcharge_saff_a0_data 0 charge_saff_a0_data i=-i(vsaff_a0_data)
ccharge_saff_a0_data charge_saff_a0_data 0 1p
bcharge_ddsaff_a100_cell 0 charge_ddsaff_a100_cell i=-i(vddsaff_a100_cell)
ccharge_ddsaff_a100_cell charge_ddsaff_a100_cell 0 1p
bcharge_ddsaff_a100_clock 0 charge_ddsaff_a100_clock i=-i(vddsaff_a100_clock)
ccharge_ddsaff_a100_clock charge_ddsaff_a100_clock 0 1p
bcharge_ddsaff_a100_data 0 charge_ddsaff_a100_data i=-i(vddsaff_a100_data)
ccharge_ddsaff_a100_data charge_ddsaff_a100_data 0 1p
bcharge_ddsaff_a50_cell 0 charge_ddsaff_a50_cell i=-i(vddsaff_a50_cell)
ccharge_ddsaff_a50_cell charge_ddsaff_a50_cell 0 1p
bcharge_ddsaff_a50_clock 0 charge_ddsaff_a50_clock i=-i(vddsaff_a50_clock)
ccharge_ddsaff_a50_clock charge_ddsaff_a50_clock 0 1p
bcharge_ddsaff_a50_data 0 charge_ddsaff_a50_data i=-i(vddsaff_a50_data)
ccharge_ddsaff_a50_data charge_ddsaff_a50_data 0 1p
bcharge_ddsaff_a25_cell 0 charge_ddsaff_a25_cell i=-i(vddsaff_a25_cell)
ccharge_ddsaff_a25_cell charge_ddsaff_a25_cell 0 1p
bcharge_ddsaff_a25_clock 0 charge_ddsaff_a25_clock i=-i(vddsaff_a25_clock)
ccharge_ddsaff_a25_clock charge_ddsaff_a25_clock 0 1p
bcharge_ddsaff_a25_data 0 charge_ddsaff_a25_data i=-i(vddsaff_a25_data)
ccharge_ddsaff_a25_data charge_ddsaff_a25_data 0 1p
bcharge_ddsaff_a12_cell 0 charge_ddsaff_a12_cell i=-i(vddsaff_a12_cell)
ccharge_ddsaff_a12_cell charge_ddsaff_a12_cell 0 1p
bcharge_ddsaff_a12_clock 0 charge_ddsaff_a12_clock i=-i(vddsaff_a12_clock)
ccharge_ddsaff_a12_clock charge_ddsaff_a12_clock 0 1p
bcharge_ddsaff_a12_data 0 charge_ddsaff_a12_data i=-i(vddsaff_a12_data)
ccharge_ddsaff_a12_data charge_ddsaff_a12_data 0 1p
bcharge_ddsaff_a10_cell 0 charge_ddsaff_a10_cell i=-i(vddsaff_a10_cell)
ccharge_ddsaff_a10_cell charge_ddsaff_a10_cell 0 1p
bcharge_ddsaff_a10_clock 0 charge_ddsaff_a10_clock i=-i(vddsaff_a10_clock)
ccharge_ddsaff_a10_clock charge_ddsaff_a10_clock 0 1p
bcharge_ddsaff_a10_data 0 charge_ddsaff_a10_data i=-i(vddsaff_a10_data)
ccharge_ddsaff_a10_data charge_ddsaff_a10_data 0 1p
bcharge_ddsaff_a0_cell 0 charge_ddsaff_a0_cell i=-i(vddsaff_a0_cell)
ccharge_ddsaff_a0_cell charge_ddsaff_a0_cell 0 1p
bcharge_ddsaff_a0_clock 0 charge_ddsaff_a0_clock i=-i(vddsaff_a0_clock)
ccharge_ddsaff_a0_clock charge_ddsaff_a0_clock 0 1p
bcharge_ddsaff_a0_data 0 charge_ddsaff_a0_data i=-i(vddsaff_a0_data)
ccharge_ddsaff_a0_data charge_ddsaff_a0_data 0 1p
bcharge_kit_a100_cell 0 charge_kit_a100_cell i=-i(vkit_a100_cell)
ccharge_kit_a100_cell charge_kit_a100_cell 0 1p
bcharge_kit_a100_clock 0 charge_kit_a100_clock i=-i(vkit_a100_clock)
ccharge_kit_a100_clock charge_kit_a100_clock 0 1p
bcharge_kit_a100_data 0 charge_kit_a100_data i=-i(vkit_a100_data)
ccharge_kit_a100_data charge_kit_a100_data 0 1p
bcharge_kit_a50_cell 0 charge_kit_a50_cell i=-i(vkit_a50_cell)
ccharge_kit_a50_cell charge_kit_a50_cell 0 1p
bcharge_kit_a50_clock 0 charge_kit_a50_clock i=-i(vkit_a50_clock)
ccharge_kit_a50_clock charge_kit_a50_clock 0 1p
bcharge_kit_a50_data 0 charge_kit_a50_data i=-i(vkit_a50_data)
ccharge_kit_a50_data charge_kit_a50_data 0 1p
bcharge_kit_a25_cell 0 charge_kit_a25_cell i=-i(vkit_a25_cell)
ccharge_kit_a25_cell charge_kit_a25_cell 0 1p
bcharge_kit_a25_clock 0 charge_kit_a25_clock i=-i(vkit_a25_clock)
ccharge_kit_a25_clock charge_kit_a25_clock 0 1p
bcharge_kit_a25_data 0 charge_kit_a25_data i=-i(vkit_a25_data)
ccharge_kit_a25_data charge_kit_a25_data 0 1p
bcharge_kit_a12_cell 0 charge_kit_a12_cell i=-i(vkit_a12_cell)
ccharge_kit_a12_cell charge_kit_a12_cell 0 1p
bcharge_kit_a12_clock 0 charge_kit_a12_clock i=-i(vkit_a12_clock)
ccharge_kit_a12_clock charge_kit_a12_clock 0 1p
bcharge_kit_a12_data 0 charge_kit_a12_data i=-i(vkit_a12_data)
ccharge_kit_a12_data charge_kit_a12_data 0 1p
bcharge_kit_a10_cell 0 charge_kit_a10_cell i=-i(vkit_a10_cell)
ccharge_kit_a10_cell charge_kit_a10_cell 0 1p
bcharge_kit_a10_clock 0 charge_kit_a10_clock i=-i(vkit_a10_clock)
ccharge_kit_a10_clock charge_kit_a10_clock 0 1p
bcharge_kit_a10_data 0 charge_kit_a10_data i=-i(vkit_a10_data)
ccharge_kit_a10_data charge_kit_a10_data 0 1p
bcharge_kit_a0_cell 0 charge_kit_a0_cell i=-i(vkit_a0_cell)
ccharge_kit_a0_cell charge_kit_a0_cell 0 1p
bcharge_kit_a0_clock 0 charge_kit_a0_clock i=-i(vkit_a0_clock)
ccharge_kit_a0_clock charge_kit_a0_clock 0 1p
bcharge_kit_a0_data 0 charge_kit_a0_data i=-i(vkit_a0_data)
ccharge_kit_a0_data charge_kit_a0_data 0 1p
bcharge_bare_clock 0 charge_bare_clock i=-i(vbare_clock)
ccharge_bare_clock charge_bare_clock 0 1p
bcharge_bare_data 0 charge_bare_data i=-i(vbare_data)
ccharge_bare_data charge_bare_data 0 1p

* Start every integrator empty, because nothing else sets its level
.ic v(charge_saff_a100_cell)=0
.ic v(charge_saff_a100_clock)=0
.ic v(charge_saff_a100_data)=0
.ic v(charge_saff_a50_cell)=0
.ic v(charge_saff_a50_clock)=0
.ic v(charge_saff_a50_data)=0
.ic v(charge_saff_a25_cell)=0
.ic v(charge_saff_a25_clock)=0
.ic v(charge_saff_a25_data)=0
.ic v(charge_saff_a12_cell)=0
.ic v(charge_saff_a12_clock)=0
.ic v(charge_saff_a12_data)=0
.ic v(charge_saff_a10_cell)=0
.ic v(charge_saff_a10_clock)=0
.ic v(charge_saff_a10_data)=0
.ic v(charge_saff_a0_cell)=0
.ic v(charge_saff_a0_clock)=0
.ic v(charge_saff_a0_data)=0
.ic v(charge_ddsaff_a100_cell)=0
.ic v(charge_ddsaff_a100_clock)=0
.ic v(charge_ddsaff_a100_data)=0
.ic v(charge_ddsaff_a50_cell)=0
.ic v(charge_ddsaff_a50_clock)=0
.ic v(charge_ddsaff_a50_data)=0
.ic v(charge_ddsaff_a25_cell)=0
.ic v(charge_ddsaff_a25_clock)=0
.ic v(charge_ddsaff_a25_data)=0
.ic v(charge_ddsaff_a12_cell)=0
.ic v(charge_ddsaff_a12_clock)=0
.ic v(charge_ddsaff_a12_data)=0
.ic v(charge_ddsaff_a10_cell)=0
.ic v(charge_ddsaff_a10_clock)=0
.ic v(charge_ddsaff_a10_data)=0
.ic v(charge_ddsaff_a0_cell)=0
.ic v(charge_ddsaff_a0_clock)=0
.ic v(charge_ddsaff_a0_data)=0
.ic v(charge_kit_a100_cell)=0
.ic v(charge_kit_a100_clock)=0
.ic v(charge_kit_a100_data)=0
.ic v(charge_kit_a50_cell)=0
.ic v(charge_kit_a50_clock)=0
.ic v(charge_kit_a50_data)=0
.ic v(charge_kit_a25_cell)=0
.ic v(charge_kit_a25_clock)=0
.ic v(charge_kit_a25_data)=0
.ic v(charge_kit_a12_cell)=0
.ic v(charge_kit_a12_clock)=0
.ic v(charge_kit_a12_data)=0
.ic v(charge_kit_a10_cell)=0
.ic v(charge_kit_a10_clock)=0
.ic v(charge_kit_a10_data)=0
.ic v(charge_kit_a0_cell)=0
.ic v(charge_kit_a0_clock)=0
.ic v(charge_kit_a0_data)=0
.ic v(charge_bare_clock)=0
.ic v(charge_bare_data)=0

* Compare Q with D over the last 3 ns of every cycle
vstrobe strobe 0 pulse(0 1 8n 50p 50p 2.9n 10n)
bsaff_wrong saff_wrong 0 v={1/(vdd*vdd)}*v(strobe)*(
+ v(q_saff_a100)*({vdd}-v(d_a100)) + ({vdd}-v(q_saff_a100))*v(d_a100) +
+ v(q_saff_a50)*({vdd}-v(d_a50)) + ({vdd}-v(q_saff_a50))*v(d_a50) +
+ v(q_saff_a25)*({vdd}-v(d_a25)) + ({vdd}-v(q_saff_a25))*v(d_a25) +
+ v(q_saff_a12)*({vdd}-v(d_a12)) + ({vdd}-v(q_saff_a12))*v(d_a12) +
+ v(q_saff_a10)*({vdd}-v(d_a10)) + ({vdd}-v(q_saff_a10))*v(d_a10) +
+ v(q_saff_a0)*({vdd}-v(d_a0)) + ({vdd}-v(q_saff_a0))*v(d_a0))
bddsaff_wrong ddsaff_wrong 0 v={1/(vdd*vdd)}*v(strobe)*(
+ v(q_ddsaff_a100)*({vdd}-v(d_a100)) + ({vdd}-v(q_ddsaff_a100))*v(d_a100) +
+ v(q_ddsaff_a50)*({vdd}-v(d_a50)) + ({vdd}-v(q_ddsaff_a50))*v(d_a50) +
+ v(q_ddsaff_a25)*({vdd}-v(d_a25)) + ({vdd}-v(q_ddsaff_a25))*v(d_a25) +
+ v(q_ddsaff_a12)*({vdd}-v(d_a12)) + ({vdd}-v(q_ddsaff_a12))*v(d_a12) +
+ v(q_ddsaff_a10)*({vdd}-v(d_a10)) + ({vdd}-v(q_ddsaff_a10))*v(d_a10) +
+ v(q_ddsaff_a0)*({vdd}-v(d_a0)) + ({vdd}-v(q_ddsaff_a0))*v(d_a0))
bkit_wrong kit_wrong 0 v={1/(vdd*vdd)}*v(strobe)*(
+ v(q_kit_a100)*({vdd}-v(d_a100)) + ({vdd}-v(q_kit_a100))*v(d_a100) +
+ v(q_kit_a50)*({vdd}-v(d_a50)) + ({vdd}-v(q_kit_a50))*v(d_a50) +
+ v(q_kit_a25)*({vdd}-v(d_a25)) + ({vdd}-v(q_kit_a25))*v(d_a25) +
+ v(q_kit_a12)*({vdd}-v(d_a12)) + ({vdd}-v(q_kit_a12))*v(d_a12) +
+ v(q_kit_a10)*({vdd}-v(d_a10)) + ({vdd}-v(q_kit_a10))*v(d_a10) +
+ v(q_kit_a0)*({vdd}-v(d_a0)) + ({vdd}-v(q_kit_a0))*v(d_a0))

* Settle for 4.8 cycles, then take whole data periods: 16 cycles from 48 ns
* to 208 ns, and 20 cycles to 248 ns at activity 1/10. Each window holds as
* many rises of Q as falls, and Q's fan-out is charged on a rise only.
.option method=gear
.tran 20p 250n 0 20p

* Read the charge of every supply at both ends of its window
.meas tran saff_a100_cell_start find v(charge_saff_a100_cell) at=48n
.meas tran saff_a100_cell_end find v(charge_saff_a100_cell) at=208n
.meas tran saff_a100_clock_start find v(charge_saff_a100_clock) at=48n
.meas tran saff_a100_clock_end find v(charge_saff_a100_clock) at=208n
.meas tran saff_a100_data_start find v(charge_saff_a100_data) at=48n
.meas tran saff_a100_data_end find v(charge_saff_a100_data) at=208n
.meas tran saff_a50_cell_start find v(charge_saff_a50_cell) at=48n
.meas tran saff_a50_cell_end find v(charge_saff_a50_cell) at=208n
.meas tran saff_a50_clock_start find v(charge_saff_a50_clock) at=48n
.meas tran saff_a50_clock_end find v(charge_saff_a50_clock) at=208n
.meas tran saff_a50_data_start find v(charge_saff_a50_data) at=48n
.meas tran saff_a50_data_end find v(charge_saff_a50_data) at=208n
.meas tran saff_a25_cell_start find v(charge_saff_a25_cell) at=48n
.meas tran saff_a25_cell_end find v(charge_saff_a25_cell) at=208n
.meas tran saff_a25_clock_start find v(charge_saff_a25_clock) at=48n
.meas tran saff_a25_clock_end find v(charge_saff_a25_clock) at=208n
.meas tran saff_a25_data_start find v(charge_saff_a25_data) at=48n
.meas tran saff_a25_data_end find v(charge_saff_a25_data) at=208n
.meas tran saff_a12_cell_start find v(charge_saff_a12_cell) at=48n
.meas tran saff_a12_cell_end find v(charge_saff_a12_cell) at=208n
.meas tran saff_a12_clock_start find v(charge_saff_a12_clock) at=48n
.meas tran saff_a12_clock_end find v(charge_saff_a12_clock) at=208n
.meas tran saff_a12_data_start find v(charge_saff_a12_data) at=48n
.meas tran saff_a12_data_end find v(charge_saff_a12_data) at=208n
.meas tran saff_a10_cell_start find v(charge_saff_a10_cell) at=48n
.meas tran saff_a10_cell_end find v(charge_saff_a10_cell) at=248n
.meas tran saff_a10_clock_start find v(charge_saff_a10_clock) at=48n
.meas tran saff_a10_clock_end find v(charge_saff_a10_clock) at=248n
.meas tran saff_a10_data_start find v(charge_saff_a10_data) at=48n
.meas tran saff_a10_data_end find v(charge_saff_a10_data) at=248n
.meas tran saff_a0_cell_start find v(charge_saff_a0_cell) at=48n
.meas tran saff_a0_cell_end find v(charge_saff_a0_cell) at=208n
.meas tran saff_a0_clock_start find v(charge_saff_a0_clock) at=48n
.meas tran saff_a0_clock_end find v(charge_saff_a0_clock) at=208n
.meas tran saff_a0_data_start find v(charge_saff_a0_data) at=48n
.meas tran saff_a0_data_end find v(charge_saff_a0_data) at=208n
.meas tran ddsaff_a100_cell_start find v(charge_ddsaff_a100_cell) at=48n
.meas tran ddsaff_a100_cell_end find v(charge_ddsaff_a100_cell) at=208n
.meas tran ddsaff_a100_clock_start find v(charge_ddsaff_a100_clock) at=48n
.meas tran ddsaff_a100_clock_end find v(charge_ddsaff_a100_clock) at=208n
.meas tran ddsaff_a100_data_start find v(charge_ddsaff_a100_data) at=48n
.meas tran ddsaff_a100_data_end find v(charge_ddsaff_a100_data) at=208n
.meas tran ddsaff_a50_cell_start find v(charge_ddsaff_a50_cell) at=48n
.meas tran ddsaff_a50_cell_end find v(charge_ddsaff_a50_cell) at=208n
.meas tran ddsaff_a50_clock_start find v(charge_ddsaff_a50_clock) at=48n
.meas tran ddsaff_a50_clock_end find v(charge_ddsaff_a50_clock) at=208n
.meas tran ddsaff_a50_data_start find v(charge_ddsaff_a50_data) at=48n
.meas tran ddsaff_a50_data_end find v(charge_ddsaff_a50_data) at=208n
.meas tran ddsaff_a25_cell_start find v(charge_ddsaff_a25_cell) at=48n
.meas tran ddsaff_a25_cell_end find v(charge_ddsaff_a25_cell) at=208n
.meas tran ddsaff_a25_clock_start find v(charge_ddsaff_a25_clock) at=48n
.meas tran ddsaff_a25_clock_end find v(charge_ddsaff_a25_clock) at=208n
.meas tran ddsaff_a25_data_start find v(charge_ddsaff_a25_data) at=48n
.meas tran ddsaff_a25_data_end find v(charge_ddsaff_a25_data) at=208n
.meas tran ddsaff_a12_cell_start find v(charge_ddsaff_a12_cell) at=48n
.meas tran ddsaff_a12_cell_end find v(charge_ddsaff_a12_cell) at=208n
.meas tran ddsaff_a12_clock_start find v(charge_ddsaff_a12_clock) at=48n
.meas tran ddsaff_a12_clock_end find v(charge_ddsaff_a12_clock) at=208n
.meas tran ddsaff_a12_data_start find v(charge_ddsaff_a12_data) at=48n
.meas tran ddsaff_a12_data_end find v(charge_ddsaff_a12_data) at=208n
.meas tran ddsaff_a10_cell_start find v(charge_ddsaff_a10_cell) at=48n
.meas tran ddsaff_a10_cell_end find v(charge_ddsaff_a10_cell) at=248n
.meas tran ddsaff_a10_clock_start find v(charge_ddsaff_a10_clock) at=48n
.meas tran ddsaff_a10_clock_end find v(charge_ddsaff_a10_clock) at=248n
.meas tran ddsaff_a10_data_start find v(charge_ddsaff_a10_data) at=48n
.meas tran ddsaff_a10_data_end find v(charge_ddsaff_a10_data) at=248n
.meas tran ddsaff_a0_cell_start find v(charge_ddsaff_a0_cell) at=48n
.meas tran ddsaff_a0_cell_end find v(charge_ddsaff_a0_cell) at=208n
.meas tran ddsaff_a0_clock_start find v(charge_ddsaff_a0_clock) at=48n
.meas tran ddsaff_a0_clock_end find v(charge_ddsaff_a0_clock) at=208n
.meas tran ddsaff_a0_data_start find v(charge_ddsaff_a0_data) at=48n
.meas tran ddsaff_a0_data_end find v(charge_ddsaff_a0_data) at=208n
.meas tran kit_a100_cell_start find v(charge_kit_a100_cell) at=48n
.meas tran kit_a100_cell_end find v(charge_kit_a100_cell) at=208n
.meas tran kit_a100_clock_start find v(charge_kit_a100_clock) at=48n
.meas tran kit_a100_clock_end find v(charge_kit_a100_clock) at=208n
.meas tran kit_a100_data_start find v(charge_kit_a100_data) at=48n
.meas tran kit_a100_data_end find v(charge_kit_a100_data) at=208n
.meas tran kit_a50_cell_start find v(charge_kit_a50_cell) at=48n
.meas tran kit_a50_cell_end find v(charge_kit_a50_cell) at=208n
.meas tran kit_a50_clock_start find v(charge_kit_a50_clock) at=48n
.meas tran kit_a50_clock_end find v(charge_kit_a50_clock) at=208n
.meas tran kit_a50_data_start find v(charge_kit_a50_data) at=48n
.meas tran kit_a50_data_end find v(charge_kit_a50_data) at=208n
.meas tran kit_a25_cell_start find v(charge_kit_a25_cell) at=48n
.meas tran kit_a25_cell_end find v(charge_kit_a25_cell) at=208n
.meas tran kit_a25_clock_start find v(charge_kit_a25_clock) at=48n
.meas tran kit_a25_clock_end find v(charge_kit_a25_clock) at=208n
.meas tran kit_a25_data_start find v(charge_kit_a25_data) at=48n
.meas tran kit_a25_data_end find v(charge_kit_a25_data) at=208n
.meas tran kit_a12_cell_start find v(charge_kit_a12_cell) at=48n
.meas tran kit_a12_cell_end find v(charge_kit_a12_cell) at=208n
.meas tran kit_a12_clock_start find v(charge_kit_a12_clock) at=48n
.meas tran kit_a12_clock_end find v(charge_kit_a12_clock) at=208n
.meas tran kit_a12_data_start find v(charge_kit_a12_data) at=48n
.meas tran kit_a12_data_end find v(charge_kit_a12_data) at=208n
.meas tran kit_a10_cell_start find v(charge_kit_a10_cell) at=48n
.meas tran kit_a10_cell_end find v(charge_kit_a10_cell) at=248n
.meas tran kit_a10_clock_start find v(charge_kit_a10_clock) at=48n
.meas tran kit_a10_clock_end find v(charge_kit_a10_clock) at=248n
.meas tran kit_a10_data_start find v(charge_kit_a10_data) at=48n
.meas tran kit_a10_data_end find v(charge_kit_a10_data) at=248n
.meas tran kit_a0_cell_start find v(charge_kit_a0_cell) at=48n
.meas tran kit_a0_cell_end find v(charge_kit_a0_cell) at=208n
.meas tran kit_a0_clock_start find v(charge_kit_a0_clock) at=48n
.meas tran kit_a0_clock_end find v(charge_kit_a0_clock) at=208n
.meas tran kit_a0_data_start find v(charge_kit_a0_data) at=48n
.meas tran kit_a0_data_end find v(charge_kit_a0_data) at=208n
.meas tran bare_clock_start find v(charge_bare_clock) at=48n
.meas tran bare_clock_end find v(charge_bare_clock) at=208n
.meas tran bare_data_start find v(charge_bare_data) at=48n
.meas tran bare_data_end find v(charge_bare_data) at=208n

* Turn each window's charge into energy, in fJ
.meas tran saff_a100_cell_fj param='vdd*(saff_a100_cell_end - saff_a100_cell_start)*1e3'
.meas tran saff_a100_clock_fj param='vdd*(saff_a100_clock_end - saff_a100_clock_start)*1e3'
.meas tran saff_a100_data_fj param='vdd*(saff_a100_data_end - saff_a100_data_start)*1e3'
.meas tran saff_a50_cell_fj param='vdd*(saff_a50_cell_end - saff_a50_cell_start)*1e3'
.meas tran saff_a50_clock_fj param='vdd*(saff_a50_clock_end - saff_a50_clock_start)*1e3'
.meas tran saff_a50_data_fj param='vdd*(saff_a50_data_end - saff_a50_data_start)*1e3'
.meas tran saff_a25_cell_fj param='vdd*(saff_a25_cell_end - saff_a25_cell_start)*1e3'
.meas tran saff_a25_clock_fj param='vdd*(saff_a25_clock_end - saff_a25_clock_start)*1e3'
.meas tran saff_a25_data_fj param='vdd*(saff_a25_data_end - saff_a25_data_start)*1e3'
.meas tran saff_a12_cell_fj param='vdd*(saff_a12_cell_end - saff_a12_cell_start)*1e3'
.meas tran saff_a12_clock_fj param='vdd*(saff_a12_clock_end - saff_a12_clock_start)*1e3'
.meas tran saff_a12_data_fj param='vdd*(saff_a12_data_end - saff_a12_data_start)*1e3'
.meas tran saff_a10_cell_fj param='vdd*(saff_a10_cell_end - saff_a10_cell_start)*1e3'
.meas tran saff_a10_clock_fj param='vdd*(saff_a10_clock_end - saff_a10_clock_start)*1e3'
.meas tran saff_a10_data_fj param='vdd*(saff_a10_data_end - saff_a10_data_start)*1e3'
.meas tran saff_a0_cell_fj param='vdd*(saff_a0_cell_end - saff_a0_cell_start)*1e3'
.meas tran saff_a0_clock_fj param='vdd*(saff_a0_clock_end - saff_a0_clock_start)*1e3'
.meas tran saff_a0_data_fj param='vdd*(saff_a0_data_end - saff_a0_data_start)*1e3'
.meas tran ddsaff_a100_cell_fj param='vdd*(ddsaff_a100_cell_end - ddsaff_a100_cell_start)*1e3'
.meas tran ddsaff_a100_clock_fj param='vdd*(ddsaff_a100_clock_end - ddsaff_a100_clock_start)*1e3'
.meas tran ddsaff_a100_data_fj param='vdd*(ddsaff_a100_data_end - ddsaff_a100_data_start)*1e3'
.meas tran ddsaff_a50_cell_fj param='vdd*(ddsaff_a50_cell_end - ddsaff_a50_cell_start)*1e3'
.meas tran ddsaff_a50_clock_fj param='vdd*(ddsaff_a50_clock_end - ddsaff_a50_clock_start)*1e3'
.meas tran ddsaff_a50_data_fj param='vdd*(ddsaff_a50_data_end - ddsaff_a50_data_start)*1e3'
.meas tran ddsaff_a25_cell_fj param='vdd*(ddsaff_a25_cell_end - ddsaff_a25_cell_start)*1e3'
.meas tran ddsaff_a25_clock_fj param='vdd*(ddsaff_a25_clock_end - ddsaff_a25_clock_start)*1e3'
.meas tran ddsaff_a25_data_fj param='vdd*(ddsaff_a25_data_end - ddsaff_a25_data_start)*1e3'
.meas tran ddsaff_a12_cell_fj param='vdd*(ddsaff_a12_cell_end - ddsaff_a12_cell_start)*1e3'
.meas tran ddsaff_a12_clock_fj param='vdd*(ddsaff_a12_clock_end - ddsaff_a12_clock_start)*1e3'
.meas tran ddsaff_a12_data_fj param='vdd*(ddsaff_a12_data_end - ddsaff_a12_data_start)*1e3'
.meas tran ddsaff_a10_cell_fj param='vdd*(ddsaff_a10_cell_end - ddsaff_a10_cell_start)*1e3'
.meas tran ddsaff_a10_clock_fj param='vdd*(ddsaff_a10_clock_end - ddsaff_a10_clock_start)*1e3'
.meas tran ddsaff_a10_data_fj param='vdd*(ddsaff_a10_data_end - ddsaff_a10_data_start)*1e3'
.meas tran ddsaff_a0_cell_fj param='vdd*(ddsaff_a0_cell_end - ddsaff_a0_cell_start)*1e3'
.meas tran ddsaff_a0_clock_fj param='vdd*(ddsaff_a0_clock_end - ddsaff_a0_clock_start)*1e3'
.meas tran ddsaff_a0_data_fj param='vdd*(ddsaff_a0_data_end - ddsaff_a0_data_start)*1e3'
.meas tran kit_a100_cell_fj param='vdd*(kit_a100_cell_end - kit_a100_cell_start)*1e3'
.meas tran kit_a100_clock_fj param='vdd*(kit_a100_clock_end - kit_a100_clock_start)*1e3'
.meas tran kit_a100_data_fj param='vdd*(kit_a100_data_end - kit_a100_data_start)*1e3'
.meas tran kit_a50_cell_fj param='vdd*(kit_a50_cell_end - kit_a50_cell_start)*1e3'
.meas tran kit_a50_clock_fj param='vdd*(kit_a50_clock_end - kit_a50_clock_start)*1e3'
.meas tran kit_a50_data_fj param='vdd*(kit_a50_data_end - kit_a50_data_start)*1e3'
.meas tran kit_a25_cell_fj param='vdd*(kit_a25_cell_end - kit_a25_cell_start)*1e3'
.meas tran kit_a25_clock_fj param='vdd*(kit_a25_clock_end - kit_a25_clock_start)*1e3'
.meas tran kit_a25_data_fj param='vdd*(kit_a25_data_end - kit_a25_data_start)*1e3'
.meas tran kit_a12_cell_fj param='vdd*(kit_a12_cell_end - kit_a12_cell_start)*1e3'
.meas tran kit_a12_clock_fj param='vdd*(kit_a12_clock_end - kit_a12_clock_start)*1e3'
.meas tran kit_a12_data_fj param='vdd*(kit_a12_data_end - kit_a12_data_start)*1e3'
.meas tran kit_a10_cell_fj param='vdd*(kit_a10_cell_end - kit_a10_cell_start)*1e3'
.meas tran kit_a10_clock_fj param='vdd*(kit_a10_clock_end - kit_a10_clock_start)*1e3'
.meas tran kit_a10_data_fj param='vdd*(kit_a10_data_end - kit_a10_data_start)*1e3'
.meas tran kit_a0_cell_fj param='vdd*(kit_a0_cell_end - kit_a0_cell_start)*1e3'
.meas tran kit_a0_clock_fj param='vdd*(kit_a0_clock_end - kit_a0_clock_start)*1e3'
.meas tran kit_a0_data_fj param='vdd*(kit_a0_data_end - kit_a0_data_start)*1e3'
.meas tran bare_clock_fj param='vdd*(bare_clock_end - bare_clock_start)*1e3'
.meas tran bare_data_fj param='vdd*(bare_data_end - bare_data_start)*1e3'

* Take the bare buffers' share from the buffer supplies
* Over 16 cycles the bare clock buffer sees 16 cycles and the bare data buffer
* 16 data edges, so a stage gets 1/16 of each for every cycle and every data
* edge of its own window.
.meas tran saff_a100_pins_fj param='saff_a100_clock_fj - 16/16*bare_clock_fj + saff_a100_data_fj - 16/16*bare_data_fj'
.meas tran saff_a50_pins_fj param='saff_a50_clock_fj - 16/16*bare_clock_fj + saff_a50_data_fj - 8/16*bare_data_fj'
.meas tran saff_a25_pins_fj param='saff_a25_clock_fj - 16/16*bare_clock_fj + saff_a25_data_fj - 4/16*bare_data_fj'
.meas tran saff_a12_pins_fj param='saff_a12_clock_fj - 16/16*bare_clock_fj + saff_a12_data_fj - 2/16*bare_data_fj'
.meas tran saff_a10_pins_fj param='saff_a10_clock_fj - 20/16*bare_clock_fj + saff_a10_data_fj - 2/16*bare_data_fj'
.meas tran saff_a0_pins_fj param='saff_a0_clock_fj - 16/16*bare_clock_fj + saff_a0_data_fj - 0/16*bare_data_fj'
.meas tran ddsaff_a100_pins_fj param='ddsaff_a100_clock_fj - 16/16*bare_clock_fj + ddsaff_a100_data_fj - 16/16*bare_data_fj'
.meas tran ddsaff_a50_pins_fj param='ddsaff_a50_clock_fj - 16/16*bare_clock_fj + ddsaff_a50_data_fj - 8/16*bare_data_fj'
.meas tran ddsaff_a25_pins_fj param='ddsaff_a25_clock_fj - 16/16*bare_clock_fj + ddsaff_a25_data_fj - 4/16*bare_data_fj'
.meas tran ddsaff_a12_pins_fj param='ddsaff_a12_clock_fj - 16/16*bare_clock_fj + ddsaff_a12_data_fj - 2/16*bare_data_fj'
.meas tran ddsaff_a10_pins_fj param='ddsaff_a10_clock_fj - 20/16*bare_clock_fj + ddsaff_a10_data_fj - 2/16*bare_data_fj'
.meas tran ddsaff_a0_pins_fj param='ddsaff_a0_clock_fj - 16/16*bare_clock_fj + ddsaff_a0_data_fj - 0/16*bare_data_fj'
.meas tran kit_a100_pins_fj param='kit_a100_clock_fj - 16/16*bare_clock_fj + kit_a100_data_fj - 16/16*bare_data_fj'
.meas tran kit_a50_pins_fj param='kit_a50_clock_fj - 16/16*bare_clock_fj + kit_a50_data_fj - 8/16*bare_data_fj'
.meas tran kit_a25_pins_fj param='kit_a25_clock_fj - 16/16*bare_clock_fj + kit_a25_data_fj - 4/16*bare_data_fj'
.meas tran kit_a12_pins_fj param='kit_a12_clock_fj - 16/16*bare_clock_fj + kit_a12_data_fj - 2/16*bare_data_fj'
.meas tran kit_a10_pins_fj param='kit_a10_clock_fj - 20/16*bare_clock_fj + kit_a10_data_fj - 2/16*bare_data_fj'
.meas tran kit_a0_pins_fj param='kit_a0_clock_fj - 16/16*bare_clock_fj + kit_a0_data_fj - 0/16*bare_data_fj'

* Sum the cell and its pins, per cycle
.meas tran saff_energy_a100_fj param='(saff_a100_cell_fj + saff_a100_pins_fj)/16'
.meas tran saff_energy_a50_fj param='(saff_a50_cell_fj + saff_a50_pins_fj)/16'
.meas tran saff_energy_a25_fj param='(saff_a25_cell_fj + saff_a25_pins_fj)/16'
.meas tran saff_energy_a12_fj param='(saff_a12_cell_fj + saff_a12_pins_fj)/16'
.meas tran saff_energy_a10_fj param='(saff_a10_cell_fj + saff_a10_pins_fj)/20'
.meas tran saff_energy_a0_fj param='(saff_a0_cell_fj + saff_a0_pins_fj)/16'
.meas tran ddsaff_energy_a100_fj param='(ddsaff_a100_cell_fj + ddsaff_a100_pins_fj)/16'
.meas tran ddsaff_energy_a50_fj param='(ddsaff_a50_cell_fj + ddsaff_a50_pins_fj)/16'
.meas tran ddsaff_energy_a25_fj param='(ddsaff_a25_cell_fj + ddsaff_a25_pins_fj)/16'
.meas tran ddsaff_energy_a12_fj param='(ddsaff_a12_cell_fj + ddsaff_a12_pins_fj)/16'
.meas tran ddsaff_energy_a10_fj param='(ddsaff_a10_cell_fj + ddsaff_a10_pins_fj)/20'
.meas tran ddsaff_energy_a0_fj param='(ddsaff_a0_cell_fj + ddsaff_a0_pins_fj)/16'
.meas tran kit_energy_a100_fj param='(kit_a100_cell_fj + kit_a100_pins_fj)/16'
.meas tran kit_energy_a50_fj param='(kit_a50_cell_fj + kit_a50_pins_fj)/16'
.meas tran kit_energy_a25_fj param='(kit_a25_cell_fj + kit_a25_pins_fj)/16'
.meas tran kit_energy_a12_fj param='(kit_a12_cell_fj + kit_a12_pins_fj)/16'
.meas tran kit_energy_a10_fj param='(kit_a10_cell_fj + kit_a10_pins_fj)/20'
.meas tran kit_energy_a0_fj param='(kit_a0_cell_fj + kit_a0_pins_fj)/16'

* Compare the DD-SAFF with the SAFF at activity 1/10
.meas tran ddsaff_saving_a10_pct param='100*(1 - ddsaff_energy_a10_fj/saff_energy_a10_fj)'

* Count the cycles in which Q disagreed with D
* A cycle counts once its mismatch lasts a tenth of the strobe.
.meas tran saff_wrong_ns integ par('v(saff_wrong)*1e9') from=48n to=248n
.meas tran ddsaff_wrong_ns integ par('v(ddsaff_wrong)*1e9') from=48n to=248n
.meas tran kit_wrong_ns integ par('v(kit_wrong)*1e9') from=48n to=248n
.meas tran saff_capture_errors param='floor(saff_wrong_ns/2.95 + 0.9)'
.meas tran ddsaff_capture_errors param='floor(ddsaff_wrong_ns/2.95 + 0.9)'
.meas tran kit_capture_errors param='floor(kit_wrong_ns/2.95 + 0.9)'

.end
