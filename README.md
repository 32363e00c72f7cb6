# Ovela

Ovela is a library of sense-amplifier flip-flops for the IHP SG13G2 process. The cells sit on the 0.48 um by 3.78 um CoreSite of sg13g2_stdcell, share its rails and wells, and abut its cells on either side. The circuits follow "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications". A 16-bit synchronous counter, placed and routed with the kit's cells, is built with ovela_saff_1, with ovela_saff_1 and ovela_ddsaff_1 side by side, and with sg13g2_dfrbp_1. With the counter's power bench still to come it will show where the data-dependent cells save power against an all-SAFF build and against the kit flip-flop.

Every layout is drawn by a Tcl script that drives Magic with the kit's technology file. Every cell ships with a CDL netlist and a LEF abstract. ovela_saff_1 and ovela_ddsaff_1 also have Verilog with a specify block and Liberty from the project's own ngspice runs on the extracted netlist; the pulse generator ovela_pgen_1 and the pulse-clocked ovela_pgddff_1 are drawn and proved by the benches, and their Liberty and Verilog are not written yet. The one-page datasheets are not written yet.

## Cells

| Cell | Pins | Function | State |
|---|---|---|---|
| ovela_saff_1 | D, CLK, Q, Q_N | Rising-edge D flip-flop: a precharged sense amplifier with an always-on series bridge (MN6A, MN6B), a NAND SR latch and buffered outputs | drawn, 22 sites, clean in DRC, LVS and abutment; Liberty at four corners (`signoff run signoff/ovela.toml`) |
| ovela_ddsaff_1 | D, CLK, Q, Q_N | Rising-edge D flip-flop whose sense amplifier stays idle while D equals Q: legs gated by clocked NOR gates with half latches, keepers on S and R, a NAND latch and the buffers of ovela_saff_1 | drawn, 32 sites, clean in DRC, LVS and abutment; Liberty at four corners |
| ovela_pgen_1 | CLK, P | One high pulse on P for every rising edge of CLK, shared by up to eight PGDD-FFs: a delay chain, a NAND of CLK and the delayed, inverted clock, and an output inverter | drawn, 15 sites, clean in DRC, LVS and abutment; proved by the pulse bench; Liberty and Verilog not written yet |
| ovela_pgddff_1 | D, P, Q, Q_N | D flip-flop that samples D while P is high: the sense amplifier and latch of ovela_ddsaff_1 with P on the precharge devices and the tail, and static gating NORs | drawn, 23 sites, clean in DRC, LVS and abutment; proved by the pulse, proving and retention benches; Liberty and Verilog not written yet |

None of the cells has a reset. The counter clears synchronously through kit gates. A dual-edge SAFF and a scan DD-SAFF follow the first four cells.

One rule for the cells still to come is fixed already. The counter's pgdd build must pass, at 0.8 V, a short count check from 2^k - 2 through the carry into every high bit k, beside the power run.

### ovela_saff_1

| Pin | Direction | Description |
|---|---|---|
| D | input | data, captured on the rising edge of CLK |
| CLK | input | clock; S and R are precharged while it is low |
| Q | output | stored value, buffered |
| Q_N | output | complement of Q, buffered |
| VDD, VSS | supply | rails on Metal1 |

The cell holds 25 transistors, all sg13_lv_nmos and sg13_lv_pmos at 0.13 um length. The bridge between X and Y is two 0.55 um devices in series with their gates at VDD. A single 0.55 um bridge was as strong as the input pair, so the charge that a D edge couples onto X and Y could decide the sense amplifier, and the extracted cell captured 0 as 1 when D fell 1 to 2 ns before the clock edge at tt 1.2 V (a constraint deck of `char/char.tcl` on the layout of commit 216c380; the finding and its fix are in the design review). S and R are labelled in the layout, so a testbench can probe them in the extracted netlist as `xdut.s` and `xdut.r`. Inner wiring is Metal1 and poly, with five short Metal2 segments (X, the two precharge drains, R to the latch and QI to the Q_N buffer) that the LEF blocks.

### ovela_ddsaff_1

| Pin | Direction | Description |
|---|---|---|
| D | input | data, captured on the rising edge of CLK. The pin is a Metal2 strip, not Metal1 |
| CLK | input | clock; S and R are precharged while it is low. The pin is the cell's Metal2 clock link, not Metal1 |
| Q | output | stored value, buffered |
| Q_N | output | complement of Q, buffered |
| VDD, VSS | supply | rails on Metal1 |

The sense amplifier, latch and buffers follow ovela_saff_1, without the bridge. The input legs are gated instead of driven by D: MN1's gate is N1 = NOR(DB, QI) and MN2's gate is N2 = NOR(D, QBI), where QI and QBI are the NAND latch's own nodes. While D equals Q both legs are off, so S and R stay precharged and only the clocked gates inside the cell switch. Each NOR's pull-up ends in a PMOS gated by CLK at its output, so N1 and N2 follow D·QB and DB·Q while CLK is low and can only fall while CLK is high: a D edge after the clock edge can no longer start a late evaluation, which the paper's plain AND gates allow ("Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications", section 2.2; finding R1 of the design review).

