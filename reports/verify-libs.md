# Setup and hold at unseen points

Written by `crimp run -jobs 8` at commit 4b284a6 from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 4b284a6), sg13g2_crimp_slow_0p90V_125C.lib (results commit 4b284a6), sg13g2_crimp_typ_1p20V_25C.lib (results commit 4b284a6), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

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
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 142.8 | 142.3 | 143.2 | +0.4 | 7.1 | 0.13 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | -14.5 | -15.0 | -15.0 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | -9.0 | -9.5 | -9.0 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | -127.0 | -127.4 | -125.8 | +1.2 | 6.4 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | -139.2 | -139.6 | -139.2 | +0.0 | 7.0 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | -196.0 | -196.3 | -193.6 | +2.4 | 9.8 | 0.28 | within | 9 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 43.3 | 43.0 | 43.0 | -0.3 | 2.2 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | -37.0 | -37.5 | -35.0 | +2.0 | 2.0 | 1.25 | miss | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | -53.2 | -53.5 | -52.8 | +0.3 | 2.7 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | -136.1 | -136.5 | -135.6 | +0.4 | 6.8 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | -163.7 | -163.9 | -163.4 | +0.3 | 8.2 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | -160.0 | -160.3 | -160.5 | -0.5 | 8.0 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | -114.6 | -114.9 | -114.6 | +0.0 | 5.7 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 71.9 | 71.5 | 72.4 | +0.5 | 3.6 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 56.3 | 56.0 | 56.0 | -0.3 | 2.8 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 215.8 | 215.5 | 214.8 | -1.0 | 10.8 | 0.09 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 203.8 | 203.4 | 204.1 | +0.3 | 10.2 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 385.9 | 385.6 | 386.8 | +0.9 | 19.3 | 0.06 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | -26.3 | -26.8 | -26.3 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 81.1 | 80.9 | 82.9 | +1.8 | 4.1 | 0.51 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 84.3 | 84.1 | 84.3 | +0.0 | 4.2 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 209.8 | 209.5 | 209.1 | -0.7 | 10.5 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 197.6 | 197.3 | 197.6 | +0.0 | 9.9 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 357.6 | 357.3 | 358.2 | +0.6 | 17.9 | 0.05 | within | 10 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 146.2 | 145.7 | 147.1 | +0.9 | 7.3 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | -18.9 | -19.4 | -18.9 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | -11.5 | -12.0 | -11.0 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | -134.9 | -135.3 | -132.8 | +2.1 | 6.7 | 0.37 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | -137.7 | -138.1 | -137.3 | +0.4 | 6.9 | 0.12 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | -216.8 | -217.1 | -221.6 | -4.8 | 10.8 | 0.45 | within | 9 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 40.4 | 40.2 | 40.4 | +0.0 | 2.0 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | -41.6 | -41.8 | -42.4 | -0.8 | 2.1 | 0.38 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | -57.3 | -57.6 | -57.3 | +0.0 | 2.9 | 0.12 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | -151.0 | -151.4 | -147.7 | +3.2 | 7.5 | 0.49 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | -168.0 | -168.3 | -168.5 | -0.5 | 8.4 | 0.06 | within | 9 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | -205.7 | -206.0 | -207.3 | -1.6 | 10.3 | 0.16 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | -117.1 | -117.5 | -117.1 | +0.0 | 5.9 | 0.06 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 68.0 | 67.5 | 69.3 | +1.3 | 3.4 | 0.51 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 53.2 | 52.9 | 53.6 | +0.3 | 2.7 | 0.25 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 211.4 | 211.0 | 211.4 | +0.0 | 10.6 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 200.3 | 200.0 | 200.0 | -0.3 | 10.0 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 374.6 | 374.3 | 373.7 | -0.9 | 18.7 | 0.05 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | -27.4 | -27.9 | -27.4 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 79.1 | 78.6 | 79.1 | +0.0 | 4.0 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 83.2 | 82.9 | 83.4 | +0.3 | 4.2 | 0.13 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 206.4 | 206.0 | 206.4 | +0.0 | 10.3 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 196.3 | 196.0 | 196.6 | +0.3 | 9.8 | 0.06 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 348.5 | 348.2 | 346.9 | -1.6 | 17.4 | 0.09 | within | 10 |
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
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 194.1 | 193.8 | 193.8 | -0.3 | 9.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | -20.6 | -21.1 | -20.6 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | -4.3 | -4.8 | -4.3 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | -175.0 | -175.3 | -172.1 | +3.0 | 8.8 | 0.37 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | -193.1 | -193.4 | -192.5 | +0.6 | 9.7 | 0.09 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | -278.9 | -279.3 | -279.3 | -0.4 | 13.9 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 56.4 | 56.0 | 56.4 | +0.0 | 2.8 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | -42.3 | -42.6 | -43.1 | -0.8 | 2.1 | 0.38 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | -62.0 | -62.4 | -61.6 | +0.4 | 3.1 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | -178.1 | -178.4 | -175.9 | +2.2 | 8.9 | 0.28 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | -232.1 | -232.4 | -232.1 | +0.0 | 11.6 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | -226.4 | -226.8 | -229.3 | -2.9 | 11.3 | 0.25 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | -145.6 | -146.1 | -145.2 | +0.5 | 7.3 | 0.12 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 119.2 | 118.8 | 119.2 | +0.0 | 6.0 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 84.8 | 84.5 | 85.0 | +0.3 | 4.2 | 0.13 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 316.0 | 315.5 | 315.0 | -1.0 | 15.8 | 0.06 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 300.4 | 299.9 | 300.4 | +0.0 | 15.0 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 561.6 | 561.2 | 560.3 | -1.3 | 28.1 | 0.05 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | -23.8 | -24.3 | -23.8 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 121.2 | 120.8 | 120.8 | -0.4 | 6.1 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 117.6 | 117.3 | 117.3 | -0.4 | 5.9 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 299.5 | 299.0 | 299.0 | -0.5 | 15.0 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 295.3 | 294.8 | 295.3 | +0.0 | 14.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 512.4 | 512.0 | 510.8 | -1.6 | 25.6 | 0.06 | within | 10 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 195.9 | 195.6 | 195.6 | -0.3 | 9.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | -23.9 | -24.4 | -24.4 | -0.5 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | -8.5 | -9.0 | -8.5 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | -185.9 | -186.2 | -182.5 | +3.4 | 9.3 | 0.40 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | -193.1 | -193.4 | -193.4 | -0.3 | 9.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | -304.4 | -304.8 | -304.4 | +0.0 | 15.2 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 51.9 | 51.5 | 51.9 | +0.0 | 2.6 | 0.13 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | -54.5 | -54.9 | -54.9 | -0.3 | 2.7 | 0.13 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | -70.1 | -70.5 | -69.6 | +0.4 | 3.5 | 0.25 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | -204.0 | -204.3 | -201.5 | +2.5 | 10.2 | 0.28 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | -240.6 | -241.0 | -240.2 | +0.4 | 12.0 | 0.06 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | -282.9 | -283.4 | -289.7 | -6.8 | 14.1 | 0.48 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | -149.4 | -149.8 | -148.4 | +0.9 | 7.5 | 0.19 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 114.3 | 114.0 | 114.0 | -0.4 | 5.7 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 80.5 | 80.3 | 81.3 | +0.8 | 4.0 | 0.25 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 310.8 | 310.3 | 310.3 | -0.5 | 15.5 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 295.0 | 294.5 | 295.0 | +0.0 | 14.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 548.7 | 548.3 | 547.4 | -1.3 | 27.4 | 0.05 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | -26.3 | -26.8 | -25.8 | +0.5 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 119.2 | 118.8 | 118.8 | -0.4 | 6.0 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 115.4 | 115.0 | 115.8 | +0.4 | 5.8 | 0.13 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 295.8 | 295.4 | 295.8 | +0.0 | 14.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 293.0 | 292.5 | 292.5 | -0.5 | 14.6 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 504.1 | 503.7 | 502.9 | -1.2 | 25.2 | 0.05 | within | 10 |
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
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03 | 2.2 | 478.9 | 478.5 | 477.1 | -1.9 | 23.9 | 0.08 | within | 10 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05 | 0.05 | -34.9 | -35.4 | -34.9 | +0.0 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.18 | 0.38 | 32.1 | 31.6 | 32.1 | +0.0 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8 | 0.15 | -300.6 | -301.0 | -296.8 | +3.7 | 15.0 | 0.28 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 1.9 | 1.9 | -240.4 | -240.7 | -240.0 | +0.4 | 12.0 | 0.06 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0 | 0.03 | -554.9 | -555.3 | -554.0 | +0.9 | 27.7 | 0.05 | within | 10 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03 | 2.2 | 151.7 | 151.2 | 150.7 | -0.9 | 7.6 | 0.12 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05 | 0.05 | -70.9 | -71.4 | -70.1 | +0.9 | 3.5 | 0.37 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.18 | 0.38 | -55.7 | -56.1 | -55.7 | +0.0 | 2.8 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.8 | 0.15 | -286.6 | -287.0 | -284.8 | +1.8 | 14.3 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 1.9 | 1.9 | -471.1 | -471.5 | -470.7 | +0.4 | 23.6 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 2.0 | 0.03 | -528.0 | -528.4 | -527.6 | +0.4 | 26.4 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03 | 2.2 | -298.4 | -298.9 | -296.1 | +2.3 | 14.9 | 0.19 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05 | 0.05 | 337.5 | 337.2 | 337.8 | +0.3 | 16.9 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18 | 0.38 | 231.9 | 231.5 | 232.2 | +0.4 | 11.6 | 0.06 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.8 | 0.15 | 643.4 | 643.1 | 642.1 | -1.3 | 32.2 | 0.04 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 1.9 | 1.9 | 539.4 | 539.0 | 539.4 | +0.0 | 27.0 | 0.02 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 1156.5 | 1156.0 | 1154.7 | -1.8 | 57.8 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | 23.7 | 23.2 | 24.7 | +1.0 | 2.0 | 0.75 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 369.7 | 369.4 | 370.0 | +0.3 | 18.5 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 306.3 | 305.8 | 306.8 | +0.5 | 15.3 | 0.06 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 649.3 | 649.0 | 650.0 | +0.8 | 32.5 | 0.03 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 720.3 | 720.0 | 720.0 | -0.3 | 36.0 | 0.01 | within | 11 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 1145.8 | 1145.4 | 1144.0 | -1.8 | 57.3 | 0.03 | within | 11 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 470.2 | 469.9 | 468.0 | -2.2 | 23.5 | 0.09 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | -40.3 | -40.8 | -39.8 | +0.5 | 2.0 | 0.49 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | 25.4 | 24.9 | 24.9 | -0.5 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | -312.7 | -313.2 | -309.3 | +3.4 | 15.6 | 0.25 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | -256.9 | -257.3 | -256.5 | +0.4 | 12.8 | 0.06 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | -582.5 | -583.0 | -582.1 | +0.5 | 29.1 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 133.3 | 132.8 | 132.0 | -1.2 | 6.7 | 0.19 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | -119.2 | -119.5 | -119.2 | +0.0 | 6.0 | 0.06 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | -100.6 | -100.9 | -100.6 | +0.0 | 5.0 | 0.06 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | -370.3 | -370.5 | -367.7 | +2.6 | 18.5 | 0.16 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | -499.5 | -499.9 | -499.1 | +0.4 | 25.0 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | -629.9 | -630.4 | -627.4 | +2.5 | 31.5 | 0.09 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | -305.9 | -306.4 | -303.6 | +2.4 | 15.3 | 0.19 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 327.9 | 327.7 | 328.2 | +0.3 | 16.4 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 221.9 | 221.6 | 222.6 | +0.7 | 11.1 | 0.09 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 634.0 | 633.5 | 632.5 | -1.5 | 31.7 | 0.05 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 530.1 | 529.7 | 530.1 | +0.0 | 26.5 | 0.02 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 1144.7 | 1144.3 | 1142.5 | -2.2 | 57.2 | 0.04 | within | 11 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | 16.1 | 15.6 | 17.1 | +1.0 | 2.0 | 0.75 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 364.7 | 364.4 | 364.9 | +0.3 | 18.2 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 300.7 | 300.2 | 301.2 | +0.5 | 15.0 | 0.06 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 644.5 | 644.3 | 645.0 | +0.5 | 32.2 | 0.02 | within | 11 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 711.0 | 710.7 | 711.3 | +0.3 | 35.5 | 0.02 | within | 11 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 1138.2 | 1137.8 | 1136.0 | -2.2 | 56.9 | 0.04 | within | 11 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 2.0/0.03 | -4.5 | 10.0 | 0.45 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05/0.05 | +0.5 | 2.0 | 0.50 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05/0.05 | +0.4 | 3.6 | 0.25 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05/0.05 | +1.0 | 4.0 | 0.32 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 2.0/0.03 | +2.4 | 9.8 | 0.28 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05/0.05 | +2.0 | 2.0 | 1.25 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05/0.05 | +0.5 | 3.6 | 0.25 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05/0.05 | +1.8 | 4.1 | 0.51 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18/0.38 | +0.5 | 2.0 | 0.50 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8/0.15 | +3.2 | 7.5 | 0.49 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05/0.05 | +1.3 | 3.4 | 0.51 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03/2.2 | +0.0 | 2.0 | 0.25 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.8/0.15 | +2.8 | 9.0 | 0.34 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.8/0.15 | +2.3 | 9.4 | 0.28 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.18/0.38 | +0.3 | 4.2 | 0.13 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +0.0 | 2.0 | 0.25 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8/0.15 | +3.0 | 8.8 | 0.37 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05/0.05 | -0.8 | 2.1 | 0.38 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.18/0.38 | +0.3 | 4.2 | 0.13 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03/2.2 | +0.0 | 2.0 | 0.25 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8/0.15 | +3.4 | 9.3 | 0.40 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0/0.03 | -6.8 | 14.1 | 0.48 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18/0.38 | +0.8 | 4.0 | 0.25 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03/2.2 | +0.5 | 2.0 | 0.50 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05/0.05 | +0.5 | 2.0 | 0.50 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.18/0.38 | +0.0 | 3.6 | 0.12 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03/2.2 | +2.8 | 15.0 | 0.22 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.8/0.15 | +3.7 | 15.0 | 0.28 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05/0.05 | +0.9 | 3.5 | 0.37 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03/2.2 | +2.3 | 14.9 | 0.19 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05/0.05 | +0.5 | 2.0 | 0.49 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03/2.2 | -1.2 | 6.7 | 0.19 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03/2.2 | +2.4 | 15.3 | 0.19 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03/2.2 | +1.0 | 2.0 | 0.75 |

216 points, 1 missed, 0 could not be judged, 1828 transients.
