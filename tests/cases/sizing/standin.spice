* Stand-in flip-flop: ideal pin capacitances and a track-and-hold

.subckt ovela_standin Q Q_N CLK D VDD VSS
* pin loads
cclk CLK VSS 5f
cd D VSS 3f

* copy of D, switched onto the hold capacitor while CLK is above half VDD;
* the B sources only sense their inputs, so no pin supplies their current
bcopy copy VSS v=v(D)
bgate gate VSS v=v(CLK)-0.5*v(VDD)
strack copy hold gate VSS track
chold hold VSS 10f
.model track sw vt=0 vh=0 ron=1k roff=1e12

* outputs
bq Q VSS v=v(hold)
bqn Q_N VSS v=v(VDD)-v(hold)
.ends
