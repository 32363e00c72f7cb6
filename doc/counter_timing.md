# Counter timing

<!-- Written by counter/report.tcl (make counter-report); run it again rather than editing. -->

Each build of the 16-bit counter is placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform, and `counter/timing.tcl` times its final netlist in OpenSTA with the parasitics that the flow extracted. The slow corner reads the kit's slow_1p08V_125C Liberty with lib/ovela_ss_1p08V_125C.lib, and the fast corner fast_1p32V_m40C with lib/ovela_ff_1p32V_m40C.lib. Slack is the worst over all paths of the build, in ns.

The builds share the incrementer, which synthesis maps onto kit cells, and differ in their flip-flops.

| Build | Flip-flops |
|---|---|
| saff | ovela_saff_1 on every bit |
| kit | sg13g2_dfrbp_1 on every bit |
| dd | ovela_saff_1 on bits 0 to 7, ovela_ddsaff_1 on bits 8 to 15 |
| bank | every other build, each on its own clock pin |

These figures come from the flows and `make counter-report` on 2026-12-20 at commit 605253f.

| Build | Corner | Setup slack | Hold slack | Clock and period (ns) | Verdict |
|---|---|--:|--:|---|---|
| saff | slow | 2.582 | 0.354 | clk 5.000 | met |
| saff | fast | 3.454 | 0.140 | clk 5.000 | met |
| kit | slow | 2.484 | 0.545 | clk 5.000 | met |
| kit | fast | 3.414 | 0.226 | clk 5.000 | met |
| dd | slow | 2.113 | 0.366 | clk 5.000 | met |
| dd | fast | 3.279 | 0.145 | clk 5.000 | met |
| bank | slow | 1.964 | 0.347 | clk_saff 5.000, clk_kit 5.000, clk_dd 5.000 | met |
| bank | fast | 3.224 | 0.138 | clk_saff 5.000, clk_kit 5.000, clk_dd 5.000 | met |

The bank holds every build, each on its own clock, and is the block that sign-off's routed check judges.
