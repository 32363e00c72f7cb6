# Energy per cycle against data activity

The testbench `benches/activity.sp` clocks ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1 at 100 MHz. D changes in every cycle (activity 1), in every second, fourth, eighth or tenth cycle, or never (activity 0). Each flip-flop is driven through its own sg13g2_buf_2 on CLK and on D. Its energy per cycle is the sum of the flip-flop's own supply and the supplies of its clock buffer and its data buffer, less the energy that an unloaded sg13g2_buf_2 draws on the same edges, so the charge of the clock and data pins is counted. The four sg13g2_inv_1 loads on Q and the one on Q_N have their own supply and are not counted. The supplies are integrated over 16 cycles from 48 ns (20 cycles at activity 1/10). `signoff` runs the testbench at tt_1p20V_25C and tt_0p80V_25C.

The saving of ovela_ddsaff_1 against another cell is 100 (1 - E(ovela_ddsaff_1) / E(other)) at the same activity, so a negative saving means that ovela_ddsaff_1 spends more. At activity 1/10 the testbench also computes the saving against ovela_saff_1 itself, and this page is written only when the two figures agree within 0.05 percentage points.

## 1.2 V (tt_1p20V_25C)

| Activity | ovela_saff_1 (fJ) | ovela_ddsaff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | Saving against ovela_saff_1 (%) | Saving against sg13g2_dfrbp_1 (%) |
|---|--:|--:|--:|--:|--:|
| 1 | 53.5 | 92.4 | 72.3 | -72.8 | -27.9 |
| 1/2 | 37.6 | 54.2 | 49.9 | -44.1 | -8.7 |
| 1/4 | 29.7 | 35.0 | 38.7 | -18.0 | 9.5 |
| 1/8 | 25.7 | 25.4 | 33.1 | 1.1 | 23.3 |
| 1/10 | 24.9 | 23.5 | 32.0 | 5.7 | 26.6 |
| 0 | 22.0 | 15.7 | 27.5 | 28.5 | 42.7 |

## 0.8 V (tt_0p80V_25C)

| Activity | ovela_saff_1 (fJ) | ovela_ddsaff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | Saving against ovela_saff_1 (%) | Saving against sg13g2_dfrbp_1 (%) |
|---|--:|--:|--:|--:|--:|
| 1 | 22.8 | 40.4 | 31.7 | -76.9 | -27.4 |
| 1/2 | 15.9 | 23.7 | 22.0 | -48.8 | -7.9 |
| 1/4 | 12.5 | 15.3 | 17.1 | -22.7 | 10.4 |
| 1/8 | 10.7 | 11.1 | 14.6 | -3.3 | 24.3 |
| 1/10 | 10.4 | 10.2 | 14.2 | 1.4 | 27.6 |
| 0 | 9.1 | 6.8 | 12.2 | 25.0 | 43.8 |

The figures are from the CI run of a clean clone of commit 7e0480a. This page and its plot were written from the ngspice logs by `benches/activity_report.tcl`.

## Plot

The plot is the project's counterpart of Figure 3 of "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications".

![Energy per cycle against data activity at 1.2 V and 0.8 V](activity.svg)
