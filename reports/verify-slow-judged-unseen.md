# Setup and hold at unseen points

Written by `crimp judge -lib build/judge-slow -jobs 6` at commit 44eaa23 (with uncommitted changes) from sg13g2_crimp_slow_0p90V_125C.lib (results commit 08e73f6, 44eaa23 (with uncommitted changes), f85932d (with uncommitted changes)), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 490 transients in 239 s with 6 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.01 | 472.3 | 471.8 | 472.25 | 472.4 | +0.1 | 23.6 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -38.0 | -38.5 | -38.02 | -38.2 | -0.2 | 2.0 | 0.15 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 29.5 | 29.0 | 29.45 | 29.2 | -0.3 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -307.0 | -307.4 | -306.97 | -305.5 | +1.5 | 15.3 | 0.12 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.05 | -247.2 | -247.7 | -247.56 | -247.5 | -0.3 | 12.4 | 0.02 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -568.2 | -568.7 | -568.48 | -567.7 | +0.5 | 28.4 | 0.03 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 144.5 | 144.0 | 144.11 | 143.5 | -1.1 | 7.2 | 0.15 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -87.9 | -88.4 | -88.02 | -88.1 | -0.2 | 4.4 | 0.08 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -71.5 | -72.0 | -71.68 | -71.9 | -0.3 | 3.6 | 0.09 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | 0.52/0.63 | -311.0 | -311.5 | -311.05 | -310.4 | +0.6 | 15.5 | 0.07 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -479.8 | -480.3 | -479.89 | -479.6 | +0.2 | 24.0 | 0.03 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -558.2 | -558.7 | -558.71 | -557.4 | +0.9 | 27.9 | 0.05 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.01 | -298.6 | -299.1 | -298.77 | -298.8 | -0.2 | 14.9 | 0.02 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 334.0 | 333.5 | 334.02 | 334.1 | +0.1 | 16.7 | 0.04 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 229.0 | 228.5 | 228.95 | 229.4 | +0.4 | 11.4 | 0.08 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 640.2 | 639.7 | 640.23 | 639.6 | -0.6 | 32.0 | 0.02 | within | 12 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.05 | 536.3 | 535.8 | 536.24 | 536.1 | -0.2 | 26.8 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 1149.8 | 1149.3 | 1149.69 | 1148.0 | -1.8 | 57.5 | 0.03 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.01 | 21.6 | 21.1 | 21.48 | 21.4 | -0.2 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 366.1 | 365.6 | 366.05 | 366.3 | +0.3 | 18.3 | 0.04 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 303.4 | 302.9 | 303.32 | 303.7 | +0.3 | 15.2 | 0.06 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 645.4 | 644.9 | 645.36 | 646.0 | +0.6 | 32.3 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.05 | 715.7 | 715.2 | 715.53 | 715.4 | -0.3 | 35.8 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 1138.9 | 1138.4 | 1138.82 | 1137.1 | -1.8 | 56.9 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.01 | 476.5 | 476.0 | 476.43 | 476.6 | +0.1 | 23.8 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -35.5 | -36.0 | -35.57 | -35.7 | -0.2 | 2.0 | 0.15 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 32.3 | 31.8 | 32.27 | 32.0 | -0.3 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -300.6 | -301.0 | -300.63 | -299.1 | +1.5 | 15.0 | 0.13 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.05 | -239.4 | -239.9 | -239.85 | -239.7 | -0.3 | 12.0 | 0.03 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -553.1 | -553.6 | -553.45 | -552.7 | +0.4 | 27.7 | 0.03 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 150.4 | 149.9 | 149.98 | 149.5 | -1.0 | 7.5 | 0.13 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -69.8 | -70.3 | -69.76 | -69.8 | -0.1 | 3.5 | 0.13 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -53.9 | -54.4 | -53.97 | -54.1 | -0.2 | 2.7 | 0.10 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | 0.52/0.63 | -286.5 | -287.0 | -286.64 | -286.0 | +0.5 | 14.3 | 0.07 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -470.5 | -471.0 | -470.50 | -470.3 | +0.2 | 23.5 | 0.03 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -525.9 | -526.4 | -526.37 | -525.1 | +0.9 | 26.3 | 0.05 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.01 | -296.4 | -296.9 | -296.56 | -296.7 | -0.3 | 14.8 | 0.02 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 337.4 | 336.9 | 337.34 | 337.5 | +0.1 | 16.9 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 232.2 | 231.7 | 232.17 | 232.6 | +0.4 | 11.6 | 0.08 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 643.5 | 643.0 | 643.49 | 642.9 | -0.6 | 32.2 | 0.02 | within | 12 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.05 | 539.1 | 538.6 | 539.03 | 538.9 | -0.2 | 27.0 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 1154.6 | 1154.1 | 1154.15 | 1152.4 | -2.2 | 57.7 | 0.04 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.01 | 25.5 | 25.0 | 25.37 | 25.3 | -0.1 | 2.0 | 0.19 | within | 5 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 369.7 | 369.2 | 369.64 | 369.9 | +0.2 | 18.5 | 0.04 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 306.1 | 305.6 | 306.06 | 306.4 | +0.3 | 15.3 | 0.05 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 648.7 | 648.2 | 648.64 | 649.3 | +0.6 | 32.4 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.05 | 720.4 | 719.9 | 720.17 | 720.0 | -0.4 | 36.0 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 1143.9 | 1143.4 | 1143.72 | 1141.8 | -2.0 | 57.2 | 0.04 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.01 | 468.1 | 467.6 | 467.87 | 468.0 | -0.0 | 23.4 | 0.02 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -40.4 | -40.9 | -40.47 | -40.7 | -0.2 | 2.0 | 0.13 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 25.5 | 25.0 | 25.41 | 25.1 | -0.3 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -313.0 | -313.4 | -312.99 | -311.5 | +1.5 | 15.6 | 0.12 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.05 | -256.1 | -256.6 | -256.55 | -256.3 | -0.2 | 12.8 | 0.02 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -580.9 | -581.4 | -581.23 | -580.4 | +0.5 | 29.0 | 0.03 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 131.9 | 131.4 | 131.52 | 130.8 | -1.1 | 6.6 | 0.17 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -117.8 | -118.3 | -118.29 | -118.4 | -0.6 | 5.9 | 0.10 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -99.3 | -99.7 | -99.64 | -99.9 | -0.5 | 5.0 | 0.11 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | 0.52/0.63 | -369.2 | -369.7 | -369.47 | -368.5 | +0.7 | 18.5 | 0.07 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -498.9 | -499.4 | -499.06 | -498.9 | -0.0 | 24.9 | 0.02 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -625.7 | -626.2 | -625.84 | -624.6 | +1.2 | 31.3 | 0.05 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.01 | -303.7 | -304.2 | -303.83 | -303.9 | -0.2 | 15.2 | 0.02 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 328.1 | 327.6 | 327.83 | 327.9 | -0.1 | 16.4 | 0.02 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 222.4 | 222.0 | 222.38 | 222.8 | +0.5 | 11.1 | 0.07 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 634.0 | 633.5 | 633.87 | 633.3 | -0.7 | 31.7 | 0.02 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.05 | 529.8 | 529.3 | 529.74 | 529.6 | -0.1 | 26.5 | 0.01 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 1142.2 | 1141.7 | 1142.18 | 1140.5 | -1.7 | 57.1 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 17.7 | 17.2 | 17.63 | 18.6 | +0.9 | 2.0 | 0.71 | within | 5 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 364.8 | 364.3 | 364.82 | 365.1 | +0.2 | 18.2 | 0.04 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 300.7 | 300.2 | 300.67 | 301.1 | +0.4 | 15.0 | 0.06 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 643.7 | 643.2 | 643.65 | 644.2 | +0.5 | 32.2 | 0.03 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 711.0 | 710.5 | 710.98 | 710.9 | -0.1 | 35.6 | 0.01 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 1136.1 | 1135.6 | 1136.02 | 1134.2 | -1.9 | 56.8 | 0.03 | within | 8 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18/0.38 | -0.3 | 2.0 | 0.16 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03/2.2 | -1.1 | 7.2 | 0.15 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18/0.38 | +0.4 | 11.4 | 0.08 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | -0.2 | 2.0 | 0.16 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18/0.38 | -0.3 | 2.0 | 0.16 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03/2.2 | -1.0 | 7.5 | 0.13 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18/0.38 | +0.4 | 11.6 | 0.08 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03/2.2 | -0.1 | 2.0 | 0.19 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18/0.38 | -0.3 | 2.0 | 0.16 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03/2.2 | -1.1 | 6.6 | 0.17 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18/0.38 | +0.5 | 11.1 | 0.07 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03/2.2 | +0.9 | 2.0 | 0.71 |

72 points, 0 missed, 0 could not be judged, 490 transients.
