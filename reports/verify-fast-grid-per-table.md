# Setup and hold at unseen points

Written by `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit e37d434 (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 30a9085 (with uncommitted changes), b591419), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 483 transients in 418 s with 2 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 142.7 | 142.3 | 142.61 | 142.3 | -0.4 | 7.1 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -15.9 | -16.4 | -16.09 | -16.3 | -0.4 | 2.0 | 0.20 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | 0.96/0.91 | -7.3 | -7.8 | -7.44 | -7.6 | -0.3 | 2.0 | 0.17 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -127.0 | -127.5 | -127.35 | -127.0 | -0.1 | 6.3 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -139.9 | -140.4 | -140.00 | -140.0 | -0.2 | 7.0 | 0.05 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -201.0 | -201.5 | -201.35 | -201.3 | -0.3 | 10.0 | 0.03 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 41.3 | 40.8 | 40.95 | 40.9 | -0.4 | 2.1 | 0.20 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -36.2 | -36.7 | -36.46 | -36.9 | -0.7 | 2.0 | 0.36 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -51.7 | -52.2 | -52.11 | -52.1 | -0.5 | 2.6 | 0.17 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -135.8 | -136.3 | -135.82 | -134.1 | +1.6 | 6.8 | 0.31 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -163.8 | -164.3 | -163.82 | -163.8 | -0.0 | 8.2 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -170.0 | -170.5 | -170.46 | -171.5 | -1.5 | 8.5 | 0.18 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -115.0 | -115.5 | -115.03 | -114.5 | +0.5 | 5.7 | 0.17 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 70.5 | 70.2 | 70.52 | 70.8 | +0.3 | 3.5 | 0.19 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 55.7 | 55.2 | 55.35 | 55.5 | -0.2 | 2.8 | 0.10 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 214.9 | 214.4 | 214.75 | 215.0 | +0.1 | 10.7 | 0.06 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 203.3 | 202.8 | 203.13 | 203.1 | -0.2 | 10.2 | 0.03 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 383.0 | 382.5 | 382.65 | 382.5 | -0.4 | 19.1 | 0.02 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -25.4 | -25.9 | -25.48 | -25.4 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 79.2 | 78.7 | 78.92 | 79.8 | +0.5 | 4.0 | 0.26 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 83.3 | 83.0 | 83.32 | 83.4 | +0.1 | 4.2 | 0.10 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 208.8 | 208.3 | 208.73 | 208.3 | -0.5 | 10.4 | 0.05 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 196.6 | 196.3 | 196.40 | 196.3 | -0.3 | 9.8 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 351.8 | 351.3 | 351.76 | 352.9 | +1.0 | 17.6 | 0.09 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 143.0 | 142.6 | 142.91 | 142.6 | -0.4 | 7.2 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -14.8 | -15.3 | -14.97 | -15.2 | -0.4 | 2.0 | 0.21 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | 0.96/0.91 | -6.0 | -6.5 | -6.17 | -6.3 | -0.4 | 2.0 | 0.18 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -123.8 | -124.3 | -124.23 | -123.9 | -0.0 | 6.2 | 0.08 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -137.4 | -137.9 | -137.59 | -137.6 | -0.2 | 6.9 | 0.05 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -192.1 | -192.6 | -192.53 | -192.5 | -0.5 | 9.6 | 0.05 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 42.1 | 41.6 | 41.74 | 41.7 | -0.4 | 2.1 | 0.20 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -33.9 | -34.4 | -34.14 | -34.7 | -0.7 | 2.0 | 0.36 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -50.2 | -50.7 | -50.66 | -50.7 | -0.5 | 2.5 | 0.18 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -129.9 | -130.4 | -130.41 | -128.6 | +1.3 | 6.5 | 0.27 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -162.2 | -162.7 | -162.46 | -162.5 | -0.3 | 8.1 | 0.03 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -157.6 | -158.1 | -157.59 | -158.5 | -1.0 | 7.9 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -114.3 | -114.8 | -114.35 | -113.8 | +0.4 | 5.7 | 0.16 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 71.6 | 71.1 | 71.53 | 71.8 | +0.2 | 3.6 | 0.19 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 56.6 | 56.1 | 56.18 | 56.4 | -0.2 | 2.8 | 0.10 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 215.9 | 215.4 | 215.82 | 216.1 | +0.1 | 10.8 | 0.06 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 204.2 | 203.7 | 204.08 | 204.0 | -0.2 | 10.2 | 0.03 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 386.9 | 386.4 | 386.48 | 386.3 | -0.6 | 19.3 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -24.7 | -25.2 | -24.75 | -24.7 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 80.2 | 79.7 | 79.88 | 80.7 | +0.5 | 4.0 | 0.24 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 84.2 | 83.8 | 84.12 | 84.2 | +0.0 | 4.2 | 0.09 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 210.4 | 209.9 | 210.29 | 210.0 | -0.4 | 10.5 | 0.04 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 198.0 | 197.7 | 197.84 | 197.7 | -0.3 | 9.9 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 355.4 | 354.9 | 355.36 | 356.9 | +1.5 | 17.8 | 0.11 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 146.4 | 145.9 | 146.27 | 145.9 | -0.4 | 7.3 | 0.06 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -17.7 | -18.2 | -17.81 | -18.1 | -0.5 | 2.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | 0.96/0.91 | -8.6 | -9.1 | -8.72 | -8.9 | -0.3 | 2.0 | 0.17 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -131.1 | -131.6 | -131.42 | -131.4 | -0.3 | 6.6 | 0.04 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -136.3 | -136.8 | -136.38 | -136.3 | +0.0 | 6.8 | 0.08 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -212.2 | -212.7 | -212.61 | -212.8 | -0.6 | 10.6 | 0.06 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 39.5 | 39.0 | 39.14 | 39.1 | -0.4 | 2.0 | 0.19 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -40.2 | -40.6 | -40.53 | -41.0 | -0.7 | 2.0 | 0.37 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -54.7 | -55.2 | -55.07 | -55.2 | -0.4 | 2.7 | 0.16 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -144.4 | -144.9 | -144.46 | -143.3 | +1.1 | 7.2 | 0.22 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -167.0 | -167.5 | -167.08 | -167.1 | -0.1 | 8.3 | 0.04 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -193.9 | -194.4 | -194.33 | -195.3 | -1.4 | 9.7 | 0.14 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -116.6 | -117.1 | -116.68 | -116.1 | +0.5 | 5.8 | 0.17 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 68.6 | 68.3 | 68.56 | 68.8 | +0.3 | 3.4 | 0.16 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 54.0 | 53.5 | 53.55 | 53.7 | -0.2 | 2.7 | 0.09 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 212.7 | 212.2 | 212.56 | 212.7 | -0.0 | 10.6 | 0.05 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 200.6 | 200.1 | 200.46 | 200.4 | -0.2 | 10.0 | 0.03 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 376.2 | 375.7 | 376.16 | 376.1 | -0.1 | 18.8 | 0.02 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -25.8 | -26.3 | -25.91 | -25.8 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 78.5 | 78.0 | 78.23 | 79.1 | +0.6 | 3.9 | 0.27 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 83.2 | 82.7 | 82.89 | 82.8 | -0.4 | 4.2 | 0.10 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 207.2 | 206.7 | 207.14 | 206.6 | -0.6 | 10.4 | 0.06 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 196.7 | 196.4 | 196.56 | 196.4 | -0.3 | 9.8 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 347.8 | 347.3 | 347.68 | 347.5 | -0.3 | 17.4 | 0.02 | within | 7 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05/0.05 | -0.4 | 2.0 | 0.20 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05/0.05 | -0.7 | 2.0 | 0.36 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05/0.05 | +0.3 | 3.5 | 0.19 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05/0.05 | +0.5 | 4.0 | 0.26 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05/0.05 | -0.4 | 2.0 | 0.21 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05/0.05 | -0.7 | 2.0 | 0.36 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05/0.05 | +0.2 | 3.6 | 0.19 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03/2.2 | +0.0 | 2.0 | 0.25 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05/0.05 | -0.5 | 2.0 | 0.24 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05/0.05 | -0.7 | 2.0 | 0.37 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03/2.2 | +0.5 | 5.8 | 0.17 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05/0.05 | +0.6 | 3.9 | 0.27 |

72 points, 0 missed, 0 could not be judged, 483 transients.
