# Counter timing

<!-- Written by counter/report.tcl (make counter-report); run it again rather than editing. -->

Each build of the 16-bit counter is placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform, and `counter/timing.tcl` times its final netlist in OpenSTA with the parasitics that the flow extracted. The slow corner reads the kit's slow_1p08V_125C Liberty with lib/ovela_ss_1p08V_125C.lib, and the fast corner fast_1p32V_m40C with lib/ovela_ff_1p32V_m40C.lib. Slack is the worst over all paths of the build, in ns.

These figures come from the flows and `make counter-report` on 2026-12-19 at commit 2f1efaf.

| Build | Corner | Setup slack | Hold slack | Clock and period (ns) | Verdict |
|---|---|--:|--:|---|---|
| saff | slow | 2.621 | 0.357 | clk 5.000 | met |
| saff | fast | 3.469 | 0.138 | clk 5.000 | met |
| kit | slow | 2.484 | 0.545 | clk 5.000 | met |
| kit | fast | 3.414 | 0.226 | clk 5.000 | met |
| bank | slow | 2.538 | 0.353 | clk_saff 5.000, clk_kit 5.000 | met |
| bank | fast | 3.427 | 0.136 | clk_saff 5.000, clk_kit 5.000 | met |

The bank holds every build, each on its own clock, and is the block that sign-off's routed check judges.
