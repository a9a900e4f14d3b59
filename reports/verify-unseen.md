# Setup and hold at unseen points

Written by `crimp verify` at commit 08f09fa from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 08f09fa), sg13g2_crimp_slow_0p90V_125C.lib (results commit 08f09fa), sg13g2_crimp_typ_1p20V_25C.lib (results commit 08f09fa), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | fresh (ps) | low (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 142.9 | 142.5 | 142.9 | +0.0 | 7.1 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -16.0 | -16.5 | -16.5 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | -9.9 | -10.4 | -10.4 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -129.9 | -130.3 | -129.5 | +0.4 | 6.5 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -141.5 | -142.0 | -142.0 | -0.4 | 7.1 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -200.0 | -200.3 | -204.5 | -4.5 | 10.0 | 0.45 | within | 9 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 42.5 | 42.2 | 42.2 | -0.3 | 2.1 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -37.9 | -38.4 | -37.4 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -54.2 | -54.6 | -53.9 | +0.3 | 2.7 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -142.0 | -142.4 | -139.4 | +2.6 | 7.1 | 0.43 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -164.9 | -165.1 | -165.1 | -0.3 | 8.2 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -176.2 | -176.5 | -178.5 | -2.2 | 8.8 | 0.25 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -115.2 | -115.5 | -115.2 | +0.0 | 5.8 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 71.1 | 70.7 | 71.6 | +0.4 | 3.6 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 55.2 | 54.9 | 55.6 | +0.3 | 2.8 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 214.6 | 214.2 | 213.9 | -0.7 | 10.7 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 203.1 | 202.8 | 202.8 | -0.3 | 10.2 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 381.6 | 381.3 | 381.6 | +0.0 | 19.1 | 0.02 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | -27.0 | -27.5 | -27.0 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 79.5 | 79.3 | 80.5 | +1.0 | 4.0 | 0.32 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 83.7 | 83.4 | 83.7 | +0.0 | 4.2 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 208.3 | 208.0 | 207.3 | -1.0 | 10.4 | 0.09 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 196.1 | 195.8 | 196.1 | +0.0 | 9.8 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 355.8 | 355.5 | 353.3 | -2.5 | 17.8 | 0.14 | within | 10 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 193.0 | 192.7 | 193.0 | +0.0 | 9.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -22.2 | -22.7 | -22.2 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | -5.8 | -6.3 | -5.8 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -179.7 | -180.0 | -176.9 | +2.8 | 9.0 | 0.34 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -196.6 | -196.9 | -196.6 | +0.0 | 9.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -289.7 | -290.2 | -290.6 | -0.9 | 14.5 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 55.1 | 54.8 | 55.1 | +0.0 | 2.8 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -46.5 | -46.8 | -47.1 | -0.6 | 2.3 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -64.2 | -64.6 | -64.2 | +0.0 | 3.2 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -187.9 | -188.2 | -185.6 | +2.3 | 9.4 | 0.28 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -234.5 | -234.8 | -234.1 | +0.4 | 11.7 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -243.6 | -244.0 | -246.3 | -2.7 | 12.2 | 0.22 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -146.5 | -147.0 | -146.1 | +0.5 | 7.3 | 0.12 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 117.8 | 117.4 | 117.4 | -0.4 | 5.9 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 83.5 | 83.2 | 83.7 | +0.3 | 4.2 | 0.13 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 314.6 | 314.1 | 313.6 | -1.0 | 15.7 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 299.1 | 298.7 | 299.1 | +0.0 | 15.0 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 557.4 | 557.0 | 556.1 | -1.3 | 27.9 | 0.05 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | -25.2 | -25.7 | -25.2 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 119.6 | 119.3 | 119.6 | +0.0 | 6.0 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 116.3 | 115.9 | 116.7 | +0.4 | 5.8 | 0.13 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 297.7 | 297.3 | 297.3 | -0.5 | 14.9 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 292.6 | 292.1 | 292.6 | +0.0 | 14.6 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 508.3 | 507.9 | 506.7 | -1.6 | 25.4 | 0.06 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 474.6 | 474.2 | 472.7 | -1.8 | 23.7 | 0.08 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -37.7 | -38.2 | -37.2 | +0.5 | 2.0 | 0.50 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | 29.6 | 29.1 | 29.1 | -0.5 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -306.5 | -307.0 | -303.2 | +3.3 | 15.3 | 0.25 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -248.0 | -248.4 | -248.0 | -0.0 | 12.4 | 0.03 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -568.4 | -568.9 | -568.9 | -0.4 | 28.4 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 145.7 | 145.2 | 145.2 | -0.5 | 7.3 | 0.06 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -88.9 | -89.2 | -89.2 | -0.3 | 4.4 | 0.06 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -72.7 | -73.2 | -72.7 | +0.0 | 3.6 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -310.8 | -311.3 | -309.3 | +1.5 | 15.5 | 0.12 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -480.4 | -480.8 | -480.0 | +0.4 | 24.0 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -561.5 | -561.9 | -560.1 | +1.3 | 28.1 | 0.06 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -300.9 | -301.3 | -298.1 | +2.8 | 15.0 | 0.22 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 334.3 | 334.1 | 334.3 | +0.0 | 16.7 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 228.6 | 228.2 | 229.3 | +0.7 | 11.4 | 0.09 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 640.4 | 639.9 | 638.9 | -1.5 | 32.0 | 0.05 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 536.5 | 536.1 | 536.5 | +0.0 | 26.8 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 1152.0 | 1151.5 | 1150.2 | -1.8 | 57.6 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 19.8 | 19.3 | 20.8 | +1.0 | 2.0 | 0.75 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 366.1 | 365.8 | 366.4 | +0.3 | 18.3 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 303.3 | 302.8 | 303.8 | +0.5 | 15.2 | 0.06 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 646.1 | 645.8 | 646.8 | +0.8 | 32.3 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 715.6 | 715.3 | 715.6 | +0.0 | 35.8 | 0.01 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 1140.9 | 1140.5 | 1139.2 | -1.8 | 57.0 | 0.03 | within | 11 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0/0.03 | -4.5 | 10.0 | 0.45 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05/0.05 | +0.5 | 2.0 | 0.50 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05/0.05 | +0.4 | 3.6 | 0.25 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05/0.05 | +1.0 | 4.0 | 0.32 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8/0.15 | +2.8 | 9.0 | 0.34 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +2.3 | 9.4 | 0.28 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18/0.38 | +0.3 | 4.2 | 0.13 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +0.0 | 2.0 | 0.25 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05/0.05 | +0.5 | 2.0 | 0.50 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18/0.38 | +0.0 | 3.6 | 0.12 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03/2.2 | +2.8 | 15.0 | 0.22 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |

72 points, 0 missed, 0 could not be judged, 608 transients.
