# Setup and hold: the search against seven-step bisection

Written by `make constraint-report` with `char/agreement.tcl`; do not edit.

Before: the CI run of a clean clone of commit 83f7bfe; its Liberty is lib/ at commit 83f7bfe.

After: the CI run of a clean clone of commit 875a9e5 (its build/lib and build/char).

A point agrees when the two values lie within 3 ps of each other, or within the resolution of the search where that is coarser. The resolution is the bracket width over 2^7, the same for both runs. Runs counts the runs of one search, its two bracket ends included; the bisection took 9 at every point.

## ovela_saff_1 at tt_1p20V_25C

| Test | D slew (ns) | CLK slew (ns) | Before (ps) | After (ps) | Difference (ps) | Resolution (ps) | Within | Runs |
|---|---|---|---|---|---|---|---|---|
| setup_rise | 0.0186 | 0.0186 | 0.0 | 0.0 | +0.0 | 10.5 | yes | 6 |
| setup_rise | 0.0186 | 0.51636 | -17.0 | -17.0 | +0.0 | 17.0 | yes | 5 |
| setup_rise | 0.0186 | 2.5074 | 171.7 | 171.7 | +0.0 | 42.9 | yes | 8 |
| setup_rise | 0.51636 | 0.0186 | 289.1 | 289.1 | +0.0 | 17.0 | yes | 6 |
| setup_rise | 0.51636 | 0.51636 | 187.9 | 192.3 | +4.4 | 23.5 | yes | 6 |
| setup_rise | 0.51636 | 2.5074 | 296.5 | 261.9 | -34.5 | 49.4 | yes | 9 |
| setup_rise | 2.5074 | 0.0186 | 1588.5 | 1599.2 | +10.7 | 42.9 | yes | 9 |
| setup_rise | 2.5074 | 0.51636 | 1334.2 | 1336.4 | +2.2 | 49.4 | yes | 7 |
| setup_rise | 2.5074 | 2.5074 | 1280.8 | 1280.8 | +0.0 | 75.3 | yes | 6 |
| setup_fall | 0.0186 | 0.0186 | 21.1 | 20.9 | -0.2 | 10.5 | yes | 5 |
| setup_fall | 0.0186 | 0.51636 | -17.0 | -17.0 | +0.0 | 17.0 | yes | 5 |
| setup_fall | 0.0186 | 2.5074 | 171.7 | 171.7 | +0.0 | 42.9 | yes | 8 |
| setup_fall | 0.51636 | 0.0186 | 136.1 | 136.3 | +0.2 | 17.0 | yes | 5 |
| setup_fall | 0.51636 | 0.51636 | 70.5 | 78.9 | +8.4 | 23.5 | yes | 5 |
| setup_fall | 0.51636 | 2.5074 | 197.7 | 230.2 | +32.5 | 49.4 | yes | 6 |
| setup_fall | 2.5074 | 0.0186 | 343.5 | 343.5 | +0.0 | 42.9 | yes | 7 |
| setup_fall | 2.5074 | 0.51636 | 247.1 | 263.0 | +16.0 | 49.4 | yes | 6 |
| setup_fall | 2.5074 | 2.5074 | 376.7 | 348.0 | -28.7 | 75.3 | yes | 6 |
| hold_rise | 0.0186 | 0.0186 | 94.7 | 94.7 | +0.0 | 10.5 | yes | 7 |
| hold_rise | 0.0186 | 0.51636 | 187.1 | 188.9 | +1.9 | 17.0 | yes | 8 |
| hold_rise | 0.0186 | 2.5074 | 214.7 | 201.6 | -13.1 | 42.9 | yes | 5 |
| hold_rise | 0.51636 | 0.0186 | 119.1 | 111.2 | -7.9 | 17.0 | yes | 6 |
| hold_rise | 0.51636 | 0.51636 | 187.9 | 187.9 | +0.0 | 23.5 | yes | 7 |
| hold_rise | 0.51636 | 2.5074 | 296.5 | 314.7 | +18.2 | 49.4 | yes | 6 |
| hold_rise | 2.5074 | 0.0186 | 300.5 | 306.5 | +5.9 | 42.9 | yes | 7 |
| hold_rise | 2.5074 | 0.51636 | 296.5 | 315.3 | +18.9 | 49.4 | yes | 9 |
| hold_rise | 2.5074 | 2.5074 | 376.7 | 353.7 | -23.0 | 75.3 | yes | 6 |
| hold_fall | 0.0186 | 0.0186 | 115.8 | 123.3 | +7.5 | 10.5 | yes | 8 |
| hold_fall | 0.0186 | 0.51636 | 221.1 | 217.3 | -3.8 | 17.0 | yes | 9 |
| hold_fall | 0.0186 | 2.5074 | 300.5 | 309.0 | +8.5 | 42.9 | yes | 6 |
| hold_fall | 0.51636 | 0.0186 | 408.2 | 403.8 | -4.4 | 17.0 | yes | 8 |
| hold_fall | 0.51636 | 0.51636 | 446.3 | 447.4 | +1.1 | 23.5 | yes | 7 |
| hold_fall | 0.51636 | 2.5074 | 494.1 | 503.3 | +9.1 | 49.4 | yes | 9 |
| hold_fall | 2.5074 | 0.0186 | 1760.2 | 1707.4 | -52.8 | 42.9 | no | 7 |
| hold_fall | 2.5074 | 0.51636 | 1581.2 | 1581.2 | +0.0 | 49.4 | yes | 5 |
| hold_fall | 2.5074 | 2.5074 | 1582.1 | 1560.0 | -22.1 | 75.3 | yes | 8 |

