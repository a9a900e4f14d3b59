# Setup and hold at unseen points

Written by `crimp judge -lib build/run-lib -jobs 6` at commit eae9834 from sg13g2_crimp_fast_1p32V_m40C.lib (results commit be616c7), sg13g2_crimp_typ_1p20V_25C.lib (results commit be616c7, eae9834), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 966 transients in 290 s with 6 workers.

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
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 214.9 | 214.4 | 214.75 | 215.0 | +0.1 | 10.7 | 0.05 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 203.3 | 202.8 | 203.13 | 203.1 | -0.2 | 10.2 | 0.03 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 382.9 | 382.4 | 382.65 | 382.5 | -0.4 | 19.1 | 0.02 | within | 9 |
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
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 215.9 | 215.4 | 215.82 | 216.0 | +0.1 | 10.8 | 0.06 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 204.2 | 203.7 | 204.08 | 204.1 | -0.2 | 10.2 | 0.03 | within | 7 |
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
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -136.3 | -136.8 | -136.38 | -136.3 | +0.0 | 6.8 | 0.07 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -212.2 | -212.7 | -212.60 | -212.8 | -0.6 | 10.6 | 0.06 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 39.5 | 39.0 | 39.14 | 39.1 | -0.4 | 2.0 | 0.19 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -40.2 | -40.6 | -40.53 | -41.0 | -0.7 | 2.0 | 0.37 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -54.7 | -55.2 | -55.07 | -55.2 | -0.4 | 2.7 | 0.16 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -144.4 | -144.9 | -144.46 | -143.3 | +1.1 | 7.2 | 0.22 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -167.0 | -167.5 | -167.08 | -167.1 | -0.1 | 8.3 | 0.04 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -193.9 | -194.4 | -194.33 | -195.3 | -1.4 | 9.7 | 0.14 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -116.6 | -117.1 | -116.68 | -116.0 | +0.5 | 5.8 | 0.17 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 68.6 | 68.3 | 68.56 | 68.8 | +0.3 | 3.4 | 0.16 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 54.0 | 53.5 | 53.55 | 53.7 | -0.2 | 2.7 | 0.09 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 212.7 | 212.2 | 212.55 | 212.7 | -0.0 | 10.6 | 0.05 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 200.6 | 200.1 | 200.46 | 200.4 | -0.2 | 10.0 | 0.03 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 376.3 | 375.8 | 376.16 | 376.1 | -0.1 | 18.8 | 0.02 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -25.8 | -26.3 | -25.91 | -25.8 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 78.5 | 78.0 | 78.23 | 79.1 | +0.6 | 3.9 | 0.27 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 83.2 | 82.7 | 82.89 | 82.8 | -0.4 | 4.2 | 0.10 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 207.2 | 206.7 | 207.14 | 206.6 | -0.6 | 10.4 | 0.06 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 196.7 | 196.4 | 196.56 | 196.4 | -0.3 | 9.8 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 347.8 | 347.3 | 347.68 | 347.5 | -0.3 | 17.4 | 0.02 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 192.3 | 192.0 | 192.29 | 191.7 | -0.6 | 9.6 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -23.1 | -23.6 | -23.25 | -23.4 | -0.2 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | -4.9 | -5.4 | -5.02 | -5.2 | -0.3 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -177.2 | -177.7 | -177.53 | -177.1 | +0.1 | 8.9 | 0.07 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -195.2 | -195.7 | -195.40 | -195.3 | -0.1 | 9.8 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -286.1 | -286.6 | -286.51 | -286.9 | -0.8 | 14.3 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 54.3 | 53.8 | 53.90 | 53.7 | -0.6 | 2.7 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -46.3 | -46.8 | -46.46 | -46.8 | -0.5 | 2.3 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -62.8 | -63.2 | -63.19 | -63.2 | -0.4 | 3.1 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -180.6 | -181.1 | -181.05 | -178.8 | +1.8 | 9.0 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -233.3 | -233.8 | -233.44 | -233.4 | -0.1 | 11.7 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -245.6 | -246.1 | -246.10 | -245.7 | -0.1 | 12.3 | 0.03 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -145.5 | -146.0 | -145.54 | -144.7 | +0.8 | 7.3 | 0.17 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 118.4 | 117.9 | 118.36 | 118.2 | -0.2 | 5.9 | 0.05 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 83.5 | 83.0 | 83.15 | 83.4 | -0.1 | 4.2 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 314.5 | 314.0 | 314.29 | 314.7 | +0.2 | 15.7 | 0.04 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 299.3 | 298.8 | 299.06 | 299.0 | -0.3 | 15.0 | 0.02 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 556.5 | 556.0 | 556.31 | 555.8 | -0.7 | 27.8 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -23.9 | -24.2 | -23.90 | -23.6 | +0.3 | 2.0 | 0.29 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 118.0 | 117.5 | 117.69 | 118.3 | +0.3 | 5.9 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 116.2 | 115.8 | 116.16 | 116.2 | +0.0 | 5.8 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 297.7 | 297.2 | 297.53 | 296.6 | -1.1 | 14.9 | 0.07 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 293.4 | 292.9 | 293.02 | 292.9 | -0.5 | 14.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 506.5 | 506.0 | 506.27 | 505.9 | -0.5 | 25.3 | 0.02 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 193.3 | 193.0 | 193.22 | 192.7 | -0.6 | 9.7 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -21.7 | -22.2 | -21.79 | -21.9 | -0.2 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | -3.1 | -3.6 | -3.23 | -3.4 | -0.3 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -172.9 | -173.4 | -173.26 | -172.7 | +0.2 | 8.6 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -191.7 | -192.2 | -191.83 | -191.8 | -0.1 | 9.6 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -275.3 | -275.8 | -275.72 | -276.1 | -0.8 | 13.8 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 55.6 | 55.2 | 55.26 | 55.1 | -0.6 | 2.8 | 0.20 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -42.4 | -42.9 | -42.52 | -42.8 | -0.4 | 2.1 | 0.19 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -60.2 | -60.6 | -60.55 | -60.6 | -0.4 | 3.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -168.1 | -168.6 | -168.54 | -167.3 | +0.8 | 8.4 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -230.9 | -231.4 | -231.01 | -231.0 | -0.1 | 11.5 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -227.1 | -227.6 | -227.58 | -227.2 | -0.1 | 11.4 | 0.03 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -144.5 | -145.0 | -144.56 | -143.8 | +0.7 | 7.2 | 0.17 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 120.0 | 119.5 | 119.95 | 119.8 | -0.2 | 6.0 | 0.05 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 84.8 | 84.3 | 84.45 | 84.6 | -0.1 | 4.2 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 316.1 | 315.8 | 315.86 | 316.3 | +0.2 | 15.8 | 0.03 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 300.7 | 300.2 | 300.46 | 300.4 | -0.3 | 15.0 | 0.02 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 561.0 | 560.5 | 561.01 | 560.3 | -0.7 | 28.1 | 0.03 | within | 13 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -22.4 | -22.8 | -22.49 | -22.2 | +0.2 | 2.0 | 0.27 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 119.3 | 118.8 | 118.99 | 119.7 | +0.4 | 6.0 | 0.15 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 117.2 | 116.8 | 117.22 | 117.3 | +0.1 | 5.9 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 299.5 | 299.0 | 299.36 | 298.4 | -1.1 | 15.0 | 0.08 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 295.8 | 295.4 | 295.43 | 295.4 | -0.5 | 14.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 510.3 | 509.8 | 510.04 | 509.8 | -0.5 | 25.5 | 0.02 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 195.0 | 194.5 | 194.82 | 194.2 | -0.8 | 9.8 | 0.09 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -25.0 | -25.5 | -25.10 | -25.3 | -0.2 | 2.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | -7.3 | -7.8 | -7.42 | -7.6 | -0.3 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -182.6 | -183.1 | -182.98 | -182.5 | +0.1 | 9.1 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -192.6 | -193.0 | -192.63 | -192.6 | +0.0 | 9.6 | 0.04 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -297.4 | -297.9 | -297.76 | -298.2 | -0.8 | 14.9 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 51.0 | 50.5 | 50.53 | 50.3 | -0.6 | 2.5 | 0.24 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -53.0 | -53.4 | -53.32 | -53.7 | -0.7 | 2.7 | 0.25 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -68.1 | -68.6 | -68.54 | -68.6 | -0.5 | 3.4 | 0.13 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -198.8 | -199.3 | -198.83 | -196.9 | +1.8 | 9.9 | 0.23 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -239.5 | -240.0 | -239.48 | -239.4 | +0.0 | 12.0 | 0.04 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -282.9 | -283.4 | -283.22 | -283.2 | -0.3 | 14.1 | 0.02 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -148.0 | -148.5 | -148.07 | -147.3 | +0.7 | 7.4 | 0.16 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 115.3 | 114.8 | 115.26 | 115.1 | -0.2 | 5.8 | 0.04 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 80.7 | 80.2 | 80.35 | 80.5 | -0.2 | 4.0 | 0.08 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 311.2 | 310.7 | 311.05 | 311.4 | +0.2 | 15.6 | 0.04 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 295.3 | 294.8 | 295.12 | 295.0 | -0.3 | 14.8 | 0.02 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 548.9 | 548.5 | 548.49 | 547.7 | -1.2 | 27.4 | 0.04 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -24.4 | -24.9 | -24.70 | -24.4 | -0.0 | 2.0 | 0.23 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 117.7 | 117.2 | 117.38 | 117.9 | +0.3 | 5.9 | 0.13 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 115.3 | 115.1 | 115.34 | 115.4 | +0.0 | 5.8 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 296.1 | 295.6 | 295.99 | 295.3 | -0.9 | 14.8 | 0.06 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 293.3 | 292.8 | 292.83 | 292.8 | -0.5 | 14.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 503.5 | 503.0 | 503.25 | 502.5 | -0.9 | 25.2 | 0.04 | within | 7 |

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
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05/0.05 | -0.2 | 2.0 | 0.14 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +1.8 | 9.0 | 0.25 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03/2.2 | +0.8 | 7.3 | 0.17 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +0.3 | 2.0 | 0.29 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18/0.38 | -0.3 | 2.0 | 0.15 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03/2.2 | -0.6 | 2.8 | 0.20 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03/2.2 | +0.7 | 7.2 | 0.17 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03/2.2 | +0.2 | 2.0 | 0.27 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18/0.38 | -0.3 | 2.0 | 0.15 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05/0.05 | -0.7 | 2.7 | 0.25 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03/2.2 | +0.7 | 7.4 | 0.16 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03/2.2 | -0.0 | 2.0 | 0.23 |

144 points, 0 missed, 0 could not be judged, 966 transients.
