# Energy per cycle against data activity

The testbench `benches/activity.sp` clocks ovela_saff_1, ovela_ddsaff_1 and sg13g2_dfrbp_1 at 100 MHz. D changes in every cycle (activity 1), in every second, fourth, eighth or tenth cycle, or never (activity 0). Each flip-flop is driven through its own sg13g2_buf_2 on CLK and on D. Its energy per cycle is the sum of the flip-flop's own supply and the supplies of its clock buffer and its data buffer, less the energy that an unloaded sg13g2_buf_2 draws on the same edges, so the charge of the clock and data pins is counted. The four sg13g2_inv_1 loads on Q and the one on Q_N have their own supply and are not counted. The supplies are integrated over 16 cycles from 48 ns (20 cycles at activity 1/10). `signoff` runs the testbench at tt_1p20V_25C and tt_0p80V_25C.

The saving of ovela_ddsaff_1 against another cell is 100 (1 - E(ovela_ddsaff_1) / E(other)) at the same activity, so a negative saving means that ovela_ddsaff_1 spends more. At activity 1/10 the testbench also computes the saving against ovela_saff_1 itself, and this page is written only when the two figures agree within 0.05 percentage points.

## 1.2 V (tt_1p20V_25C)

| Activity | ovela_saff_1 (fJ) | ovela_ddsaff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | Saving against ovela_saff_1 (%) | Saving against sg13g2_dfrbp_1 (%) |
|---|--:|--:|--:|--:|--:|
| 1 | 53.5 | 83.7 | 72.3 | -56.4 | -15.8 |
| 1/2 | 37.6 | 47.0 | 49.9 | -24.9 | 5.9 |
| 1/4 | 29.7 | 28.5 | 38.7 | 3.9 | 26.4 |
| 1/8 | 25.7 | 19.3 | 33.1 | 25.0 | 41.9 |
| 1/10 | 24.9 | 17.4 | 32.0 | 30.1 | 45.6 |
| 0 | 22.0 | 10.0 | 27.5 | 54.7 | 63.7 |

## 0.8 V (tt_0p80V_25C)

| Activity | ovela_saff_1 (fJ) | ovela_ddsaff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | Saving against ovela_saff_1 (%) | Saving against sg13g2_dfrbp_1 (%) |
|---|--:|--:|--:|--:|--:|
| 1 | 22.8 | 36.7 | 31.7 | -60.6 | -15.7 |
| 1/2 | 15.9 | 20.6 | 22.0 | -29.3 | 6.2 |
| 1/4 | 12.5 | 12.5 | 17.1 | -0.1 | 26.9 |
| 1/8 | 10.7 | 8.4 | 14.6 | 21.6 | 42.6 |
| 1/10 | 10.4 | 7.6 | 14.2 | 26.9 | 46.4 |
| 0 | 9.1 | 4.3 | 12.2 | 52.7 | 64.6 |

The figures are from the CI run of a clean clone of commit 411ae3e. This page and its plot were written from the ngspice logs by `benches/activity_report.tcl`.

## Plot

The plot is the project's counterpart of Figure 3 of "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications".

![Energy per cycle against data activity at 1.2 V and 0.8 V](activity.svg)