Runs per search: 6.75 on average, 5 at the least, 9 at the most.

35 of 36 points agree.

## ovela_saff_1 at tt_0p80V_25C

| Test | D slew (ns) | CLK slew (ns) | Before (ps) | After (ps) | Difference (ps) | Resolution (ps) | Within | Runs |
|---|---|---|---|---|---|---|---|---|
| setup_rise | 0.0186 | 0.0186 | 0.0 | 0.0 | +0.0 | 35.2 | yes | 9 |
| setup_rise | 0.0186 | 0.51636 | -166.9 | -166.7 | +0.2 | 41.7 | yes | 10 |
| setup_rise | 0.0186 | 2.5074 | -473.6 | -486.5 | -12.9 | 67.7 | yes | 8 |
| setup_rise | 0.51636 | 0.0186 | 292.1 | 292.1 | +0.0 | 41.7 | yes | 9 |
| setup_rise | 0.51636 | 0.51636 | 0.0 | 0.0 | +0.0 | 48.2 | yes | 4 |
| setup_rise | 0.51636 | 2.5074 | -370.7 | -370.7 | +0.0 | 74.1 | yes | 9 |
| setup_rise | 2.5074 | 0.0186 | 1623.6 | 1568.4 | -55.2 | 67.7 | yes | 10 |
| setup_rise | 2.5074 | 0.51636 | 1260.2 | 1260.2 | +0.0 | 74.1 | yes | 6 |
| setup_rise | 2.5074 | 2.5074 | 600.3 | 594.3 | -6.0 | 100.1 | yes | 6 |
| setup_fall | 0.0186 | 0.0186 | 35.2 | 35.2 | +0.0 | 35.2 | yes | 4 |
| setup_fall | 0.0186 | 0.51636 | -166.9 | -166.9 | +0.0 | 41.7 | yes | 9 |
| setup_fall | 0.0186 | 2.5074 | -473.6 | -489.2 | -15.6 | 67.7 | yes | 9 |
| setup_fall | 0.51636 | 0.0186 | 292.1 | 267.3 | -24.8 | 41.7 | yes | 6 |
| setup_fall | 0.51636 | 0.51636 | 0.0 | 0.0 | +0.0 | 48.2 | yes | 4 |
| setup_fall | 0.51636 | 2.5074 | -518.9 | -518.9 | +0.0 | 74.1 | yes | 7 |
| setup_fall | 2.5074 | 0.0186 | 879.5 | 885.8 | +6.3 | 67.7 | yes | 8 |
| setup_fall | 2.5074 | 0.51636 | 593.1 | 590.9 | -2.1 | 74.1 | yes | 5 |
| setup_fall | 2.5074 | 2.5074 | 0.0 | 0.0 | +0.0 | 100.1 | yes | 4 |
| hold_rise | 0.0186 | 0.0186 | 387.7 | 392.2 | +4.5 | 35.2 | yes | 9 |
| hold_rise | 0.0186 | 0.51636 | 625.9 | 619.2 | -6.7 | 41.7 | yes | 7 |
| hold_rise | 0.0186 | 2.5074 | 1217.7 | 1265.3 | +47.6 | 67.7 | yes | 8 |
| hold_rise | 0.51636 | 0.0186 | 375.5 | 387.5 | +11.9 | 41.7 | yes | 6 |
| hold_rise | 0.51636 | 0.51636 | 578.5 | 550.2 | -28.2 | 48.2 | yes | 10 |
| hold_rise | 0.51636 | 2.5074 | 1112.0 | 1112.0 | +0.0 | 74.1 | yes | 8 |
| hold_rise | 2.5074 | 0.0186 | 473.6 | 509.9 | +36.4 | 67.7 | yes | 5 |
| hold_rise | 2.5074 | 0.51636 | 741.3 | 722.5 | -18.9 | 74.1 | yes | 6 |
| hold_rise | 2.5074 | 2.5074 | 1200.7 | 1174.8 | -25.9 | 100.1 | yes | 9 |
| hold_fall | 0.0186 | 0.0186 | 422.9 | 449.5 | +26.6 | 35.2 | yes | 9 |
| hold_fall | 0.0186 | 0.51636 | 667.6 | 667.6 | +0.0 | 41.7 | yes | 6 |
| hold_fall | 0.0186 | 2.5074 | 1285.4 | 1300.5 | +15.1 | 67.7 | yes | 8 |
| hold_fall | 0.51636 | 0.0186 | 751.1 | 746.7 | -4.4 | 41.7 | yes | 8 |
| hold_fall | 0.51636 | 0.51636 | 1012.4 | 1019.7 | +7.4 | 48.2 | yes | 8 |
| hold_fall | 0.51636 | 2.5074 | 1705.0 | 1678.4 | -26.6 | 74.1 | yes | 9 |
| hold_fall | 2.5074 | 0.0186 | 2029.5 | 2029.5 | +0.0 | 67.7 | yes | 9 |
| hold_fall | 2.5074 | 0.51636 | 2298.1 | 2298.1 | +0.0 | 74.1 | yes | 10 |
| hold_fall | 2.5074 | 2.5074 | 2801.6 | 2764.3 | -37.3 | 100.1 | yes | 9 |

Runs per search: 7.53 on average, 4 at the least, 10 at the most.

36 of 36 points agree.
