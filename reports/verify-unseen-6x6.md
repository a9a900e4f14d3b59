# Setup and hold at unseen points

Written by `crimp verify -lib /tmp/trial/build/lib -jobs 8 -out build/verify6/report.md` at commit 69aa85c from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 4242e0f), sg13g2_crimp_slow_0p90V_125C.lib (results commit 4242e0f), sg13g2_crimp_typ_1p20V_25C.lib (results commit 4242e0f), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | fresh (ps) | low (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 142.9 | 142.4 | 142.0 | -0.9 | 7.1 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -16.1 | -16.6 | -17.6 | -1.5 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | -9.8 | -10.3 | -6.8 | +3.0 | 2.0 | 1.75 | miss | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -129.7 | -130.1 | -125.1 | +4.7 | 6.5 | 0.78 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -141.5 | -142.0 | -137.7 | +3.9 | 7.1 | 0.61 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -200.0 | -200.3 | -210.5 | -10.5 | 10.0 | 1.05 | miss | 9 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 42.5 | 42.2 | 42.0 | -0.5 | 2.1 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -37.6 | -38.1 | -38.6 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -54.2 | -54.5 | -51.0 | +3.2 | 2.7 | 1.29 | miss | 9 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -141.9 | -142.3 | -135.6 | +6.4 | 7.1 | 0.95 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -164.9 | -165.2 | -161.6 | +3.3 | 8.2 | 0.43 | within | 9 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -176.2 | -176.5 | -177.1 | -0.8 | 8.8 | 0.09 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -115.1 | -115.5 | -114.0 | +1.1 | 5.8 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 70.4 | 70.0 | 72.2 | +1.8 | 3.5 | 0.65 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 55.1 | 54.8 | 54.8 | -0.3 | 2.8 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 214.6 | 214.3 | 210.6 | -3.9 | 10.7 | 0.37 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 203.0 | 202.7 | 200.2 | -2.8 | 10.2 | 0.28 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 381.7 | 381.5 | 378.2 | -3.5 | 19.1 | 0.19 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | -27.2 | -27.7 | -26.2 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 79.5 | 79.2 | 82.6 | +3.1 | 4.0 | 0.85 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 83.6 | 83.3 | 81.3 | -2.3 | 4.2 | 0.55 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 209.0 | 208.7 | 204.5 | -4.5 | 10.5 | 0.43 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 196.3 | 196.0 | 194.5 | -1.8 | 9.8 | 0.19 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 356.0 | 355.7 | 349.2 | -6.8 | 17.8 | 0.38 | within | 10 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 193.0 | 192.7 | 191.5 | -1.5 | 9.7 | 0.16 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -22.4 | -22.9 | -23.4 | -1.0 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | -5.9 | -6.4 | -4.9 | +1.0 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -179.6 | -179.8 | -170.5 | +9.1 | 9.0 | 1.04 | miss | 11 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -196.6 | -196.9 | -190.9 | +5.7 | 9.8 | 0.61 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -289.7 | -290.2 | -288.4 | +1.4 | 14.5 | 0.12 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 55.3 | 54.9 | 54.6 | -0.7 | 2.8 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -46.8 | -47.1 | -46.8 | +0.0 | 2.3 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -64.3 | -64.7 | -62.0 | +2.3 | 3.2 | 0.84 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -188.0 | -188.3 | -178.5 | +9.5 | 9.4 | 1.04 | miss | 11 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -234.3 | -234.7 | -230.0 | +4.3 | 11.7 | 0.40 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -243.6 | -244.0 | -244.3 | -0.8 | 12.2 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -146.8 | -147.2 | -144.1 | +2.7 | 7.3 | 0.43 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 117.8 | 117.4 | 118.9 | +1.1 | 5.9 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 83.7 | 83.4 | 83.7 | +0.0 | 4.2 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 314.6 | 314.1 | 308.8 | -5.8 | 15.7 | 0.37 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 299.1 | 298.6 | 294.9 | -4.1 | 15.0 | 0.28 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 557.3 | 556.9 | 550.4 | -6.9 | 27.9 | 0.25 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | -25.1 | -25.6 | -24.1 | +1.0 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 119.6 | 119.2 | 121.1 | +1.5 | 6.0 | 0.32 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 116.3 | 116.0 | 115.6 | -0.7 | 5.8 | 0.12 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 297.7 | 297.3 | 293.1 | -4.6 | 14.9 | 0.31 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 292.9 | 292.5 | 291.1 | -1.8 | 14.6 | 0.12 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 508.5 | 508.1 | 500.3 | -8.2 | 25.4 | 0.32 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 474.6 | 474.3 | 468.4 | -6.2 | 23.7 | 0.26 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -37.6 | -38.1 | -37.1 | +0.5 | 2.0 | 0.50 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | 29.4 | 28.9 | 26.9 | -2.5 | 2.0 | 1.25 | miss | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -306.9 | -307.4 | -291.4 | +15.5 | 15.3 | 1.04 | miss | 11 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -248.1 | -248.4 | -242.0 | +6.1 | 12.4 | 0.52 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -570.0 | -570.5 | -561.3 | +8.8 | 28.5 | 0.32 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 145.7 | 145.2 | 143.9 | -1.8 | 7.3 | 0.25 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -88.9 | -89.2 | -87.2 | +1.6 | 4.4 | 0.43 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -72.6 | -73.1 | -74.0 | -1.4 | 3.6 | 0.38 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -311.1 | -311.6 | -305.4 | +5.7 | 15.6 | 0.40 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -480.2 | -480.6 | -468.9 | +11.4 | 24.0 | 0.49 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -561.7 | -562.2 | -552.7 | +9.1 | 28.1 | 0.34 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -300.5 | -301.0 | -292.7 | +7.8 | 15.0 | 0.55 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 334.3 | 334.1 | 334.1 | -0.3 | 16.7 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 228.9 | 228.5 | 233.2 | +4.4 | 11.4 | 0.41 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 640.4 | 639.9 | 633.4 | -6.9 | 32.0 | 0.22 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 536.6 | 536.1 | 533.6 | -2.9 | 26.8 | 0.11 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 1152.0 | 1151.5 | 1137.8 | -14.2 | 57.6 | 0.25 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 19.7 | 19.2 | 23.2 | +3.5 | 2.0 | 2.00 | miss | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 366.1 | 365.8 | 367.5 | +1.4 | 18.3 | 0.09 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 303.7 | 303.2 | 306.5 | +2.9 | 15.2 | 0.22 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 646.2 | 645.9 | 644.2 | -2.0 | 32.3 | 0.06 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 715.4 | 715.1 | 711.0 | -4.4 | 35.8 | 0.12 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 1141.0 | 1140.6 | 1127.8 | -13.2 | 57.1 | 0.23 | within | 11 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18/0.38 | +3.0 | 2.0 | 1.75 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18/0.38 | +3.2 | 2.7 | 1.29 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05/0.05 | +1.8 | 3.5 | 0.65 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05/0.05 | +3.1 | 4.0 | 0.85 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8/0.15 | +9.1 | 9.0 | 1.04 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +9.5 | 9.4 | 1.04 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03/2.2 | +2.7 | 7.3 | 0.43 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18/0.38 | -2.5 | 2.0 | 1.25 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9/1.9 | +11.4 | 24.0 | 0.49 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03/2.2 | +7.8 | 15.0 | 0.55 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +3.5 | 2.0 | 2.00 |

72 points, 8 missed, 0 could not be judged, 622 transients.