While CLK is high, a gate output that was low floats once D moves. A half latch holds it: an inverter (outputs H1 and H2) drives an NMOS from the gate output to a second NMOS gated by CLK. The foot conducts only while CLK is high, so it never fights the pull-up while CLK is low, and the half latch draws no static current beyond leakage (the Liberty's leakage states include it). Two PMOS keepers of 0.15 um by 0.58 um hold S high while Q is 0 and R high while Q is 1, the nodes whose fall would corrupt the stored value with the clock stopped high. They are sized at sf_0p80V_m40C, where the stack's race against the keeper is slowest; the reason is written beside them in `cdl/ovela_ddsaff_1.cdl`. There is no delay chain and no window.

The cell holds 43 transistors in the schematic and 44 in the layout, where the tail is drawn as two fingers of 0.8 um. Its sizes come from the study in `doc/ddsaff_sizing.md`. Every device that the clock drives is small, because the clock toggles in every cycle, captured or not: the precharge PMOS, the clocked PMOS of each NOR and the half-latch feet are 0.30 um. The tail stays at 1.6 um for the cold 0.8 V corners. The NOR pull-ups are wider instead (0.80 um on DB and D, 0.64 um on QI and QBI), to keep the setup time, and the cross-coupled pair is narrower than in ovela_saff_1 (0.30 um PMOS, 0.60 um NMOS), which lightens S and R. The latch is 0.8 um (NMOS) and 1.0 um (PMOS), because QI and QBI also drive the gating NORs and the keepers.

The layout is 32 sites (58.06 um2), against the 35 that the specification allows. From left to right it holds the half-latch and input inverters, the gating of N1, the sense amplifier, the gating of N2 with its half-latch inverter, the latch and the buffers. Each gating block ends in its clocked PMOS and its half-latch foot, right beside a tail finger and a precharge device, so the four clocked gates on each side share one poly bar, and the clock reaches the two bars on a 4.6 um Metal2 link, which is the pin. The long nets stay off that link: S, R, D and QI run on Metal3 and QBI on Metal2 along the top. The clock's wiring is 2.62 fF in the netlist that `signoff extract` writes for commit 411ae3e (the sum of its coupling capacitances), against 5.43 fF for the layout of commit 7e6adda, where a 9.5 um trunk ran between the Metal2 tracks of D and N1 and 2.9 fF of it coupled to those two nets. S, R, N1 and N2 are labelled in the layout. The LEF blocks Metal2 and Metal3 where they are used.

| Figure | ovela_saff_1 | ovela_ddsaff_1 | sg13g2_dfrbp_1 |
|---|---|---|---|
| transistors | 25 | 43 | 34 |
| sites, area | 22, 39.92 um2 | 32, 58.06 um2 | 29, 52.62 um2 |
| CLK pin at tt_1p20V_25C | 3.89 fF | 6.25 fF | 2.8 fF |
| clock-to-Q at tt_1p20V_25C, rise / fall | 334.6 / 263.4 ps | 365.5 / 250.5 ps | 248.6 / 223.7 ps |
| clock-to-Q at tt_0p80V_25C, rise / fall | 1120.9 / 901.4 ps | 1311.8 / 907.4 ps | see below |
| energy per cycle at tt_1p20V_25C, activity 1/10 / 0 | 24.9 / 22.0 fJ | 17.4 / 10.0 fJ | 32.0 / 27.5 fJ |
| energy per cycle at tt_0p80V_25C, activity 1/10 / 0 | 10.4 / 9.1 fJ | 7.6 / 4.3 fJ | 14.2 / 12.2 fJ |

The energy per cycle is the activity bench's at 100 MHz, with the clock and data pins' charge counted, from the CI run of a clean clone of commit 411ae3e (see Activity bench below). Pin capacitance and clock-to-Q are the Liberty's, clock-to-Q at a CLK slew of 0.0186 ns and a load of 0.0234 pF: for the Ovela cells from `lib/`, written by `char/char.tcl` at commit 411ae3e, and for sg13g2_dfrbp_1 from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. The kit has no 0.8 V Liberty; the reference characterisation at tt_0p80V_25C is part of `make reference` and is not run for this table. At 1.2 V the data-dependent cell's rise is 9.2% slower and its fall 4.9% faster than ovela_saff_1's, so the rise lies outside the 5% penalty of the paper. Its price is also setup: at the sharpest slews a rising D must arrive 329 ps before the clock at 1.2 V (0 ps for ovela_saff_1), because the gating NOR's pull-up, three PMOS in series with the clocked one at 0.30 um, must raise N1 while the clock is still low. `doc/ddsaff_sizing.md` gives these figures against the study's targets.

The cell was resized for its clock load by the study in `doc/ddsaff_sizing.md`, which set targets beyond the specification. It meets the specification's 25% saving and three of the targets: at most 32 sites, and clock-to-Q within 1.10 times ovela_saff_1's at tt_1p20V_25C and 1.20 times at tt_0p80V_25C. It misses the others, for reasons that the study's runs show:

| Target | Chosen cell | Why |
|---|---|---|
| saving of 40% at activity 1/10 | 30.1% and 26.9% | the 1.6 um tail that the cold corners need keeps the clock pin near 5 fF in the schematic alone, and a capture costs 1.6 times a cycle of ovela_saff_1 |
| CLK pin of at most 4.5 fF | 6.25 fF | the clocked gates are 4.9 fF in the schematic, with the tail and every other clocked device at the 0.30 um that the row allows, and the layout adds 1.3 fF (the study's schematic and extracted runs) |
| clock-to-Q at ss_0p80V_m40C with a 1 ns CLK slew, at most 10% over the cell of commit 7e6adda | 44% over (rise), 23% over (fall) | 11% of it is the schematic; the rest is the wiring of S, R and QI, which run 5.6 um to 12 um to the latch beyond the gating of N2 |
| capture within a 3 ns high phase at every locked corner | misses ss_0p80V_m40C | the same slow capture of 1 |
| setup of at most 308 ps (D rising) and 312 ps (D falling) at tt_1p20V_25C | 329 ps and 297 ps | the clocked PMOS of N1's pull-up is 0.30 um, and N1 carries 2.7 fF of wiring |

Hold is characterised twice at every slew pair: for a capturing edge, and for an edge where D equals Q and moves just after it, which must leave Q and Q_N within 10% of their rails through the whole high phase. The stated hold is the larger. In the characterisation that wrote `lib/`, the capturing case set all nine points of both hold tables at all four corners (the characteriser prints the count for each corner). Setup is characterised for capturing edges only. The other case, D moving to equal Q just before the edge, needs far less: in ngspice sweeps of the extracted cell at tt_1p20V_25C with the sharpest clock (run on the layout of the commit that adds the cell and not repeated for the redrawn one; the sweep is not kept), a rising D could arrive up to 0.07 ns after the clock edge and a falling one 0.03 ns before it, and with a D slew of 2.5074 ns 0.15 ns and 0.25 ns before it, against capturing setups of 0.30 ns to 1.13 ns in the same table.

The cell captures only once its NAND latch holds one state, because the gated legs read the latch's own nodes: while QI and QBI sit near the balance point, N1 and N2 stay low and neither leg evaluates. A DC operating point can leave the latch balanced, and so can a supply that ramps up from 0 V within nanoseconds while the clock runs, because the ramp pulls QI and QBI up together. At the cold 0.8 V corners the first clock edges after such a ramp can then be lost. Hold the block's synchronous clear for several clock cycles after power-up, so that the first count does not depend on those edges. `signoff/ovela.toml` starts the cell holding 0 (`start`), the benches start it there with `.ic`, and the characteriser starts every transient of this cell from the same state, so none of the project's runs powers the cell up.

### ovela_pgen_1

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock; every rising edge starts one pulse on P. The pin is a Metal2 strip, not Metal1 |
| P | output | the pulse, for the P pins of up to eight ovela_pgddff_1 |
| VDD, VSS | supply | rails on Metal1 |

CLK runs through a chain of three inverters to CLKDB, the delayed and inverted clock. PB = NAND(CLK, CLKDB) falls at the rising edge of CLK and rises again when CLKDB has fallen, and an inverter turns PB into P. P comes from this restoring stage and never through a transmission gate, so it reaches the rails whatever the load and the clock slew (finding R4 of the design review). The first stage of the chain is a small inverter of 0.13 um length. The second and third have 0.58 um gates, and the devices that set the pulse's end are narrow: the PMOS that raises C2 is 0.20 um and the NMOS that lowers CLKDB is 0.15 um. The NAND is 0.89 um (NMOS, in series) and 0.90 um (PMOS), and the output inverter 2.40 um and 3.36 um in three fingers. The output stage is sized for the stated max_capacitance of P, eight P pins of ovela_pgddff_1 and 45 fF of wire. Its widest PMOS finger is 1.12 um: with 1.20 um fingers, the pSD that Magic grows around the devices reached below the row's pSD band at the cell's right edge, and the abutment check found pSD notches against neighbours.

The cell holds 12 transistors in the schematic and 16 in the layout, where the output inverter is drawn as three fingers. It is 15 sites (27.22 um2), against the 16 that the specification allows. From left to right it holds the first two stages, the third stage, the NAND and the output inverter. CLK reaches the first stage and the NAND on a 3.9 um Metal2 strip, which is the pin, and PB crosses from one NAND pull-up to the other on Metal2. CLKDB is labelled in the layout.

### ovela_pgddff_1

| Pin | Direction | Description |
|---|---|---|
| D | input | data, sampled while P is high. The pin is a Metal2 strip, not Metal1 |
| P | input | the pulse from ovela_pgen_1; S and R are precharged while it is low. The pin is the cell's Metal2 link between the two P bars, not Metal1 |
| Q | output | stored value, buffered |
| Q_N | output | complement of Q, buffered |
| VDD, VSS | supply | rails on Metal1 |

The cell is the sense amplifier, latch and buffers of ovela_ddsaff_1 with P in place of CLK on the two precharge PMOS and on the tail. MN1's gate is N1 = NOR(DB, QI) and MN2's gate is N2 = NOR(D, QBI), both static gates with no clocked device. S and R are precharged whenever P is low, so the pulse itself is the window: the cell has no keepers and no half latches, and nothing in it floats outside the pulse. While D equals Q both legs are off, and a pulse leaves S and R precharged. The price is that D must be still while P is high. The latch and the gating are those of ovela_ddsaff_1, so after a fast power-up at the cold 0.8 V corners the first captures can be lost in the same way, and the synchronous clear must be held for several clock cycles. P drives only three devices (two 0.30 um precharge PMOS and a 1.6 um tail in two fingers), because one ovela_pgen_1 drives eight P pins.

The cell holds 31 transistors in the schematic and 32 in the layout. It is 23 sites (41.73 um2), against the 29 that the specification allows and the 26 that the plan aimed at. From left to right it holds the input inverter with the gating of N1, the sense amplifier, the gating of N2, the latch and the buffers. The sense amplifier is mirrored about its middle. Each precharge PMOS sits over the leg beside a tail finger, so P needs a short poly bar on each side and one 2.6 um Metal2 link between them, which is the pin. S, R, D and QI run on Metal3, QBI on Metal2 and the tail node Z on Metal2. S, R, N1 and N2 are labelled in the layout.

| Figure | ovela_pgen_1 | ovela_pgddff_1 |
|---|---|---|
| transistors, schematic / layout | 12 / 16 | 31 / 32 |
| sites, area | 15, 27.22 um2 | 23, 41.73 um2 |
| input pin at tt_1p20V_25C | CLK: 4.02 fF | P: 4.04 fF |

The pin capacitances are the pulse bench's (charge over swing on a 50 ps ramp) from a `signoff run signoff/ovela.toml` outside CI on the cells and benches of commit 75b0f96. The plan aimed at 3 fF for P, and the cell misses it by 1.04 fF. Most of the pin is the gate of the 1.6 um tail, kept for the cold 0.8 V corners as in ovela_ddsaff_1. As a hand check, the oxide capacitance of the three gates, with the kit's toxo of 2.24 nm for sg13_lv_nmos and 1.97 nm for sg13_lv_pmos (15.4 fF/um2 and 17.5 fF/um2), is 3.2 fF for the tail (1.6 um by 0.13 um) and 1.4 fF for the two precharge devices (0.6 um by 0.13 um), 4.6 fF in all. That lies within a factor of 1.15 of the measured figure, so a tail finger or a precharge device left off or doubled would show.

The generator and the flip-flop were sized together at the schematic level, with the chain's length and widths chosen in ngspice sweeps of ovela_pgen_1 driving one and eight ovela_pgddff_1 (the eight behind 45 fF of wire) at tt_1p20V_25C, tt_0p80V_25C, ff_1p32V_m40C, ss_0p80V_m40C and sf_0p80V_m40C, at both stated CLK slews. The sweep script was a scratch file and is not kept. Its main findings follow.

| Candidate | Outcome in the schematic sweeps |
|---|---|
| 5 to 13 inverters of 0.13 um length, output 1.6 um / 2.4 um | P stayed below VDD at tt_0p80V_25C with eight loads up to 11 stages (0.79 V at 11), and nine or more such stages do not fit in 16 sites beside the NAND and the output stage |
| 3 stages (0.13, 0.58, 0.58 um), output 1.6 um / 2.4 um, NAND 0.8 um / 0.6 um | at ss_0p80V_m40C with eight loads P peaked at 0.62 V and the captures failed |
| the same chain, output 2.4 um / 3.6 um, NAND 1.2 um / 0.9 um | every capture succeeded, with 96 ps from the latch's flip to the end of P at ss_0p80V_m40C |
| the same chain with the second stage's PMOS at 0.30 um and the third stage's NMOS at 0.15 um, output 2.4 um / 3.6 um, NAND 0.89 um / 0.90 um | every capture succeeded, 209 ps at ss_0p80V_m40C |

The last candidate was drawn, with its output PMOS at 3.36 um for the pSD reason above. On the extracted cells, `signoff sim` of the pulse bench at ss_0p80V_m40C (outside CI) then found the first capture after power-up lost with eight loads and the sharp clock. A rerun of that run's deck with probes on the even flip-flop's inner nodes (outside CI, not kept) showed why: the tail node Z had charged to 0.62 V through the enabled leg while P was low, the evaluation took longer, and QI reached only 0.56 V before P fell. The second stage's PMOS was therefore cut from 0.30 um to 0.20 um, which widens the pulse at every corner. The table under Pulse bench gives the margins of the drawn pair at every corner. The widest pulse at ff_1p32V_m40C, with the largest CLK slew and one load, is 496.0 ps, and 559.5 ps at fs_1p32V_m40C (finding R11). D of an ovela_pgddff_1 must stay still from the CLK edge of its ovela_pgen_1 until P has fallen, which is the delay of P plus its width (the table under Pulse bench gives both at every corner), so a path from CLK to D shorter than that must be repaired in the block.

## Set-up

You need the tools of the chip machine on your PATH (Magic, Netgen, KLayout, ngspice, tclsh, Icarus Verilog, Verilator, OpenROAD and OpenSTA), OpenROAD-flow-scripts under `FLOW_HOME` and the ihp-sg13g2 kit under `PDK_ROOT` (default `/opt/pdk`). Two commands do the rest:

```
make         # draws, extracts and characterises every cell, then places and routes the counter builds
make test    # the same, then the project's own tests and signoff on the whole library
```

`make lef`, `make lib` and `make verilog` copy the abstracts, the Liberty files and the Verilog models just written over the committed ones in `lef/`, `lib/` and `verilog/`. Do this after you change a cell or the characteriser, because sign-off compares the committed views with the ones just built.

## Characterisation

`char/char.tcl` characterises the cells on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's corner models, and writes one Liberty file for each corner. Each simulation is one ngspice deck in its own folder under `build/char/`, and a pool of workers runs them, one ngspice thread each and as many workers as cores. A run stops, and writes no Liberty, when ngspice exits with an error, when a measurement does not come back, or when a log says "error", "aborted" or "timestep too small".

| Corner | Process | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt_1p20V_25C | tt | 1.20 V | 25 C | lib/ovela_tt_1p20V_25C.lib |
| ss_1p08V_125C | ss | 1.08 V | 125 C | lib/ovela_ss_1p08V_125C.lib |
| ff_1p32V_m40C | ff | 1.32 V | -40 C | lib/ovela_ff_1p32V_m40C.lib |
| tt_0p80V_25C | tt | 0.80 V | 25 C | lib/ovela_tt_0p80V_25C.lib |

The tables follow the kit's conventions: delays at 50% of VDD, slews from 20% to 80%, a straight-ramp driver and a capacitor load on both outputs. Delay, slew and energy tables are 5 by 5 over the CLK slews 0.0186, 0.174, 0.6408, 1.263 and 2.5074 ns and the loads 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF, which are points of the kit's own grid. The largest slew and load are the stated max_transition on CLK and max_capacitance on Q and Q_N. Setup and hold are 3 by 3 over D and CLK slews of 0.0186, 0.51636 and 2.5074 ns, with a load of 0.0234 pF. A data time passes when Q settles within 10% of the right rail and its clock-to-Q is at most 5% over the nominal (the criterion of "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications", section 3). The search is described below. For ovela_ddsaff_1, hold is also searched with D equal to Q (see the cell's section above); those searches read no push-out and bisect to the same resolution.

Internal energy is the supply energy of an event less leakage and less the energy that charges the load. A clock edge that switches Q and Q_N gives each output half of its energy, together with what the clock fall after it takes beyond a fall after an edge that captured nothing. The DD-SAFF recharges S or R only after a capture, so that recharge belongs to the capture, and a clock cycle with D equal to Q costs it almost nothing. Clock edges that change no output and D edges with the clock held low or high are stated on the input pins. Leakage is stated for each of the eight CLK, D and stored-Q states, at an operating point that starts from the nodes a transient left in that state.

`make liberty` characterises at all four corners and `make lib` copies the result over the committed files. `make verilog` writes the specify blocks from the typical Liberty with `char/specify.tcl` (delays at a CLK slew of 0.174 ns and a load of 0.0234 pF, setup and hold at the largest value of each table) and copies the models over `verilog/`.

Two settings in `char/cells.tcl` apply to ovela_ddsaff_1 alone, each with its reason beside it: its setup and hold decks add 0.05 fF from every node to ground and tighten ngspice's step control (trtol=1), because without them ngspice stopped with "timestep too small" on N1 at ff_1p32V_m40C and tt_0p80V_25C, and with 0.01 fF or 0.05 fF alone it stopped again after a layout change; trtol=1 costs about 40% more time on these decks, and its transients start with the latch holding 0.

While it runs, the characteriser prints for each cell and corner how many of the decks known so far are done, each time another tenth of them is, with the number of setup and hold searches still open, and a line when the last deck of a cell at a corner is in. The searches add their decks one at a time, so the number of decks known grows while they run. A line names each Liberty file as it is written.

### Setup and hold search

`char/constraint.tcl` runs one search for each of the 36 setup and hold values of a cell at a corner (four tests at nine table points).

- Bracket. Both ends run first: -reach and +reach, where reach is half the sum of the D and CLK edge times (slew over 0.6) plus twice the probe's clock-to-Q with its output edge. The upper end must capture and gives the nominal clock-to-Q, and the lower end must fail, or the run stops and writes no Liberty. The setup and the hold test that leave Q at the same level share one run for their lower ends: within reach of the clock edge each test's D edge lies where it would lie alone, the other test's D edge lies on the far side of the clock edge, and Q must stay where it was. Each upper end has its own run, laid out as the test's trials are, because it sets the nominal.
- Resolution. The search narrows the bracket until it is no wider than the bracket over 2^7, the resolution that seven bisection steps gave, and states its upper end, the smallest data time that passed.
- Steps. A step bisects until some run has captured with a push-out between 1.5% and 300% of the nominal. It then interpolates the logarithm of the push-out against the data time to 5%: between the nearest runs on each side of 5%, else from the two nearest on one side, else from one run with a decay length of three resolutions. A step is kept at least a resolution inside the bracket, and once the bracket is within two resolutions, one step closes it. An estimate outside the bracket, or three interpolated steps in a row that did not halve it, return to bisection.
- Decks. The searches of one cell at one corner run in step: a deck holds one trial of each open search, one after another on one clock. A trial's slot first restores Q with a sharp clock pulse, unless the trial before it was an interpolated step, which is expected to capture and leave Q where this one starts. Then come the test clock edge at the table's CLK slew and the test D edge at the table's D slew. The clock stays low before the test edge as long as half a period of the bisection decks did, and a hold test's D reaches the level to capture half of that before the edge, because the sense amplifier's inner nodes remember recent edges (the comment in `trial_deck` gives what was seen). Each slot reads Q before its test edge, and a slot that did not start from its level runs again after a restore pulse. The test clock and D edges are cut into breakpoint pieces, as in the other decks; the restore pulses and the edges that only set a level are not. Each clock-to-Q is read on a copy of Q that a guard after the last slot takes first away from and then across the middle, whatever level Q holds, so a test whose Q never crossed reads a time far too late to pass instead of a failed measurement.

In the CI run of a clean clone of commit 875a9e5, a search took these runs, its two bracket ends included (seven-step bisection took 9 at every point), in these decks of trials:

| Corner | Runs per search: mean, least, most | Decks | Trial slots |
|---|---|---|---|
| tt_1p20V_25C | 6.75, 5, 9 | 8 | 226 |
| ss_1p08V_125C | 7.08, 5, 10 | 9 | 237 |
| ff_1p32V_m40C | 7.44, 5, 10 | 9 | 250 |
| tt_0p80V_25C | 7.53, 4, 10 | 9 | 253 |

`doc/constraint_search.md` (written by `make constraint-report`) compares every setup and hold of that run at tt_1p20V_25C and tt_0p80V_25C with the seven-step bisection of commit 83f7bfe. 71 of the 72 values lie within 3 ps of the bisection's, or within its resolution where that is coarser. The one that does not is the hold of a falling D at a D slew of 2.5074 ns and the sharpest clock, at tt_1p20V_25C: 1707.4 ps against 1760.2 ps, 52.8 ps apart at a resolution of 42.9 ps. There the push-out changes by about 1% of the clock-to-Q over two resolutions and is not monotonic: the bisection decks of commit 83f7bfe, run on their own at 25 data times around the answer at tt_1p20V_25C (a sweep run for this comparison outside CI, on the netlist of that commit's CI run; its decks are not kept), gave 4.7% at 1.674 ns, 5.0% at 1.717 ns and 3.3% at 1.760 ns, so any change of the decks moves the 5% crossing by about a resolution.

### Characterisation cost in CI

| Stage | CI run of 83f7bfe | CI run of 875a9e5 |
|---|---|---|
| liberty: ovela_saff_1 at four corners | 185 s wall, 906.6 s CPU, 8 workers | 184 s wall, 466.7 s CPU, 4 workers |
| setup and hold decks of that stage (ngspice's own times) | 579.6 s, 324 decks | 163.6 s, 35 decks |
| the unchanged delay decks of that stage | 250.9 s | 229.2 s |
| reference: sg13g2_dfrbp_1 | 135 s wall, 617.3 s CPU at tt_1p20V_25C and tt_0p80V_25C | 114 s wall, 197.0 s CPU at tt_1p20V_25C |

CPU time on this machine moves by 10% and more from hour to hour. The CI runs of clean clones of commits 407b08d and 29a9bb3 ran the same decks as the run of 875a9e5 and printed 458.7 s and 417.8 s for ovela_saff_1, and 178.0 s and 177.0 s for the reference. The delay decks are the same in all these runs and in the run of 83f7bfe, where they took 250.9 s; they took 229.2 s, 230.9 s and 204.5 s in the three later runs. At the speed of the run of 83f7bfe, the ovela_saff_1 stage of the three runs would have taken about 511 s, 498 s and 513 s. The aim of at most 450 s for ovela_saff_1 at four corners is therefore not met, although one run printed less; the reference's aim of at most 300 s at its CI corner is met. In two pairs of `char/char.tcl` runs back to back, made outside CI on uncommitted versions of the search that came before commit 875a9e5 (their outputs are not kept), the same characterisation took 11% and 20% more CPU time with eight ngspice workers than with four. CI's limit is wall time, not CPU time, so `CHAR_JOBS` in the Makefile now gives the pool one worker for each core (`nproc`), and `make test` runs the characterisation and the counter flows side by side, because the flows read the committed Liberty and not the one being written.

The characterisation that wrote `lib/` with ovela_ddsaff_1, run outside CI with `char/char.tcl -jobs 7` on the working tree of the commit that adds the cell, took 569 s wall and 1530 s of CPU time for both cells at four corners, about three times what ovela_saff_1 alone takes: its setup and hold decks carry the D-equals-Q searches, which bisect only, and run with tighter step control (trtol=1). Characterisation of four cells and the reference at two corners will therefore pass the 30 CPU-minutes that the plan gives it.

### Reference

The same characteriser runs on sg13g2_dfrbp_1, with RESET_B held high, so that every comparison with the kit flip-flop is made by one method. `make test` runs it at tt_1p20V_25C only and prints its errors against the kit's typical Liberty (`char/compare.tcl`). `make reference` runs all four corners, compares tt, ss and ff with the kit's Liberty and writes `doc/reference.md`. The kit ships no 0.8 V Liberty, so `make reference` leaves `build/reference/reference_tt_0p80V_25C.lib` as the reference at 0.8 V; CI no longer runs that corner, to keep the reference inside its share of the CI budget.

## The counter

`counter/counter.v` is a 16-bit synchronous up-counter with a synchronous clear and a count enable. Its incrementer is left to Yosys, which maps it onto kit cells, and its sixteen flip-flops are instantiated by name. The parameters `LOW` and `HIGH` name the flip-flop of the bits below and from `SPLIT` up (`"saff"` for ovela_saff_1, `"ddsaff"` for ovela_ddsaff_1, `"kit"` for sg13g2_dfrbp_1 with RESET_B tied high); any other name stops elaboration.

| Build | Top module | Low bits | High bits | Folder |
|---|---|---|---|---|
| saff | counter_saff | ovela_saff_1 | ovela_saff_1 | counter/saff/ |
| kit | counter_kit | sg13g2_dfrbp_1 | sg13g2_dfrbp_1 | counter/kit/ |
| dd | counter_dd | ovela_saff_1 (bits 0 to 7) | ovela_ddsaff_1 (bits 8 to 15) | counter/dd/ |
| bank | counter_bank | the three builds, each on its own clock (clk_saff, clk_kit, clk_dd) | | counter/bank/ |

`make flows` places and routes the four with OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`), side by side, each in its own folder under `build/flow/`. The clock period is 5 ns, met at the slow and the fast corner in the run that `doc/counter_timing.md` names. The bank is the routed block of `signoff/ovela.toml`, so sign-off runs DRC and LVS on its GDS and checks that it uses every row cell as now drawn. `tests/counter.tcl` simulates each routed netlist in Icarus Verilog with the kit's models and the Verilog models under `verilog/`. The bench clears the counter, holds it with the enable low, counts from 0 through the carries into bits 4, 8 and 12 and on through the wrap at 0xFFFF, clears it again while it counts, and checks the count after every edge. The dd build also counts from 2^k - 2 through the carry into every high bit k from 8 to 15. This checks the builds' logic only: a late evaluation inside a DD-SAFF can show only at transistor level, in the proving bench and the counter power bench still to come. The same test times every build with `counter/timing.tcl` in OpenSTA at the slow and the fast corner. `make counter-report` writes the slacks to `doc/counter_timing.md`.

### Using Ovela in an OpenROAD-flow-scripts design

Add the library's LEF, Liberty and GDS to the design's `config.mk`. On the ihp-sg13g2 platform each corner takes its own Liberty, and `ADDITIONAL_LIBS` lets synthesis treat the cells as black boxes. The counter's builds include `counter/ovela.mk`, which holds:

```
export ADDITIONAL_LEFS += $(OVELA_ROOT)/lef/ovela_saff_1.lef $(OVELA_ROOT)/lef/ovela_ddsaff_1.lef
export ADDITIONAL_LIBS += $(OVELA_ROOT)/lib/ovela_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS += $(OVELA_ROOT)/lib/ovela_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(OVELA_ROOT)/lib/ovela_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(OVELA_ROOT)/lib/ovela_ff_1p32V_m40C.lib
export ADDITIONAL_GDS += $(OVELA_ROOT)/build/gds/ovela_saff_1.gds $(OVELA_ROOT)/build/gds/ovela_ddsaff_1.gds
export DONT_USE_CELLS += ovela_saff_1 ovela_ddsaff_1
```

Each build's own `config.mk` adds `export CORNERS = slow fast`, so the flow times the slow and the fast corner.

Instantiate the flip-flops by name in your RTL. `DONT_USE_CELLS` keeps Yosys and the resizer from using them anywhere else. The GDS is built by `make` (`build/gds/`); it is not committed.

## Benches

The benches are plain ngspice decks under `benches/`. `signoff run` runs each of them at the corners that the specification names, on the extracted netlists, and judges the figures that they print.

| Bench | What it holds | Corners |
|---|---|---|
| proving_saff, proving_ddsaff, proving_pgddff | one flip-flop each (ovela_saff_1, ovela_ddsaff_1, and ovela_pgddff_1 behind its own ovela_pgen_1), clocked through a sg13g2_buf_2, with D held for 64 cycles at each value and then toggled every cycle | all nine |
| pulse | ovela_pgen_1 driving one ovela_pgddff_1, and eight at the end of 45 fF of wire, at the sharpest and the largest CLK slew | all nine |
| retention | every stored state of ovela_saff_1, ovela_ddsaff_1, ovela_pgddff_1 (behind ovela_pgen_1) and sg13g2_dfrbp_1 with the clock stopped low and high for 20 us | tt_1p20V_25C, ss_1p08V_125C, sf_1p08V_125C, ss_0p80V_125C |
| activity | ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1 at 100 MHz with data activity 1, 1/2, 1/4, 1/8, 1/10 and 0, each clock and data input driven by its own sg13g2_buf_2 | tt_1p20V_25C, tt_0p80V_25C |
| capture | ovela_ddsaff_1 and ovela_saff_1 at the Liberty's setup and hold with D and CLK slews of 2.5074 ns, and the keeper race of ovela_ddsaff_1 | all nine, with 30 mismatch samples at tt_1p20V_25C |

### Proving bench

There is one proving deck for each flip-flop: `benches/proving_saff.sp`, `benches/proving_ddsaff.sp` and `benches/proving_pgddff.sp`. Each clocks its cell through a sg13g2_buf_2, and the PGDD-FF takes P from its own ovela_pgen_1 on that buffered clock. The three decks share the schedule and the post script, and each prints its figures under its own bench name (`proving_ddsaff.held_crossings`, for example), so a planted fault in one cell re-runs only that cell's deck.

The clock period is 20 ns at every corner. D is captured as 1 at the third edge and held over the next 64 edges, captured as 0 and held over 64 more, and then takes a new value at each of the last 21 edges. While D is held, a data-dependent cell must leave S and R precharged. The post script `benches/proving.tcl` reads the waveform that the deck writes, finds the clock edges, and counts the crossings of VDD/2 on S and R in each held cycle (from a quarter period before the edge to three quarters after it). It also prints the lowest level that S and R reach in those cycles, and counts a wrong capture wherever Q lies more than 10% of VDD from the value of D at the edge, read 1 ns before the next edge. A count that finds nothing prints 0. The script stops with an error when the file is missing, truncated or garbled, or when it does not find the 153 edges and 128 held cycles of the decks. The decks integrate with Gear's method: with the trapezoidal rule, the SAFF's deck stopped with "timestep too small" on the clock buffer's inner node at fs_1p32V_m40C (a `signoff sim` of the three decks outside CI, before the change).

| Figure | tt_1p20V_25C | tt_0p80V_25C |
|---|---|---|
| crossings while D is held, ovela_saff_1 / ovela_ddsaff_1 / ovela_pgddff_1 | 256 / 0 / 0 | 256 / 0 / 0 |
| lowest S or R while D is held, ovela_ddsaff_1 / ovela_pgddff_1 | 1.130 V / 1.162 V | 0.730 V / 0.754 V |
| wrong captures, each of the three cells | 0 | 0 |

These come from the CI run of a clean clone of commit e5c214b. At all nine corners the SAFF counted 256 crossings, the DD-SAFF and the PGDD-FF none, and every cell 0 wrong captures. These are the counts of the earlier deck that held the three cells side by side (the CI run of 411ae3e for the SAFF and the DD-SAFF, a `signoff run` outside CI on commit 75b0f96 for the PGDD-FF), and the lowest levels lie within 3 mV of that deck's at both corners. The SAFF's 256 is the expected two crossings for each of the 128 held cycles, because one of S and R falls at every rising edge and recovers when the clock falls. As a second count, `tests/proving.tcl` runs the extracted ovela_saff_1 over five held cycles at tt_1p20V_25C with one ngspice `meas` for each crossing of S and R. The measures find 10 crossings, and the script counts 10 in the waveform of the same run.

The bench must also catch a broken cell. `tests/faults/n1_from_d_alone.patch` is a deliberate test bug that takes the second input of N1's NOR from DB instead of QI, in the CDL and in the cell script (a poly bar joins the two gates, and the QI contact at that gate goes). N1 then follows D alone while the clock is low, as the paper's AND gate would without QB. Sign-off applies the patch to a copy of the project, redraws the cell there and runs proving_ddsaff on it (the `[[fault]]` entry in `signoff/ovela.toml`). In the fault check of the CI run of e5c214b, the faulted cell counted 128 crossings at every corner, one fall and one recovery of S in each of the 64 cycles with D held at 1, so the row fails. With D held at 0 the fault leaves N1 low, as in the correct cell. The same bench on the unpatched cell counts none.

In the CI run of e5c214b the three decks took 169.5 s (proving_saff), 229.0 s (proving_ddsaff) and 274.5 s (proving_pgddff) of ngspice time over the nine corners, 673.0 s in all. The deck that held all three took 1539.2 s in the CI run of 449d46a, but the machine was slower then (see Bench cost in CI below). The fault check, which now runs proving_ddsaff alone on the faulted cell, took 118 s of wall time.

### Pulse bench

The pulse testbench (`benches/pulse.sp`) drives four ovela_pgen_1 from two clocks, one with the sharpest stated CLK slew (0.0186 ns) and one with the largest (2.5074 ns), both 20% to 80%. At each slew one generator drives a single ovela_pgddff_1 on its P pin, and one drives eight ovela_pgddff_1 at the far end of 45 fF and 120 ohm of wire in three sections. The clock rises through VDD/2 at 5 ns and every 10 ns after, for eight edges. D is 0, 1, 1, 0, 0, 1, 0, 1 at the eight edges and moves 2.5 ns after each falling clock edge, while P is low, and every second flip-flop of the eight takes its inverse, so every flip-flop captures 0 and 1 and holds both. Every latch starts holding 0.

The post script `benches/pulse.tcl` reads the waveform that the deck writes. For each edge it takes the first rising crossing of VDD/2 at the farthest P pin after the edge and the falling crossing after that, and it prints the least width over the edges and both slews (`width_load1_ps`, `width_load8_ps`), the greatest delay from the clock's crossing to P's (`delay_load8_ps`), the greatest width of any pulse (`widest_ps`) and the lowest peak of P. A Q that lies more than 10% of VDD from the flip-flop's data at the edge, read 9 ns after it, is a wrong capture. At each edge where the first flip-flop of a run captures, the margin is the fall of P through VDD/2 less the rise of the latch node that captures (QI for a 1, QBI for a 0), and the script prints the least. An edge with no pulse gives a width of 0, and a capture whose latch does not flip gives a margin of minus the edge's window. The script stops with an error when the file is missing, truncated or garbled, or when a clock does not give the deck's eight edges. `tests/pulse.tcl` runs it on stand-in waveforms, with no pulse, pulses peaking just short of and just past VDD/2, unequal widths, delays and margins in both orders, a latch that does not flip, and broken files. As a second measurement, the deck measures the second pulse of the eight-load run at the sharpest slew with ngspice `meas` lines (`check_width_load8_sharp_2`, `check_delay_load8_sharp_2`, `check_margin_load8_sharp_2`, in seconds, and `check_peak_load8_sharp_2`), and the script prints its own figures of the same pulse. In `signoff sim signoff/ovela.toml pulse --corner tt_1p20V_25C`, run outside CI on the bench of commit a57d5c9, the two agreed:

| Figure of the second pulse, eight loads, sharpest slew | ngspice `meas` | `benches/pulse.tcl` |
|---|---|---|
| width | 679.65 ps | 679.7 ps |
| delay from CLK to P | 156.56 ps | 156.6 ps |
| margin, end of P less the rise of QI | 510.82 ps | 510.8 ps |
| peak of P | 1.2076 V | 1.2076 V |

The deck also measures the pin capacitance of P on one ovela_pgddff_1 and of CLK on one ovela_pgen_1, as the charge drawn on a 50 ps ramp over the swing.

The table gives the figures of every corner from a `signoff run signoff/ovela.toml` outside CI on the cells and benches of commit 75b0f96. Widths are the least over the edges and both slews, the delay the greatest, and the margins the least.

| Corner | width, one load (ps) | width, eight loads (ps) | widest (ps) | delay, eight loads (ps) | margin, one load (ps) | margin, eight loads (ps) | lowest peak of P, eight loads (V) | wrong captures | P pin (fF) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 686.5 | 679.7 | 763.6 | 497.0 | 547.2 | 510.8 | 1.208 | 0 | 4.04 |
| ss_1p08V_125C | 1162.6 | 1155.2 | 1269.6 | 712.8 | 933.0 | 876.0 | 1.088 | 0 | 3.87 |
| ff_1p32V_m40C | 445.2 | 441.2 | 496.0 | 355.3 | 352.2 | 334.1 | 1.325 | 0 | 4.22 |
| tt_0p80V_25C | 1472.9 | 1459.2 | 1558.5 | 1438.0 | 959.6 | 811.9 | 0.809 | 0 | 3.74 |
| sf_1p08V_125C | 950.4 | 956.4 | 1056.6 | 674.2 | 768.0 | 740.7 | 1.086 | 0 | 3.95 |
| fs_1p32V_m40C | 507.1 | 493.6 | 559.5 | 342.3 | 393.3 | 363.2 | 1.327 | 0 | 4.13 |
| ss_0p80V_125C | 2092.1 | 2074.7 | 2202.2 | 1514.7 | 1480.7 | 1307.1 | 0.809 | 0 | 3.66 |
| ss_0p80V_m40C | 1866.3 | 1836.4 | 1948.9 | 2134.7 | 797.7 | 477.7 | 0.813 | 0 | 3.61 |
| sf_0p80V_m40C | 1269.2 | 1307.2 | 1395.9 | 1783.9 | 588.3 | 480.1 | 0.805 | 0 | 3.68 |

A run of `signoff sim signoff/ovela.toml pulse --corner tt_1p20V_25C` outside CI on commit a57d5c9 took 107 s, extraction included. Before that commit the deck held its measures as `.meas` lines, and batch ngspice then ran the transient twice.

### Retention bench

The retention testbench (`benches/retention.sp`) holds each stored state of ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1 for 20 us with the clock stopped, once low and once high. Each of the twelve instances has its own supply, clock and D sources. Three clock edges write the state, the clock stops, and D then moves to the other value. A hold counts as a flip when Q at its end is on the wrong side of VDD/2, and the standby leakage is the supply power averaged over the last 5 us of the hold. The kit flip-flop is held with RESET_B tied to its own supply, and signoff simulates it from the kit's layout, extracted by Magic. You run the testbench at one corner with

```
signoff sim signoff/ovela.toml retention --corner tt_1p20V_25C
```

One run takes 4 to 7 s of CPU time. The hold is simulated with a maximum step of 100 ns and Gear integration, because the default trapezoidal method leaves the supply currents ringing at such steps and put the kit's figure at tt_0p80V_25C 24% too high. A check with a 5 ns maximum step agreed within 0.04% at all five corners.

No hold flipped, for any cell, at tt_1p20V_25C, ss_1p08V_125C, sf_1p08V_125C, ss_0p80V_125C or tt_0p80V_25C. The table lists the leakage from runs of the testbench at tt_1p20V_25C and tt_0p80V_25C, beside the Liberty's leakage_power of the same state from `lib/`: for ovela_saff_1 and sg13g2_dfrbp_1 on the layouts of commit 3d91bdb, for ovela_ddsaff_1 from `signoff sim` on the working tree of commit 411ae3e (runs outside CI). D is the complement of Q in every state, as it is after the hold.

| Cell | CLK | Q | Liberty state | tt_1p20V_25C (nW) | Liberty at tt_1p20V_25C (nW) | tt_0p80V_25C (nW) | Liberty at tt_0p80V_25C (nW) |
|---|---|---|---|---|---|---|---|
| ovela_saff_1 | 0 | 0 | !CLK&D&!Q | 0.318 | 0.316 | 0.111 | 0.109 |
| ovela_saff_1 | 0 | 1 | !CLK&!D&Q | 0.306 | 0.304 | 0.103 | 0.101 |
| ovela_saff_1 | 1 | 0 | CLK&D&!Q | 0.412 | 0.415 | 0.134 | 0.135 |
| ovela_saff_1 | 1 | 1 | CLK&!D&Q | 0.416 | 0.419 | 0.126 | 0.128 |
| ovela_ddsaff_1 | 0 | 0 | !CLK&D&!Q | 0.480 | 0.480 | 0.162 | 0.162 |
| ovela_ddsaff_1 | 0 | 1 | !CLK&!D&Q | 0.471 | 0.471 | 0.153 | 0.153 |
| ovela_ddsaff_1 | 1 | 0 | CLK&D&!Q | 0.451 | 0.450 | 0.150 | 0.153 |
| ovela_ddsaff_1 | 1 | 1 | CLK&!D&Q | 0.443 | 0.441 | 0.141 | 0.143 |
| ovela_pgddff_1 | 0 | 0 | | 0.425 | | | |
| ovela_pgddff_1 | 0 | 1 | | 0.420 | | | |
| ovela_pgddff_1 | 1 | 0 | | 0.425 | | | |
| ovela_pgddff_1 | 1 | 1 | | 0.420 | | | |
| sg13g2_dfrbp_1 | 0 | 0 | | 0.562 | | 0.189 | |
| sg13g2_dfrbp_1 | 0 | 1 | | 0.594 | | 0.199 | |
| sg13g2_dfrbp_1 | 1 | 0 | | 0.502 | | 0.167 | |
| sg13g2_dfrbp_1 | 1 | 1 | | 0.551 | | 0.186 | |

For ovela_pgddff_1 the clock column is the CLK of its ovela_pgen_1, which has a supply of its own, so the figure is the flip-flop's alone. P is low whichever level CLK stops at, so the two clock levels give the same leakage. Its figures come from a `signoff run signoff/ovela.toml` outside CI on the cells and benches of commit 75b0f96, where no hold flipped at tt_1p20V_25C, ss_1p08V_125C, sf_1p08V_125C or ss_0p80V_125C (1.365 nW and 1.244 nW at ss_0p80V_125C with Q at 0 and 1); it has no Liberty yet and was not run at tt_0p80V_25C. The testbench and the Liberty agree within 2% for ovela_saff_1 and ovela_ddsaff_1. The Liberty takes each state from a DC operating point, whereas the testbench averages a transient in which some inner nodes are still settling. With the clock low, the leakage of ovela_saff_1 at tt_1p20V_25C still falls by 1.2% to 1.4% between 10 us and 20 us, so its figures read slightly high. With the clock stopped high, the S (Q = 1) or R (Q = 0) of ovela_ddsaff_1 is driven by nothing. On the layout of commit 3d91bdb at tt_1p20V_25C the clock edge left it 78 mV (S) or 54 mV (R) above VDD, and it then leaked back down, by 52 to 77 mV in the first half of the hold and by 16 mV in the second, so the leakage of these two states read slightly low; at the three hot corners the node settled within the first 10 us. These levels were not measured again for the redrawn cell, whose testbench figures lie within 2% of its Liberty as well. For sg13g2_dfrbp_1 the testbench reads 9% to 17% below the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, which comes from a characterisation outside this project, and the difference was not traced.

### Activity bench

The activity testbench (`benches/activity.sp`) clocks ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1 (RESET_B high) at 100 MHz, with the clock rising 5 ns into each 10 ns cycle and D changing 1.5 ns into a cycle. D changes in every cycle (activity 1), in every second, fourth, eighth or tenth cycle, or never (activity 0), and each cell runs at every activity in one deck. Q drives four sg13g2_inv_1 inputs and Q_N one, the fan-out of four of "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications" (section 3). Every clock and data input is driven by its own sg13g2_buf_2, and the figure of a cell sums these supplies:

| Supply | Counted as |
|---|---|
| the flip-flop's VDD (and RESET_B of sg13g2_dfrbp_1) | all of it |
| its clock buffer | less an unloaded sg13g2_buf_2 on the same clock |
| its data buffer | less an unloaded sg13g2_buf_2, once for each D edge |
| the five load inverters | not counted, because they have a supply of their own |

The charge of the CLK and D pins is therefore counted, and so is the charge of the load inverters' inputs, which the flip-flop's output buffers draw from its VDD. The charge of each supply is integrated inside the simulation, by a current source that copies the supply current into a 1 pF capacitor, and read over whole data periods after 4.8 cycles of settling: 16 cycles from 48 ns, or 20 cycles at activity 1/10, so every window holds as many rises of Q as falls. The integrators take part in ngspice's step control. `integ` measures of the supply currents did not: in a copy of the deck with six of its stages (each cell at activity 1 and 0, run outside CI; the decks are not kept) they moved by up to 8% between step limits of 50, 20 and 5 ps at tt_1p20V_25C, while the integrators with the deck's 20 ps limit came within 1.0% of the 5 ps figures at tt_1p20V_25C and within 0.1% at tt_0p80V_25C. The deck also adds up the time that Q differs from D in the last 3 ns of each cycle and prints it as a count of wrong cycles (`saff_capture_errors` and its two neighbours); each was 0 in the runs below.

| Cell | tt_1p20V_25C, activity 1 / 1/10 / 0 | tt_0p80V_25C, activity 1 / 1/10 / 0 |
|---|---|---|
| ovela_saff_1 | 53.5 / 24.9 / 22.0 fJ | 22.8 / 10.4 / 9.1 fJ |
| ovela_ddsaff_1 | 83.7 / 17.4 / 10.0 fJ | 36.7 / 7.6 / 4.3 fJ |
| sg13g2_dfrbp_1 | 72.3 / 32.0 / 27.5 fJ | 31.7 / 14.2 / 12.2 fJ |
| saving of ovela_ddsaff_1 against ovela_saff_1 at activity 1/10 | 30.1% | 26.9% |

These come from the CI run of a clean clone of commit 411ae3e. The figures of ovela_saff_1 and sg13g2_dfrbp_1 are the same as in the CI run of commit 7e0480a, before ovela_ddsaff_1 was redrawn. `doc/activity.md` gives every activity and the plot of energy against activity, written from the CI run by `benches/activity_report.tcl` (`make activity-report RUN="..."` after a sign-off run).

The specification requires a saving of at least 25% at activity 1/10, and ovela_ddsaff_1 meets it at both corners, with 1.9 percentage points to spare at 0.8 V. The layout of commit 7e6adda saved 5.7% and 1.4%. Its sense amplifier is idle while D equals Q: at activity 0 and 1.2 V its own supply draws 0.05 fJ a cycle, and almost all of its 10.0 fJ is the charge of its 6.25 fF clock pin (9.9 fJ more than the unloaded buffer), against 15.8 fJ in the supply and 6.2 fJ on the clock pin of ovela_saff_1. A cycle at activity 1 costs 1.6 times the SAFF's, so at 0.8 V the saving is gone by activity 1/4. The study's aim of 40% is not met; `doc/ddsaff_sizing.md` shows why.

#### Check against the Liberty

The activity 1 and activity 0 figures of ovela_saff_1 at tt_1p20V_25C were added up from `lib/ovela_tt_1p20V_25C.lib`, with the energy tables read at the sharpest CLK and D slew (0.0186 ns) and the loads of the bench (11.5 fF on Q, 2.9 fF on Q_N, from the kit's 2.87 fF input capacitance of sg13g2_inv_1). At activity 0 a cycle holds one clock rise and one clock fall that capture nothing, and the charge of the CLK pin:

7.03 fJ (CLK rise, when !D&!Q) + 8.20 fJ (CLK fall) + 3.89 fF x (1.2 V)^2 = 20.8 fJ, against 22.0 fJ from the bench (6% more).

At activity 1 every cycle captures, with Q rising in one cycle and falling in the next. A cycle holds half of the two captures' energy on Q and Q_N, a clock fall after a capture (stated on CLK, because D then equals Q), the CLK pin, half of the load's charge, one D edge with the clock low and half of the D pin's charge:

(22.25 + 23.18) / 2 fJ + 8.12 fJ + 5.60 fJ + 14.3 fF x 1.44 V^2 / 2 + (0.24 + 4.08) / 2 fJ + 3.11 fF x 1.44 V^2 / 2 = 22.72 + 8.12 + 5.60 + 10.32 + 2.16 + 2.24 = 51.2 fJ, against 53.5 fJ from the bench (5% more).

Both lie within the 15% that two different simulations were expected to meet. The bench reads higher in both, and the difference was not traced. The slew of the buffers' edges was not measured, so the 0.0186 ns column is an assumption of this sum, and the D energy with the clock low depends on the time since the last event (the listed miss tests:d_energy_clock_low).

### Capture bench

The capture testbench (`benches/capture.sp`) runs ovela_ddsaff_1 and ovela_saff_1, each loaded with 23.4 fF on Q and Q_N, with D and CLK ramps of 2.5074 ns from 20% to 80%, the largest slew that their Liberty states. Each clock edge, 30 ns apart, tests one setup or hold value of the Liberty's table at that slew pair:

| Edge | D | Q after the edge |
|---|---|---|
| 1 | low | 0 |
| 2 | rises at the setup of a rising D | 1 |
| 3 | falls at the setup of a falling D | 0 |
| 4 | high long before, falls at the hold of a falling D | 1 |
| 5 | low, rises at the hold of a rising D | 0 |
| 6 | low long before, equal to Q, rises at the hold of a rising D | 0 |
| 7 | high | 1 |
| 8 | high, equal to Q, falls at the hold of a falling D | 1 |
| 9 | low | 0 |

Q is read 12 ns after every edge, and each Q on the wrong side of VDD/2 counts as one error (`ddsaff_errors`, `saff_errors`). Edges 6 and 8 are the DD-SAFF's late-evaluation case, where D equals Q at the edge and moves just after it. The setup and hold values are those of the committed Liberty: `benches/capture_limits.tcl` writes them into the deck between its generated-part markers, `make lib` does so after it copies new Liberty into `lib/`, and sign-off compares the committed deck with one generated again from `lib/` (a `[[rebuilt]]` entry). A corner without Liberty takes the values of the Liberty at its supply, so ss_0p80V_125C, ss_0p80V_m40C and sf_0p80V_m40C run at the tt_0p80V_25C values, sf_1p08V_125C at the ss_1p08V_125C values and fs_1p32V_m40C at the ff_1p32V_m40C values.

Two more instances of ovela_ddsaff_1 measure the keeper race. In the first, voltage sources hold the latch nodes QI at 0 and QBI at VDD, D is high and the clock rises, so the stack of MN1, MN3 and MN5 pulls S down while the keeper on S, gated by Q = 0, holds it up. The latch cannot flip, so S settles where stack and keeper balance, which is the level it would reach before the latch flips, and `keeper_level` is read 12 ns after the edge. In the second, the latch threshold is measured rather than assumed: CLK and D are low, so R stays precharged, the latch starts holding 0, and a source drives S from VDD down to 0 at 5 mV/ns. `latch_threshold` is the level of S where QI and QBI cross as the latch flips through its own feedback. The margin `ddsaff_keeper_margin_mv` is the threshold less the settled level.

| Corner | ovela_ddsaff_1 errors | ovela_saff_1 errors | S against the keeper | latch threshold | keeper margin |
|---|---|---|---|---|---|
| tt_1p20V_25C | 0 | 0 | 24.9 mV | 594.4 mV | 569.5 mV |
| ss_1p08V_125C | 0 | 0 | 19.8 mV | 528.9 mV | 509.1 mV |
| ff_1p32V_m40C | 0 | 0 | 32.6 mV | 664.0 mV | 631.4 mV |
| tt_0p80V_25C | 0 | 0 | 22.0 mV | 371.7 mV | 349.7 mV |
| sf_1p08V_125C | 1 (edge 4) | 0 | 24.3 mV | 573.5 mV | 549.2 mV |
| fs_1p32V_m40C | 1 (edge 2) | 0 | 29.3 mV | 626.2 mV | 596.9 mV |
| ss_0p80V_125C | 0 | 0 | 17.6 mV | 374.8 mV | 357.1 mV |
| ss_0p80V_m40C | 2 (edges 2 and 4) | 0 | 27.3 mV | 265.2 mV | 237.9 mV |
| sf_0p80V_m40C | 2 (edges 2 and 4) | 0 | 43.4 mV | 371.9 mV | 328.4 mV |

These are the nominal runs of the CI run of a clean clone of commit 411ae3e. The specification judges `ddsaff_errors` and the keeper margin over 30 mismatch samples at tt_1p20V_25C, the typical corner that sign-off samples. In that run all 30 samples captured every edge, and the keeper margin had a mean of 571.4 mV and a standard deviation of 6.9 mV, so its three-sigma low end of 550.8 mV is far above zero. Sign-off samples only tt_1p20V_25C. For the layout of commit 3d8a68c, the same 30 samples at tt_0p80V_25C (`signoff sim signoff/ovela.toml capture --corner tt_0p80V_25C`, a run outside CI) also captured every edge, with a three-sigma low end of 337.1 mV; this was not run again for the redrawn cell. The settled level of S stays below 50 mV at every corner, sf_0p80V_m40C included, so the keeper never holds S near the latch's threshold.

Sign-off does not simulate the keeper margin again, so `tests/capture.tcl` checks it at tt_1p20V_25C with a second simulation by DC analysis on the extracted cell. An operating point with CLK and D at VDD, the latch nodes held as in the bench and N1 held at VDD gives the level of S against the keeper. N1 must be held because it is a dynamic node while CLK is high and leaks to 0 V in DC, which turns the stack off. A DC sweep of S from VDD to 0 in 1 mV steps, with CLK and D low and the latch free, gives the threshold where QI and QBI cross. In the CI run of a clean clone of commit 411ae3e the two methods gave 24.4 mV against the bench's 24.9 mV for the level, 605.7 mV against 594.4 mV for the threshold (the bench reads it on a ramp of 5 mV/ns, the sweep in steps at rest) and 581.2 mV against 569.5 mV for the margin. The test requires them to agree within 3 mV, 20 mV and 20 mV.

At four corners without Liberty, ovela_ddsaff_1 misses captures at the setup and hold of the Liberty at its supply: the hold of a falling D at sf_1p08V_125C, the setup of a rising D at fs_1p32V_m40C, and the setup of a rising D and the hold of a falling D at ss_0p80V_m40C and sf_0p80V_m40C. ovela_saff_1 captures every edge at every corner with the same choice of values. Why the DD-SAFF's constraints move further than the SAFF's at these corners was not studied. Its Liberty therefore does not cover the DD-SAFF at those corners. `tests/capture.tcl` holds this case (`capture_ddsaff_every_corner`), and it stands as the listed miss `tests:capture_ddsaff_every_corner` in `signoff/pending`.

### Bench cost in CI

After sign-off, `make signoff` prints the time of each bench at each corner with `scripts/bench_times.tcl`, which adds up ngspice's "Total analysis time" of every run. ngspice prints wall time there, not CPU time, so the figures equal CPU time only where each run had a core of its own, and every run is one ngspice thread. The table gives the CI runs of clean clones of commit 449d46a, with one proving deck for all three flip-flops, and of commit e5c214b, with one deck each.

| Bench | Runs | Seconds at each corner, 449d46a | Total, 449d46a | Seconds at each corner, e5c214b | Total, e5c214b |
|---|---|---|---|---|---|
| proving (all three flip-flops) | 9 | 151.9 (ss_0p80V_125C) to 191.6 (ff_1p32V_m40C) | 1539.2 s | | |
| proving_saff | 9 | | | 16.6 to 21.3 | 169.5 s |
| proving_ddsaff | 9 | | | 21.5 to 31.8 | 229.0 s |
| proving_pgddff | 9 | | | 25.9 to 33.7 | 274.5 s |
| pulse | 9 | 106.0 (fs_1p32V_m40C) to 133.4 (sf_0p80V_m40C) | 1057.1 s | 55.8 (ss_0p80V_125C) to 70.6 (ss_0p80V_m40C) | 575.6 s |
| retention | 4 | 11.8 to 14.0 | 50.8 s | 5.4 to 7.8 | 27.1 s |
| activity | 2 | 510.8 (tt_1p20V_25C), 538.3 (tt_0p80V_25C) | 1049.2 s | 261.2 (tt_1p20V_25C), 358.9 (tt_0p80V_25C) | 620.1 s |
| capture | 9 nominal, 30 samples at tt_1p20V_25C | 27.3 to 34.7 nominal, 796.5 for the samples | 1081.5 s | 12.3 to 18.2 nominal, 423.0 for the samples | 553.3 s |

The benches took 4777.8 s in the run of 449d46a and 2449.2 s in the run of e5c214b. The pulse, retention, activity and capture decks are the same in both runs and took 51% to 59% of their earlier time, so most of the difference is the speed of the machine, which moves that much from run to run. The proving decks took 44% of the earlier deck's time.

In the run of 449d46a the whole sign-off stage, with the planted faults (the proving runs of the faulted DD-SAFF and the LVS of the faulted generator) and the other checks, took 1416 s of wall time and 6964 s of CPU time, and the whole run 2476 s: the characterisation (771 s) and the counter flows (718 s) side by side, the project's tests 277 s and sign-off 1416 s. In the run of e5c214b sign-off took 684 s of wall time and 3212 s of CPU time, with 118 s for the faults, and the whole run 1365 s of wall time and 5691 s of CPU time: the characterisation (531 s, 1496 s of CPU) and the counter flows (393 s, 676 s of CPU) side by side, the project's tests 143 s (297 s of CPU) and sign-off 684 s. In the CI run of commit 7e0480a, before the pulse-clocked pair, the four benches took 2798.5 s and the whole run 1582 s.

## Sign-off

The project needs the `signoff` command, which is installed on the chip machine. `make test` runs `signoff run signoff/ovela.toml` and fails unless its last line is `SIGNOFF PASS` or `SIGNOFF OPEN`. Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is listed, with its reason, in `signoff/pending`. That list also holds every cell, bench and view of the library that is not built yet, and CI prints it.

`signoff/ovela.limits.toml` is the locked specification. It is copied from the lock and must not be edited here. `signoff/ovela.toml` includes it and adds the cell list, the paths of the views, the benches and the planted faults.

## Drawing a cell

A cell script calls the procedures in `layout/ovela.tcl`, and `layout/draw.tcl` runs it inside Magic and writes the views. The main procedures are listed below.

| Procedure | Use |
|---|---|
| `cell NAME SITES ?FIRST?` | starts a cell of a whole number of sites, with VSS and VDD rails over psd and nsd taps, tap contacts at site centres and the NWell; slot 0 lies FIRST um from the left edge (0.27 unless given) |
| `strip n\|p SLOT ITEMS` | draws one diffusion strip from a slot: `c NET` for a contacted region, `o NET` for one contacted only along its outer edge, `d` for a plain shared one, `g NET WIDTH` for a gate, `G NET WIDTH` for a 0.58 um long gate over three slots; where a gate is narrower than the region beside it, the region keeps the gate's width for 0.07 um and its contacts sit within it |
| `x SLOT` | the x position of a slot, 0.255 um apart (a gate or a contact on each) |
| `wire POINTS`, `path LAYER WIDTH POINTS` | Manhattan Metal1 or any other layer |
| `polycontact X Y ?CAPS?`, `via X Y ?CAPS?` | contacts with the Metal1 end caps left and right or above and below |
| `pin NAME DIRECTION USE X1 Y1 X2 Y2 ?LAYER?` | labels a pin on its Metal1, or its Metal2 with LAYER `m2`, and refuses a box that leaves the metal of that layer |
| `netlabel NAME X Y` | names an inner net, such as S and R, on its Metal1 |
| `landing X Y ?CAPS?`, `stack X Y ?SHAPE?`, `column SLOT Y1 Y2` | Metal1 of the minimum area around a via; Via1 and Via2 from Metal1 to Metal3; a gate column's poly between the rows |
| `latch FIRST` | the NAND SR latch and output buffers of ovela_ddsaff_1 and ovela_pgddff_1 over 15 slots, returning where S, R, QI and QBI reach them and the boxes of Q and Q_N |

`finish` also gives every cell the full-width pSD band of the row (1.86 um to 3.60 um), because Magic grows pSD only around the devices and would leave notches against a neighbour. The band is the cell property `MASKHINTS_PSD`, which the kit's GDS output rule adds to pSD; Magic loses the property when the `.mag` is read back, so `finish` sets it just before `gds write` and the band is in the GDS only. The LEF is written by Magic from the same layout, without poly. Only the labelled metal of each pin is a pin in the LEF (`lef write -pinonly`); the rest of the pin's net is an obstruction. With the whole net as a pin, the router of the counter bank reached ovela_ddsaff_1's CLK on an inner Metal1 pad and put its own Via1 beside the cell's, which the bank's DRC refused. With only the Metal1 strip over the clock's gate contact labelled, the router found no access point on it (DRT-0073 for all eight DD-SAFFs of the bank), because the cell's own Via1 sat in the middle of the strip. The same happened to D in the redrawn cell, whose Metal1 pin held the Via1 of its Metal3 run (DRT-0073 for all eight DD-SAFFs of the dd build, in a flow run on the working tree while the cell was redrawn). Both pins of ovela_ddsaff_1 are therefore Metal2: CLK is the 4.6 um link between the two clock bars and D a 0.9 um strip above the Via1, and the router reaches both from Metal3.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/CELL/ | the cell's Magic script |
| layout/ | the shared drawing procedures |
| cdl/, lef/, lib/, verilog/ | the committed schematic, abstract, Liberty and Verilog views |
| char/ | the characteriser, the specify generator, the comparison with the kit and the setup and hold agreement table |
| counter/ | the counter RTL, one flow configuration for each build, the testbench and the timing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| benches/ | the ngspice benches that sign-off runs, their post scripts, the generator of the capture bench's setup and hold, the activity report, and the sizing study of ovela_ddsaff_1 (benches/sizing/) |
| tests/ | the project's own tests, with their inputs under tests/cases/ and the planted faults under tests/faults/ |
| doc/ | the design review, the reference report, the counter timing, the setup and hold comparison, the energy against activity, and the sizing study of ovela_ddsaff_1 |
| scripts/ | the stage timer used by `make test`, and the table of each bench's ngspice time that `make signoff` prints |
