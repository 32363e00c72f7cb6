# Energy per cycle against data activity

The testbench `benches/activity.sp` clocks ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1 at 100 MHz. D changes in every cycle (activity 1), in every second, fourth, eighth or tenth cycle, or never (activity 0). Each flip-flop is driven through its own sg13g2_buf_2 on CLK and on D. Its energy per cycle is the sum of the flip-flop's own supply and the supplies of its clock buffer and its data buffer, less the energy that an unloaded sg13g2_buf_2 draws on the same edges, so the charge of the clock and data pins is counted. The four sg13g2_inv_1 loads on Q and the one on Q_N have their own supply and are not counted. The supplies are integrated over 16 cycles from 48 ns (20 cycles at activity 1/10). `signoff` runs the testbench at tt_1p20V_25C and tt_0p80V_25C.

The saving of ovela_ddsaff_1 against another cell is 100 (1 - E(ovela_ddsaff_1) / E(other)) at the same activity, so a negative saving means that ovela_ddsaff_1 spends more. At activity 1/10 the testbench also computes the saving against ovela_saff_1 itself, and this page is written only when the two figures agree within 0.05 percentage points.

## 1.2 V (tt_1p20V_25C)

| Activity | ovela_saff_1 (fJ) | ovela_ddsaff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | Saving against ovela_saff_1 (%) | Saving against sg13g2_dfrbp_1 (%) |
|---|--:|--:|--:|--:|--:|
| 1 | 54.8 | 94.1 | 74.8 | -71.9 | -25.8 |
| 1/2 | 38.3 | 55.0 | 51.2 | -43.6 | -7.5 |
| 1/4 | 30.0 | 35.3 | 39.2 | -17.6 | 10.0 |
| 1/8 | 25.9 | 25.4 | 33.2 | 1.7 | 23.4 |
| 1/10 | 25.0 | 23.5 | 32.0 | 6.3 | 26.8 |
| 0 | 22.1 | 15.5 | 27.2 | 29.8 | 43.1 |

## 0.8 V (tt_0p80V_25C)

| Activity | ovela_saff_1 (fJ) | ovela_ddsaff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | Saving against ovela_saff_1 (%) | Saving against sg13g2_dfrbp_1 (%) |
|---|--:|--:|--:|--:|--:|
| 1 | 22.6 | 40.1 | 31.5 | -77.8 | -27.3 |
| 1/2 | 15.7 | 23.5 | 21.8 | -49.3 | -7.7 |
| 1/4 | 12.3 | 15.1 | 16.9 | -22.8 | 11.0 |
| 1/8 | 10.6 | 10.9 | 14.5 | -2.9 | 25.0 |
| 1/10 | 10.2 | 10.0 | 14.0 | 1.9 | 28.4 |
| 0 | 9.0 | 6.6 | 12.0 | 26.0 | 44.9 |

The figures are from runs of signoff sim signoff/ovela.toml activity, one at each corner, on the working tree of the commit that adds the bench. This page and its plot were written from the ngspice logs by `benches/activity_report.tcl`.

## Plot

The plot is the project's counterpart of Figure 3 of "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications".

![Energy per cycle against data activity at 1.2 V and 0.8 V](activity.svg)
