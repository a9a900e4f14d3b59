# Setup and hold at unseen points

Written by `crimp verify -corners slow` at commit 897cbe6 from sg13g2_crimp_slow_0p90V_125C.lib (results commit 897cbe6), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 161 transients in 231 s with 2 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 472.3 | 471.8 | 472.25 | 470.7 | -1.6 | 23.6 | 0.07 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -38.0 | -38.5 | -38.02 | -38.2 | -0.2 | 2.0 | 0.15 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 29.5 | 29.0 | 29.45 | 29.2 | -0.3 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | 0.76/0.63 | -307.0 | -307.4 | -306.97 | -302.9 | +4.0 | 15.3 | 0.29 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -247.2 | -247.7 | -247.56 | -247.5 | -0.3 | 12.4 | 0.03 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -568.2 | -568.7 | -568.48 | -567.7 | +0.5 | 28.4 | 0.03 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 144.5 | 144.0 | 144.11 | 143.5 | -1.1 | 7.2 | 0.15 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -87.9 | -88.4 | -88.02 | -88.1 | -0.2 | 4.4 | 0.08 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -71.5 | -72.0 | -71.68 | -71.9 | -0.3 | 3.6 | 0.09 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -311.0 | -311.5 | -311.06 | -308.9 | +2.1 | 15.5 | 0.17 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -479.8 | -480.3 | -479.89 | -479.6 | +0.2 | 24.0 | 0.03 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -558.2 | -558.7 | -558.71 | -557.4 | +0.9 | 27.9 | 0.05 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -298.6 | -299.1 | -298.77 | -296.6 | +2.0 | 14.9 | 0.17 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 334.0 | 333.5 | 334.02 | 334.1 | +0.1 | 16.7 | 0.04 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 229.0 | 228.5 | 228.95 | 229.4 | +0.4 | 11.4 | 0.08 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 0.76/0.63 | 640.4 | 639.9 | 640.23 | 638.6 | -1.8 | 32.0 | 0.06 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 536.3 | 535.8 | 536.23 | 536.2 | -0.1 | 26.8 | 0.02 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 1149.8 | 1149.3 | 1149.69 | 1148.0 | -1.8 | 57.5 | 0.03 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 21.5 | 21.0 | 21.48 | 22.4 | +0.9 | 2.0 | 0.68 | within | 5 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 366.1 | 365.6 | 366.05 | 366.3 | +0.3 | 18.3 | 0.04 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 303.4 | 302.9 | 303.32 | 303.7 | +0.3 | 15.2 | 0.06 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 645.4 | 644.9 | 645.36 | 646.0 | +0.6 | 32.3 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 715.7 | 715.2 | 715.53 | 715.4 | -0.2 | 35.8 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 1138.9 | 1138.4 | 1138.82 | 1137.1 | -1.8 | 56.9 | 0.03 | within | 8 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8/0.15 | +4.0 | 15.3 | 0.29 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +2.1 | 15.5 | 0.17 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03/2.2 | +2.0 | 14.9 | 0.17 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +0.9 | 2.0 | 0.68 |

24 points, 0 missed, 0 could not be judged, 161 transients.
