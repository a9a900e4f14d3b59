# Setup and hold at unseen points

Written by `crimp judge -jobs 8` at commit 74e672a from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 51d8c80), sg13g2_crimp_slow_0p90V_125C.lib (results commit 51d8c80), sg13g2_crimp_typ_1p20V_25C.lib (results commit 51d8c80), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 1825 transients in 414 s with 8 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | fresh (ps) | low (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 143.0 | 142.5 | 142.5 | -0.4 | 7.1 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -15.7 | -16.2 | -16.2 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | -7.3 | -7.8 | -7.3 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -127.0 | -127.3 | -125.8 | +1.2 | 6.3 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -140.0 | -140.4 | -139.5 | +0.4 | 7.0 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -201.3 | -201.6 | -201.0 | +0.3 | 10.1 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 41.2 | 40.9 | 41.2 | +0.0 | 2.1 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -36.2 | -36.7 | -36.7 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -52.0 | -52.4 | -52.0 | +0.0 | 2.6 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -135.5 | -136.0 | -133.9 | +1.7 | 6.8 | 0.31 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -163.6 | -163.8 | -163.3 | +0.3 | 8.2 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -170.3 | -170.6 | -171.1 | -0.8 | 8.5 | 0.09 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -114.8 | -115.2 | -114.1 | +0.7 | 5.7 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 70.7 | 70.3 | 71.2 | +0.4 | 3.5 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 55.7 | 55.3 | 55.7 | +0.0 | 2.8 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 214.9 | 214.6 | 214.2 | -0.7 | 10.7 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 203.4 | 203.1 | 203.4 | +0.0 | 10.2 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 382.8 | 382.5 | 382.8 | +0.0 | 19.1 | 0.02 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | -25.3 | -25.8 | -25.3 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 79.0 | 78.8 | 80.0 | +1.0 | 4.0 | 0.32 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 83.5 | 83.3 | 83.8 | +0.3 | 4.2 | 0.13 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 208.7 | 208.4 | 208.4 | -0.3 | 10.4 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 196.7 | 196.3 | 196.7 | +0.0 | 9.8 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 352.0 | 351.7 | 353.1 | +1.1 | 17.6 | 0.08 | within | 10 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 143.3 | 142.9 | 142.9 | -0.4 | 7.2 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | -14.5 | -15.0 | -15.0 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | -6.0 | -6.5 | -6.0 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | -124.2 | -124.6 | -122.7 | +1.5 | 6.2 | 0.31 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | -137.3 | -137.8 | -137.3 | +0.0 | 6.9 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | -192.4 | -192.7 | -192.4 | +0.0 | 9.6 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 41.8 | 41.6 | 42.1 | +0.3 | 2.1 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | -34.0 | -34.5 | -34.5 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | -50.6 | -50.9 | -50.6 | +0.0 | 2.5 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | -130.1 | -130.5 | -128.5 | +1.6 | 6.5 | 0.31 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | -162.4 | -162.6 | -162.1 | +0.3 | 8.1 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | -157.4 | -157.9 | -158.4 | -1.0 | 7.9 | 0.13 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | -114.3 | -114.6 | -113.5 | +0.7 | 5.7 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 71.7 | 71.2 | 72.1 | +0.5 | 3.6 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 56.5 | 56.1 | 56.5 | +0.0 | 2.8 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 215.8 | 215.5 | 215.2 | -0.7 | 10.8 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 204.1 | 203.8 | 204.1 | +0.0 | 10.2 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 386.5 | 386.2 | 386.5 | +0.0 | 19.3 | 0.02 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | -24.6 | -25.1 | -24.6 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 80.0 | 79.8 | 81.0 | +1.0 | 4.0 | 0.32 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 84.3 | 84.1 | 84.6 | +0.3 | 4.2 | 0.13 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 210.4 | 210.1 | 210.1 | -0.3 | 10.5 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 198.1 | 197.8 | 197.8 | -0.3 | 9.9 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 355.4 | 355.1 | 357.0 | +1.7 | 17.8 | 0.11 | within | 10 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 146.6 | 146.2 | 146.2 | -0.5 | 7.3 | 0.06 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | -17.5 | -18.0 | -18.0 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | -8.6 | -9.1 | -8.6 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | -131.1 | -131.5 | -130.3 | +0.8 | 6.6 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | -136.0 | -136.4 | -136.0 | +0.0 | 6.8 | 0.06 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | -212.6 | -212.9 | -212.6 | +0.0 | 10.6 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 39.4 | 38.9 | 39.4 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | -40.3 | -40.6 | -40.8 | -0.5 | 2.0 | 0.25 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | -54.7 | -55.1 | -54.7 | +0.0 | 2.7 | 0.12 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | -144.4 | -144.9 | -143.1 | +1.3 | 7.2 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | -166.9 | -167.2 | -166.9 | +0.0 | 8.3 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | -194.3 | -194.6 | -195.2 | -0.9 | 9.7 | 0.09 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | -116.5 | -116.9 | -115.8 | +0.7 | 5.8 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 68.8 | 68.3 | 69.2 | +0.4 | 3.4 | 0.25 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 53.9 | 53.5 | 53.9 | +0.0 | 2.7 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 212.8 | 212.5 | 211.8 | -1.0 | 10.6 | 0.09 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 200.5 | 200.2 | 200.5 | +0.0 | 10.0 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 376.3 | 376.1 | 376.3 | +0.0 | 18.8 | 0.02 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | -25.7 | -26.2 | -25.7 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 78.3 | 77.8 | 79.2 | +1.0 | 3.9 | 0.38 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 83.0 | 82.7 | 83.2 | +0.3 | 4.1 | 0.13 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 207.1 | 206.8 | 206.8 | -0.3 | 10.4 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 196.8 | 196.5 | 196.8 | +0.0 | 9.8 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 347.8 | 347.5 | 347.8 | +0.0 | 17.4 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 192.5 | 192.2 | 191.9 | -0.6 | 9.6 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -23.2 | -23.7 | -23.2 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | -4.7 | -5.2 | -4.7 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -177.5 | -177.7 | -175.5 | +1.9 | 8.9 | 0.25 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -195.1 | -195.4 | -195.1 | +0.0 | 9.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -286.2 | -286.6 | -286.6 | -0.4 | 14.3 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 54.2 | 53.8 | 53.8 | -0.3 | 2.7 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -46.4 | -46.7 | -46.4 | +0.0 | 2.3 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -63.1 | -63.5 | -63.1 | +0.0 | 3.2 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -181.0 | -181.3 | -178.5 | +2.5 | 9.1 | 0.31 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -233.4 | -233.7 | -233.0 | +0.4 | 11.7 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -245.8 | -246.2 | -245.4 | +0.4 | 12.3 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -145.4 | -145.9 | -144.5 | +0.9 | 7.3 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 118.7 | 118.4 | 118.4 | -0.4 | 5.9 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 83.2 | 82.9 | 83.7 | +0.5 | 4.2 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 314.4 | 314.0 | 313.5 | -1.0 | 15.7 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 299.4 | 298.9 | 299.4 | +0.0 | 15.0 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 556.4 | 556.0 | 556.0 | -0.4 | 27.8 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | -23.8 | -24.3 | -23.3 | +0.5 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 117.9 | 117.6 | 118.7 | +0.7 | 5.9 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 116.2 | 115.9 | 116.2 | +0.0 | 5.8 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 297.9 | 297.4 | 297.0 | -0.9 | 14.9 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 293.1 | 292.6 | 293.1 | +0.0 | 14.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 506.5 | 506.1 | 506.1 | -0.4 | 25.3 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 193.5 | 193.2 | 192.9 | -0.6 | 9.7 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | -21.7 | -22.2 | -21.7 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | -2.8 | -3.3 | -3.3 | -0.5 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | -173.2 | -173.5 | -171.1 | +2.1 | 8.7 | 0.28 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | -191.8 | -192.1 | -191.8 | +0.0 | 9.6 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | -275.4 | -275.8 | -275.8 | -0.4 | 13.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 55.3 | 54.9 | 55.3 | +0.0 | 2.8 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | -42.5 | -42.7 | -42.5 | +0.0 | 2.1 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | -60.3 | -60.7 | -60.3 | +0.0 | 3.0 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | -168.4 | -168.7 | -167.1 | +1.3 | 8.4 | 0.19 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | -231.0 | -231.4 | -230.6 | +0.4 | 11.6 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | -227.4 | -227.8 | -227.1 | +0.4 | 11.4 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | -144.5 | -144.9 | -143.6 | +0.9 | 7.2 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 120.0 | 119.6 | 120.0 | +0.0 | 6.0 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 84.5 | 84.2 | 84.7 | +0.3 | 4.2 | 0.13 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 316.0 | 315.5 | 315.1 | -1.0 | 15.8 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 300.7 | 300.3 | 300.7 | +0.0 | 15.0 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 561.4 | 560.9 | 560.5 | -0.9 | 28.1 | 0.03 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | -22.1 | -22.6 | -22.1 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 119.1 | 118.7 | 119.8 | +0.7 | 6.0 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 117.6 | 117.2 | 117.6 | +0.0 | 5.9 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 299.5 | 299.1 | 298.6 | -0.9 | 15.0 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 295.5 | 295.1 | 295.5 | +0.0 | 14.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 510.4 | 510.0 | 510.0 | -0.4 | 25.5 | 0.02 | within | 10 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 195.0 | 194.7 | 194.4 | -0.6 | 9.7 | 0.06 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | -24.7 | -25.2 | -25.2 | -0.5 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | -7.2 | -7.7 | -7.2 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | -182.9 | -183.2 | -181.0 | +2.0 | 9.1 | 0.25 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | -192.5 | -192.8 | -192.2 | +0.3 | 9.6 | 0.06 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | -297.6 | -298.0 | -298.0 | -0.5 | 14.9 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 50.8 | 50.5 | 50.5 | -0.3 | 2.5 | 0.12 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | -53.2 | -53.5 | -53.5 | -0.3 | 2.7 | 0.13 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | -68.3 | -68.8 | -68.3 | +0.0 | 3.4 | 0.12 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | -198.6 | -198.9 | -196.8 | +1.8 | 9.9 | 0.22 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | -239.4 | -239.7 | -239.0 | +0.4 | 12.0 | 0.06 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | -283.0 | -283.5 | -283.0 | +0.0 | 14.2 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | -148.0 | -148.5 | -147.1 | +0.9 | 7.4 | 0.19 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 115.4 | 115.1 | 115.4 | +0.0 | 5.8 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 80.4 | 80.1 | 80.6 | +0.3 | 4.0 | 0.13 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 311.2 | 310.7 | 310.3 | -1.0 | 15.6 | 0.06 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 295.6 | 295.1 | 295.1 | -0.5 | 14.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 548.8 | 548.4 | 548.0 | -0.9 | 27.4 | 0.03 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | -24.2 | -24.7 | -24.2 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 117.7 | 117.3 | 118.1 | +0.4 | 5.9 | 0.13 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 115.4 | 115.1 | 115.4 | +0.0 | 5.8 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 296.1 | 295.7 | 295.7 | -0.5 | 14.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 293.2 | 292.8 | 293.2 | +0.0 | 14.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 503.5 | 503.1 | 502.7 | -0.8 | 25.2 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 472.3 | 472.0 | 470.9 | -1.5 | 23.6 | 0.06 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05 | 0.05 | -37.9 | -38.4 | -37.9 | +0.0 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18 | 0.38 | 29.9 | 29.4 | 29.4 | -0.5 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8 | 0.15 | -306.9 | -307.4 | -302.6 | +4.3 | 15.3 | 0.31 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 1.9 | 1.9 | -247.4 | -247.8 | -247.4 | +0.0 | 12.4 | 0.03 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0 | 0.03 | -568.3 | -568.8 | -567.4 | +0.9 | 28.4 | 0.05 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03 | 2.2 | 144.1 | 143.6 | 143.6 | -0.4 | 7.2 | 0.06 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05 | 0.05 | -88.0 | -88.2 | -87.7 | +0.3 | 4.4 | 0.12 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18 | 0.38 | -71.5 | -71.9 | -71.5 | +0.0 | 3.6 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8 | 0.15 | -310.7 | -311.2 | -308.8 | +1.9 | 15.5 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.9 | 1.9 | -479.6 | -480.0 | -479.6 | +0.0 | 24.0 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 2.0 | 0.03 | -558.5 | -559.0 | -557.2 | +1.3 | 27.9 | 0.06 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03 | 2.2 | -298.4 | -298.9 | -296.5 | +1.9 | 14.9 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05 | 0.05 | 334.3 | 334.0 | 334.5 | +0.3 | 16.7 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18 | 0.38 | 229.1 | 228.7 | 229.8 | +0.7 | 11.5 | 0.09 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.8 | 0.15 | 640.3 | 639.8 | 638.8 | -1.5 | 32.0 | 0.05 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 1.9 | 1.9 | 536.6 | 536.2 | 536.6 | +0.0 | 26.8 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 1150.1 | 1149.6 | 1148.3 | -1.8 | 57.5 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 21.8 | 21.3 | 22.8 | +1.0 | 2.0 | 0.75 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05 | 0.05 | 366.3 | 366.0 | 366.5 | +0.3 | 18.3 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.18 | 0.38 | 303.4 | 303.0 | 303.9 | +0.5 | 15.2 | 0.06 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.8 | 0.15 | 645.4 | 645.2 | 646.2 | +0.8 | 32.3 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 1.9 | 1.9 | 715.5 | 715.3 | 715.8 | +0.3 | 35.8 | 0.02 | within | 11 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 2.0 | 0.03 | 1139.1 | 1138.6 | 1137.3 | -1.8 | 57.0 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 476.5 | 476.1 | 475.0 | -1.5 | 23.8 | 0.06 | within | 10 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | -35.4 | -35.9 | -35.4 | +0.0 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | 32.4 | 31.9 | 32.4 | +0.0 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | -300.4 | -300.9 | -296.3 | +4.2 | 15.0 | 0.31 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | -239.9 | -240.2 | -239.5 | +0.4 | 12.0 | 0.06 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | -553.4 | -553.8 | -552.5 | +0.9 | 27.7 | 0.05 | within | 10 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 150.1 | 149.6 | 149.6 | -0.5 | 7.5 | 0.06 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | -69.7 | -70.1 | -69.7 | +0.0 | 3.5 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | -53.7 | -54.0 | -53.7 | +0.0 | 2.7 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | -286.4 | -286.8 | -284.2 | +2.2 | 14.3 | 0.19 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | -470.4 | -470.8 | -470.0 | +0.4 | 23.5 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | -526.1 | -526.6 | -524.9 | +1.2 | 26.3 | 0.06 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | -296.4 | -296.8 | -294.1 | +2.3 | 14.8 | 0.19 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 337.5 | 337.2 | 337.7 | +0.3 | 16.9 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 232.3 | 231.9 | 233.0 | +0.7 | 11.6 | 0.09 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 643.6 | 643.3 | 642.1 | -1.5 | 32.2 | 0.05 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 539.3 | 538.9 | 539.3 | +0.0 | 27.0 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 1154.5 | 1154.0 | 1152.7 | -1.8 | 57.7 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | 25.5 | 25.0 | 26.5 | +1.0 | 2.0 | 0.75 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 369.9 | 369.6 | 370.1 | +0.3 | 18.5 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 306.2 | 305.7 | 306.7 | +0.5 | 15.3 | 0.06 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 648.7 | 648.5 | 649.5 | +0.8 | 32.4 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 720.3 | 720.0 | 720.3 | +0.0 | 36.0 | 0.01 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 1143.7 | 1143.3 | 1142.0 | -1.8 | 57.2 | 0.03 | within | 11 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 468.0 | 467.7 | 466.6 | -1.5 | 23.4 | 0.06 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | -40.3 | -40.6 | -40.3 | +0.0 | 2.0 | 0.12 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | 25.6 | 25.1 | 25.6 | +0.0 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | -312.7 | -313.1 | -308.8 | +3.9 | 15.6 | 0.28 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | -256.4 | -256.8 | -256.0 | +0.4 | 12.8 | 0.06 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | -581.1 | -581.6 | -580.2 | +0.9 | 29.1 | 0.05 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 131.8 | 131.4 | 131.0 | -0.8 | 6.6 | 0.12 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | -118.0 | -118.4 | -118.0 | +0.0 | 5.9 | 0.06 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | -99.6 | -99.9 | -99.6 | +0.0 | 5.0 | 0.06 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | -369.4 | -369.7 | -366.0 | +3.4 | 18.5 | 0.20 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | -498.9 | -499.2 | -498.9 | +0.0 | 24.9 | 0.02 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | -625.7 | -626.2 | -624.3 | +1.5 | 31.3 | 0.06 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | -303.6 | -304.1 | -301.7 | +1.9 | 15.2 | 0.16 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 327.9 | 327.7 | 328.2 | +0.3 | 16.4 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 222.6 | 222.2 | 223.3 | +0.7 | 11.1 | 0.09 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 634.0 | 633.5 | 632.5 | -1.5 | 31.7 | 0.05 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 529.9 | 529.4 | 529.9 | +0.0 | 26.5 | 0.02 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 1142.4 | 1142.0 | 1140.6 | -1.8 | 57.1 | 0.03 | within | 11 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | 17.8 | 17.3 | 18.8 | +1.0 | 2.0 | 0.75 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 365.0 | 364.7 | 365.3 | +0.3 | 18.2 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 300.7 | 300.2 | 301.2 | +0.5 | 15.0 | 0.06 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 643.9 | 643.6 | 644.4 | +0.5 | 32.2 | 0.02 | within | 11 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 711.2 | 710.9 | 711.2 | +0.0 | 35.6 | 0.01 | within | 11 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 1136.3 | 1135.9 | 1134.6 | -1.8 | 56.8 | 0.03 | within | 11 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05/0.05 | -0.5 | 2.0 | 0.25 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +1.7 | 6.8 | 0.31 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05/0.05 | +0.4 | 3.5 | 0.25 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05/0.05 | +1.0 | 4.0 | 0.32 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8/0.15 | +1.5 | 6.2 | 0.31 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8/0.15 | +1.6 | 6.5 | 0.31 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05/0.05 | +0.5 | 3.6 | 0.25 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05/0.05 | +1.0 | 4.0 | 0.32 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05/0.05 | -0.5 | 2.0 | 0.25 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05/0.05 | -0.5 | 2.0 | 0.25 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05/0.05 | +0.4 | 3.4 | 0.25 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05/0.05 | +1.0 | 3.9 | 0.38 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.18/0.38 | +0.0 | 2.0 | 0.25 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +2.5 | 9.1 | 0.31 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18/0.38 | +0.5 | 4.2 | 0.19 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +0.5 | 2.0 | 0.50 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8/0.15 | +2.1 | 8.7 | 0.28 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8/0.15 | +1.3 | 8.4 | 0.19 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03/2.2 | +0.9 | 7.2 | 0.19 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03/2.2 | +0.0 | 2.0 | 0.25 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18/0.38 | +0.0 | 2.0 | 0.25 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8/0.15 | +1.8 | 9.9 | 0.22 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03/2.2 | +0.9 | 7.4 | 0.19 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03/2.2 | +0.0 | 2.0 | 0.25 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8/0.15 | +4.3 | 15.3 | 0.31 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +1.9 | 15.5 | 0.16 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03/2.2 | +1.9 | 14.9 | 0.16 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8/0.15 | +4.2 | 15.0 | 0.31 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8/0.15 | +2.2 | 14.3 | 0.19 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03/2.2 | +2.3 | 14.8 | 0.19 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8/0.15 | +3.9 | 15.6 | 0.28 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8/0.15 | +3.4 | 18.5 | 0.20 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03/2.2 | +1.9 | 15.2 | 0.16 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |

216 points, 0 missed, 0 could not be judged, 1825 transients.
