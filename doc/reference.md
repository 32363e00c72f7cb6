# sg13g2_dfrbp_1 against the kit's own Liberty

<!-- Written by char/report.tcl from the tables of `make reference`; run it again rather than editing. -->

The kit flip-flop sg13g2_dfrbp_1 is characterised by the same characteriser as the Ovela cells, on the netlist that `signoff extract` writes for it, with RESET_B held high. Its tables are compared here with the kit's own Liberty at each corner the kit ships. Delays, slews, capacitances, energies and leakage are compared as relative errors, (ours - kit) / kit. Setup and hold can be near zero, so their errors are absolute, in ps. Only grid points that both files hold are compared.

These tables come from `make reference` on 2026-12-19 at commit d3baf04, with `tclsh char/compare.tcl` on each corner.

## tt_1p20V_25C against sg13g2_stdcell_typ_1p20V_25C.lib

| kind | entries | median error | worst error | worst at |
|---|--:|--:|--:|---|
| delay | 100 | 3.85 % | -16.57 % | Q_N, CLK, cell_fall (0.0186, 0.001) |
| slew | 100 | 1.03 % | -8.48 % | Q_N, CLK, fall_transition (0.174, 0.001) |
| setup | 18 | 80.84 ps | +192.19 ps | D, CLK, setup_rising rise_constraint (2.5074, 2.5074) |
| hold | 18 | 66.50 ps | +143.45 ps | D, CLK, hold_rising rise_constraint (2.5074, 0.51636) |
| pin capacitance | 6 | 26.50 % | +45.00 % | D, rise_capacitance |
| energy | 100 | 82.05 % | -94.74 % | Q, CLK, rise_power (0.174, 0.3) |
| energy, inputs | 30 | 22.89 % | -62.93 % | CLK, when D&RESET_B&Q&!Q_N, fall_power (2.5074) |
| leakage | 9 | 11.76 % | -15.89 % | leakage_power when CLK&D&RESET_B&!Q&Q_N |

## ss_1p08V_125C against sg13g2_stdcell_slow_1p08V_125C.lib

| kind | entries | median error | worst error | worst at |
|---|--:|--:|--:|---|
| delay | 100 | 3.47 % | -14.87 % | Q_N, CLK, cell_fall (0.0186, 0.001) |
| slew | 100 | 0.58 % | -6.78 % | Q_N, CLK, fall_transition (0.6408, 0.001) |
| setup | 18 | 104.20 ps | +251.17 ps | D, CLK, setup_rising rise_constraint (2.5074, 2.5074) |
| hold | 18 | 100.43 ps | +226.79 ps | D, CLK, hold_rising rise_constraint (2.5074, 0.51636) |
| pin capacitance | 6 | 30.89 % | +49.40 % | D, rise_capacitance |
| energy | 100 | 82.33 % | -94.75 % | Q, CLK, rise_power (0.174, 0.3) |
| energy, inputs | 30 | 23.16 % | -67.79 % | CLK, when D&RESET_B&Q&!Q_N, fall_power (2.5074) |
| leakage | 9 | 1.60 % | +5.54 % | cell_leakage_power |

## ff_1p32V_m40C against sg13g2_stdcell_fast_1p32V_m40C.lib

| kind | entries | median error | worst error | worst at |
|---|--:|--:|--:|---|
| delay | 100 | 4.38 % | -17.90 % | Q, CLK, cell_rise (0.0186, 0.001) |
| slew | 100 | 1.48 % | -10.51 % | Q_N, CLK, fall_transition (0.174, 0.001) |
| setup | 18 | 57.96 ps | +139.67 ps | D, CLK, setup_rising rise_constraint (2.5074, 2.5074) |
| hold | 18 | 34.97 ps | +90.53 ps | D, CLK, hold_rising rise_constraint (2.5074, 0.51636) |
| pin capacitance | 6 | 21.31 % | +40.30 % | D, rise_capacitance |
| energy | 100 | 80.78 % | -94.60 % | Q, CLK, rise_power (0.0186, 0.3) |
| energy, inputs | 30 | 21.42 % | -53.65 % | CLK, when D&RESET_B&Q&!Q_N, fall_power (2.5074) |
| leakage | 9 | 13.75 % | -22.54 % | leakage_power when CLK&D&RESET_B&!Q&Q_N |

## Reading the errors

Delays and slews measure the same thing in both files, so their errors show how closely the characteriser and its extracted netlist follow the kit's own characterisation.

Setup and hold are defined differently. Ovela states the data time at which clock-to-Q grows by 5%, the criterion of "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications", section 3. The kit's figures are smaller, so a kit flip-flop compared at Ovela's setup and hold is judged more strictly than its own Liberty would judge it.

Output energies differ by convention. Ovela's internal energy is the supply energy less leakage and less the energy that charges the load, and an event that switches Q and Q_N together is shared equally between the two pins. The kit's tables grow with the load by about half its CV2, so the error is largest at the heaviest load.

Pin capacitance is charge over swing, taken from the input source over the whole edge. Leakage is the supply current at an operating point of each stored state.

At 0.8 V the kit ships no Liberty. build/reference/reference_tt_0p80V_25C.lib, written by the same run, is the reference for comparisons there.
