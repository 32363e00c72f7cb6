# Sizing of ovela_ddsaff_1

ovela_ddsaff_1 exists to save energy at low data activity ("Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications", section 3). As drawn at commit 7e6adda it saved 5.7% against ovela_saff_1 at activity 1/10 and 1.2 V, and 1.4% at 0.8 V, in the activity bench of the CI run of commit 7e0480a. Its sense amplifier was already idle while D equals Q. Nearly all of an idle cycle's energy was the charge of its 10.0 fF clock pin, and a capture cost 1.7 times a cycle of ovela_saff_1. This page describes the sizing study that chose the present cell, the layout that was drawn for it and the targets that it meets and misses.

## Method

`benches/sizing/ddsaff_sizing.tcl` runs every candidate of a list through the same short ngspice decks, eight at a time, and `benches/sizing/table.tcl` writes the tables below from its results. A candidate is either the committed schematic with some widths (or width and length) replaced, the schematic of ovela_saff_1, or an extracted netlist. Schematic netlists take each drain and source as a 0.30 um long region. The kit's buffers and inverters come from its schematic SPICE.

| Figure | Deck | Corners |
|---|---|---|
| energy per cycle, idle, toggling and at activity 1/10 | the activity bench's stage: CLK and D each through sg13g2_buf_2 on a supply of its own less an unloaded buffer, four sg13g2_inv_1 on Q and one on Q_N on a supply apart, 100 MHz, supply charge integrated in the simulation | tt_1p20V_25C, tt_0p80V_25C |
| CLK and D pin capacitance | charge of an ideal ramp into the pin on an edge with D equal to Q, CLK slew 0.174 ns, 0.001 pF on Q and Q_N (the Liberty's point) | tt_1p20V_25C |
| clock-to-Q, Q rising and falling | CLK slew 0.0186 ns, 0.0234 pF on Q and Q_N, D half a period early | tt_1p20V_25C, tt_0p80V_25C |
| clock-to-Q with a slow clock | CLK slew 1 ns, D 4 ns early | ss_0p80V_m40C |
| setup, D rising and falling | the latest D edge, both slews 0.0186 ns, whose clock-to-Q stays within 1.05 times the figure with D 1 ns early, by bisection to 0.3 ps | tt_1p20V_25C |
| 3 ns high phase | CLK slew 1 ns and 3 ns at the top; Q and Q_N must be within 10% of their rails when the clock starts to fall, for a capture of 1 and of 0 | all nine corners |
| keeper race | CLK slew 1 ns, time from CLK at half VDD to S at half VDD in a capture of 1, against the keeper on S | sf_0p80V_m40C |
| breakdown | the schematic with each group of devices on a supply of its own, one idle cycle and the mean of a capture of 1 and of 0 | tt_1p20V_25C, tt_0p80V_25C |

The groups of the breakdown are the clock pin (its buffer less an unloaded one), the gating NORs with the input inverter and the half latches, the sense amplifier with its keepers, the latch, the output buffers, and the D pin.

`tests/sizing.tcl` checks the method. On a stand-in cell with 5 fF on CLK and 3 fF on D, the energy deck agrees with a second simulation of the same buffers within 3% and with C VDD^2 within 15%. The loaded buffer draws about 9% more than C VDD through its own devices, which the activity bench counts as the cell's. The pin deck reads the stand-in's capacitances within 2%. The breakdown's groups add up to the whole cell's energy within 3%, the keeper race agrees with the S fall of the clock-to-Q deck within 5%, and clock-to-Q and setup of the extracted cell agree with the committed Liberty within 10%. For today's layout the energy deck gave 23.66 fJ at activity 1/10 and 1.2 V, against 23.5 fJ from the activity bench in the CI run of commit 7e0480a.

The extracted netlist of today's layout was written by `make build/extracted/ovela_ddsaff_1.spice` in a `git worktree` of commit 7e6adda and copied to `build/sizing/today_layout.spice`. To run the study again:

```
tclsh benches/sizing/ddsaff_sizing.tcl -variants benches/sizing/variants.txt -out build/sizing -jobs 8
tclsh benches/sizing/table.tcl -groups today,chosen build/sizing/results.txt saff saff today trial trial_tail \
    clocked clocked_tail12 clocked_nor64 cross cross_pre45 cross_pre45_nor cross_keeper80 chosen
tclsh benches/sizing/table.tcl build/sizing/results.txt saff_layout saff_layout today_layout chosen_layout
```

The tables below were written by these two `table.tcl` commands and pasted in whole. The run took 23 minutes of wall time on eight workers, beside a CI run on the same machine.

## Candidates in the schematic

Every figure below comes from one run of the study outside CI, on the working tree of commit 411ae3e. The saving is taken against the schematic of ovela_saff_1 (row saff). `today` is the schematic of commit 7e6adda, written as widths over the present CDL, and `chosen` is the present CDL.

| Candidate | Widths that differ from `chosen` (um) |
|---|---|
| today | precharge MP1, MP2 0.64; clocked NOR PMOS MP14, MP21 0.64; cross-coupled MP3, MP4 0.64 and MN3, MN4 0.80; NOR pull-ups MP15, MP17 0.64 and MP16, MP18 0.30 |
| trial | as today, with MP1, MP2, MP14, MP21 0.30, the half-latch feet MN22, MN23 0.15 and the tail MN5 0.80 |
| trial_tail | trial with the tail back at 1.6 |
| clocked | today with every clocked device at 0.30 |
| clocked_tail12 | clocked with the tail at 1.2 |
| clocked_nor64 | clocked with MP14, MP21 back at 0.64 |
| cross | clocked with MP3, MP4 0.30, MN3, MN4 0.60 and MP16, MP18 0.50 |
| cross_pre45 | cross with MP1, MP2 0.45 |
| cross_pre45_nor | chosen with MP1, MP2 0.45 |
| cross_keeper80 | cross with the keepers MP5, MP6 0.15 by 0.80 |

| Candidate | CLK pin fF (rise/fall) | D pin fF | clock-to-Q ps, Q rise/fall, tt 1.2 V | tt 0.8 V | ss 0.8 V -40 C, 1 ns CLK slew | setup ps, D rise/fall | idle / toggling / 1/10 fJ, tt 1.2 V | tt 0.8 V | saving at 1/10, tt 1.2 V / tt 0.8 V | 3 ns high phase | keeper race ps, sf 0.8 V -40 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| saff | 4.29 / 4.29 | 3.04 / 3.20 | 324.5 / 241.8 | 1033.6 / 770.9 | 2516.5 / 2051.2 | -7 / 12 | 21.10 / 55.18 / 24.52 | 8.58 / 23.13 / 10.04 | (reference) | - | - |
| today | 6.41 / 6.40 | 3.48 / 3.83 | 314.6 / 224.6 | 1005.2 / 726.2 | 2683.2 / 2208.7 | 236 / 215 | 10.25 / 76.38 / 16.97 | 4.32 / 32.64 / 7.22 | 30.8% / 28.1% | all | 844 |
| trial | 3.16 / 3.16 | 3.48 / 3.83 | 340.1 / 250.3 | 1176.6 / 893.7 | 4532.5 / 4031.6 | 277 / 262 | 5.11 / 67.52 / 11.43 | 2.20 / 29.07 / 4.93 | 53.4% / 50.9% | misses ss_0p80V_m40C | 1322 |
| trial_tail | 4.42 / 4.42 | 3.48 / 3.82 | 323.3 / 233.6 | 1082.4 / 804.5 | 3145.9 / 2674.6 | 263 / 243 | 7.17 / 71.11 / 13.64 | 3.01 / 30.48 / 5.80 | 44.4% / 42.2% | all | 929 |
| clocked | 4.92 / 4.92 | 3.48 / 3.82 | 323.3 / 233.6 | 1082.2 / 804.3 | 3145.1 / 2673.8 | 266 / 247 | 7.95 / 71.99 / 14.42 | 3.33 / 30.85 / 6.13 | 41.2% / 38.9% | all | 929 |
| clocked_tail12 | 4.30 / 4.29 | 3.48 / 3.82 | 328.8 / 239.1 | 1106.9 / 828.5 | 3440.7 / 2952.5 | 271 / 253 | 6.93 / 70.24 / 13.33 | 2.93 / 30.15 / 5.70 | 45.6% / 43.2% | all | 1009 |
| clocked_nor64 | 5.44 / 5.44 | 3.48 / 3.83 | 316.3 / 226.2 | 1038.8 / 759.7 | 2977.1 / 2503.9 | 235 / 214 | 8.76 / 74.12 / 15.40 | 3.70 / 31.71 / 6.57 | 37.2% / 34.6% | all | 871 |
| cross | 4.94 / 4.94 | 3.48 / 3.85 | 326.7 / 229.7 | 1082.0 / 775.5 | 2966.8 / 2436.2 | 233 / 214 | 7.97 / 70.72 / 14.32 | 3.34 / 30.23 / 6.08 | 41.6% / 39.4% | all | 882 |
| cross_pre45 | 5.37 / 5.37 | 3.48 / 3.85 | 325.5 / 228.7 | 1061.8 / 755.8 | 2810.4 / 2280.2 | 234 / 215 | 8.64 / 71.73 / 15.02 | 3.62 / 30.65 / 6.37 | 38.7% / 36.6% | all | 864 |
| cross_pre45_nor | 5.39 / 5.38 | 3.70 / 4.13 | 327.8 / 230.4 | 1069.5 / 760.8 | 2824.1 / 2289.1 | 217 / 196 | 8.65 / 72.68 / 15.12 | 3.62 / 31.03 / 6.42 | 38.3% / 36.1% | all | 866 |
| cross_keeper80 | 4.94 / 4.94 | 3.48 / 3.85 | 329.4 / 230.5 | 1078.9 / 766.2 | 2797.0 / 2256.0 | 233 / 214 | 7.97 / 71.02 / 14.35 | 3.34 / 30.24 / 6.08 | 41.5% / 39.4% | all | 829 |
| chosen | 4.95 / 4.95 | 3.70 / 4.13 | 329.1 / 231.4 | 1089.9 / 780.6 | 2981.3 / 2445.8 | 216 / 196 | 7.99 / 71.66 / 14.43 | 3.35 / 30.62 / 6.13 | 41.2% / 38.9% | all | 884 |

Halving the tail, as in `trial`, saves the most, but its capture overruns a 3 ns high phase at ss_0p80V_m40C and its clock-to-Q there grows by 69%. With the tail kept at 1.6 um, taking every clocked device to 0.30 um (`clocked`) cuts the clock pin from 6.4 fF to 4.9 fF and saves 41% in the schematic. The feet can go to 0.15 um in the schematic (`trial_tail`), but in the layout a device beside a contacted region cannot be narrower than its contact's 0.30 um landing, so `clocked` is the least clock load that can be drawn with this tail. A lighter cross-coupled pair and wider NOR pull-ups (`cross`, `chosen`) bring the setup back from 266 ps to 216 ps at no cost in energy. Wider precharge devices (`cross_pre45`) and weaker keepers (`cross_keeper80`) speed the capture at ss_0p80V_m40C, but the first costs 0.4 fF on the clock pin and the second needs a gate longer than the 0.58 um that fits between two contacts of the row.

## Breakdown

The same run, with each group of devices on a supply of its own. A capture is the mean of a capture of 1 and a capture of 0, each with its D edge and the recharge of S or R on the following clock fall.

| Candidate | corner | cycle | clock | gating | sense | latch | buffers | data | sum |
|---|---|---|---|---|---|---|---|---|---|
| today | tt_1p20V_25C | idle | 10.16 | 0.00 | 0.04 | 0.00 | 0.00 | -0.00 | 10.20 |
| today | tt_1p20V_25C | capture | 12.57 | 10.62 | 15.75 | 17.88 | 16.66 | 2.93 | 76.41 |
| today | tt_0p80V_25C | idle | 4.31 | -0.00 | 0.01 | 0.00 | 0.00 | 0.00 | 4.32 |
| today | tt_0p80V_25C | capture | 5.28 | 4.66 | 6.75 | 7.55 | 7.10 | 1.26 | 32.60 |
| chosen | tt_1p20V_25C | idle | 7.88 | 0.00 | 0.04 | 0.00 | 0.00 | 0.00 | 7.92 |
| chosen | tt_1p20V_25C | capture | 9.53 | 10.58 | 13.23 | 18.65 | 16.63 | 3.14 | 71.76 |
| chosen | tt_0p80V_25C | idle | 3.34 | -0.00 | 0.01 | 0.00 | 0.00 | 0.00 | 3.35 |
| chosen | tt_0p80V_25C | capture | 3.98 | 4.66 | 5.72 | 7.84 | 7.08 | 1.35 | 30.63 |

An idle cycle costs only the clock pin in both cells. The chosen cell's smaller clocked devices cut it by 22%, and the lighter S and R cut the sense amplifier's share of a capture by 16%. The latch and the output buffers, which both cells share with little change, take half of a capture.

## Extracted layouts

Each layout below is the netlist that `signoff extract` writes, from the same run. The saving is taken against the extracted ovela_saff_1 (row saff_layout, from a second run of the study on the same tree with `-only saff_layout`).

| Candidate | CLK pin fF (rise/fall) | D pin fF | clock-to-Q ps, Q rise/fall, tt 1.2 V | tt 0.8 V | ss 0.8 V -40 C, 1 ns CLK slew | setup ps, D rise/fall | idle / toggling / 1/10 fJ, tt 1.2 V | tt 0.8 V | saving at 1/10, tt 1.2 V / tt 0.8 V | 3 ns high phase | keeper race ps, sf 0.8 V -40 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| saff_layout | 3.88 / 3.87 | 3.09 / 3.19 | 333.7 / 262.6 | 1116.5 / 897.8 | 2748.3 / 2426.7 | -6 / 10 | 22.00 / 55.91 / 25.12 | 9.16 / 23.81 / 10.51 | (reference) | - | - |
| today_layout | 10.02 / 10.02 | 5.64 / 5.93 | 331.9 / 241.0 | 1081.7 / 800.4 | 2856.5 / 2421.5 | 295 / 306 | 15.70 / 94.66 / 23.66 | 6.88 / 41.38 / 10.37 | 5.8% / 1.3% | all | 809 |
| chosen_layout | 6.25 / 6.24 | 5.72 / 6.09 | 361.7 / 247.7 | 1287.4 / 889.8 | 4123.0 / 2987.1 | 323 / 292 | 9.96 / 85.87 / 17.62 | 4.34 / 37.67 / 7.72 | 29.9% / 26.5% | misses ss_0p80V_m40C | 989 |

The study's energy figures agree with the activity bench: the CI run of a clean clone of commit 411ae3e gave the chosen cell 17.4 and 7.6 fJ at activity 1/10 and savings of 30.1% and 26.9%. The chosen cell's clock pin is 6.25 fF against 10.02 fF, and its wiring on CLK is 2.62 fF against 5.43 fF, because every clocked gate sits on one of two poly bars beside the tail and no other long net runs beside the 4.6 um clock link. The layout adds 3.2 fJ to the schematic's 14.4 fJ at activity 1/10 and 1.2 V: 2.6 fF of clock wiring charged in every cycle, and the wiring of the nets that a capture switches (S, R, QI, QBI, N1, N2, H1, H2, D and DB carry 0.9 fF to 4.1 fF each).

## Targets

| Target | Commit 7e6adda | Chosen cell | Met |
|---|---|---|---|
| saving at activity 1/10 against ovela_saff_1, tt_1p20V_25C and tt_0p80V_25C (activity bench) | 5.7%, 1.4% | 30.1%, 26.9% | no, 40% is the target; the specification's 25% is met |
| CLK pin at tt_1p20V_25C (Liberty) | 10.0 fF | 6.25 fF | no, 1.75 fF over 4.5 fF |
| clock-to-Q against ovela_saff_1 at tt_1p20V_25C, rise and fall (Liberty) | 0.997, 0.921 | 1.092, 0.951 | yes, at most 1.10 |
| clock-to-Q against ovela_saff_1 at tt_0p80V_25C, rise and fall (Liberty) | 0.972, 0.900 | 1.170, 1.007 | yes, at most 1.20 |
| clock-to-Q at ss_0p80V_m40C with a 1 ns CLK slew, rise and fall (study) | 2857, 2422 ps | 4123, 2987 ps | no, 44% and 23% over the cell of commit 7e6adda against at most 10% |
| capture within a 3 ns high phase at every locked corner (study) | yes | misses ss_0p80V_m40C | no |
| setup at the sharpest slews, D rising and falling, tt_1p20V_25C (Liberty) | 308, 312 ps | 329, 297 ps | D falling yes, D rising 21 ps over |
| sites | 34 | 32 | yes |

The saving falls short of 40% because the tail stays at 1.6 um for the cold corners. With every other clocked device at the 0.30 um that the row allows, the schematic's clock pin is 4.9 fF, over the 4.5 fF target before any wiring, and the tail is about half of it (cutting it to 1.2 um takes 0.6 fF off). An idle cycle therefore costs 8 fJ in the schematic at 1.2 V, and the layout's wiring and the clock buffer's own charge bring the cell to 10.0 fJ, against 22.0 fJ for ovela_saff_1. A capture costs 1.6 times a cycle of ovela_saff_1, so the saving at activity 1/10 settles near 30%. Only a narrower tail (`trial`, 53% in the schematic) would reach 40%, and that tail does not capture at the cold 0.8 V corners.

The slow capture at ss_0p80V_m40C comes mostly from the layout. In the schematic the chosen cell is 11% slower there than the schematic of commit 7e6adda and finishes within the 3 ns high phase, while the extracted cell is 38% slower than its own schematic. In this floor plan the latch sits beyond the gating of N2, so S, R and QI run 5.6 um to 12 um (3.6 fF, 3.3 fF and 4.1 fF of wiring), and a capture of 1 at 0.8 V and -40 C waits for S to fall far enough to turn on the latch's PMOS. The smaller precharge devices also let R droop while the slow clock rises, which weakens MN3. Moving the latch beside the sense amplifier would need the gating of N2 split around it, and a count of the slots of that floor plan came to 33 sites. The setup of a rising D is 21 ps over because the clocked PMOS in the N1 pull-up is 0.30 um and N1 carries 2.7 fF of wiring to its inverter and its leg.
