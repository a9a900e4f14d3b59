# Setup and hold at unseen points

Written by `crimp verify -lib /tmp/scorelib -seed 1224 -jobs 6 -out build/verify/score-1224.md` at commit 4381e6d (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 30a9085 (with uncommitted changes), b591419), sg13g2_crimp_typ_1p20V_25C.lib (results commit 4381e6d (with uncommitted changes), b591419), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 897 transients in 247 s with 6 workers.

The points were drawn with seed 1224. This is a score for review, not a gate.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.01881 | 1.782 | 0.01/0.83 | 129.9 | 129.5 | 129.80 | 129.5 | -0.4 | 6.5 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.01916 | 0.7945 | 0.01/0.75 | 78.8 | 78.3 | 78.54 | 78.0 | -0.9 | 3.9 | 0.22 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 10.4 | 9.9 | 10.29 | 9.7 | -0.7 | 2.0 | 0.35 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1245 | 0.02547 | 0.65/0.18 | -49.3 | -49.5 | -49.51 | -49.5 | -0.2 | 2.5 | 0.09 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | -87.4 | -87.9 | -87.86 | -87.5 | -0.0 | 4.4 | 0.11 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | -165.6 | -166.1 | -165.94 | -165.9 | -0.3 | 8.3 | 0.04 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | 36.2 | 35.7 | 35.82 | 35.8 | -0.4 | 2.0 | 0.22 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 9.5 | 9.0 | 9.06 | 8.9 | -0.5 | 2.0 | 0.27 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | -22.9 | -23.2 | -23.20 | -23.4 | -0.4 | 2.0 | 0.22 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | -62.0 | -62.5 | -62.37 | -62.0 | -0.0 | 3.1 | 0.15 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | -92.9 | -93.4 | -93.33 | -93.7 | -0.8 | 4.6 | 0.17 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | -163.7 | -164.1 | -163.76 | -163.9 | -0.2 | 8.2 | 0.03 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.01881 | 1.782 | 0.01/0.83 | -100.8 | -101.3 | -100.87 | -100.5 | +0.4 | 5.0 | 0.17 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | -42.4 | -42.7 | -42.69 | -42.6 | -0.2 | 2.1 | 0.11 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 39.5 | 39.2 | 39.22 | 39.9 | +0.4 | 2.0 | 0.34 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | 109.4 | 108.9 | 109.15 | 108.7 | -0.7 | 5.5 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | 164.1 | 163.6 | 163.99 | 163.6 | -0.5 | 8.2 | 0.06 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | 268.4 | 268.0 | 268.27 | 268.4 | +0.0 | 13.4 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | -19.0 | -19.5 | -19.47 | -19.5 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 12.7 | 12.2 | 12.39 | 12.5 | -0.1 | 2.0 | 0.18 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | 58.1 | 57.6 | 57.70 | 58.3 | +0.2 | 2.9 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | 112.8 | 112.5 | 112.83 | 113.2 | +0.4 | 5.6 | 0.13 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | 163.1 | 162.6 | 163.02 | 163.2 | +0.2 | 8.2 | 0.08 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | 253.4 | 252.9 | 253.32 | 253.2 | -0.2 | 12.7 | 0.02 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.01881 | 1.782 | 0.01/0.83 | 130.3 | 129.9 | 130.15 | 129.9 | -0.4 | 6.5 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.01916 | 0.7945 | 0.01/0.75 | 79.3 | 79.0 | 79.23 | 78.6 | -0.6 | 4.0 | 0.15 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 11.5 | 11.0 | 11.39 | 10.8 | -0.7 | 2.0 | 0.36 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1245 | 0.02547 | 0.65/0.18 | -47.8 | -48.3 | -48.01 | -48.0 | -0.2 | 2.4 | 0.12 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | -84.9 | -85.4 | -85.29 | -84.9 | -0.0 | 4.2 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | -161.7 | -162.2 | -162.02 | -162.0 | -0.3 | 8.1 | 0.04 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | 37.0 | 36.5 | 36.61 | 36.5 | -0.5 | 2.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 10.4 | 9.9 | 9.99 | 9.9 | -0.5 | 2.0 | 0.25 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | -21.2 | -21.5 | -21.45 | -21.6 | -0.4 | 2.0 | 0.19 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | -58.5 | -59.0 | -58.94 | -58.6 | -0.1 | 2.9 | 0.13 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | -86.9 | -87.2 | -87.18 | -87.8 | -1.0 | 4.3 | 0.23 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | -156.4 | -156.9 | -156.75 | -157.1 | -0.7 | 7.8 | 0.09 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.01881 | 1.782 | 0.01/0.83 | -100.2 | -100.6 | -100.19 | -99.8 | +0.3 | 5.0 | 0.16 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | -41.7 | -42.0 | -41.98 | -41.9 | -0.2 | 2.1 | 0.11 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 40.4 | 40.1 | 40.14 | 40.7 | +0.3 | 2.0 | 0.33 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | 110.5 | 110.0 | 110.22 | 109.8 | -0.7 | 5.5 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | 165.3 | 164.8 | 165.17 | 164.8 | -0.4 | 8.3 | 0.05 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | 269.6 | 269.2 | 269.49 | 269.6 | +0.0 | 13.5 | 0.03 | within | 9 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | -18.6 | -19.1 | -18.70 | -18.6 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 13.2 | 13.0 | 13.19 | 13.5 | +0.2 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | 58.9 | 58.4 | 58.48 | 59.1 | +0.3 | 2.9 | 0.27 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | 113.9 | 113.5 | 113.87 | 114.0 | +0.1 | 5.7 | 0.09 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | 164.3 | 163.8 | 164.26 | 164.5 | +0.2 | 8.2 | 0.08 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | 255.4 | 254.9 | 255.32 | 254.9 | -0.5 | 12.8 | 0.04 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.01881 | 1.782 | 0.01/0.83 | 132.8 | 132.3 | 132.75 | 132.5 | -0.3 | 6.6 | 0.05 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.01916 | 0.7945 | 0.01/0.75 | 79.4 | 78.9 | 79.01 | 78.4 | -1.0 | 4.0 | 0.26 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 8.8 | 8.3 | 8.59 | 8.0 | -0.8 | 2.0 | 0.38 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1245 | 0.02547 | 0.65/0.18 | -51.3 | -51.6 | -51.57 | -51.6 | -0.3 | 2.6 | 0.13 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | -90.8 | -91.3 | -91.22 | -91.0 | -0.2 | 4.5 | 0.07 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | -170.6 | -171.1 | -170.91 | -171.0 | -0.4 | 8.5 | 0.05 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | 34.3 | 33.8 | 33.95 | 33.9 | -0.4 | 2.0 | 0.22 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 7.4 | 6.9 | 6.97 | 6.8 | -0.6 | 2.0 | 0.28 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | -26.2 | -26.6 | -26.53 | -26.8 | -0.6 | 2.0 | 0.28 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | -67.4 | -67.9 | -67.77 | -67.4 | +0.0 | 3.4 | 0.15 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | -102.7 | -103.0 | -102.74 | -102.9 | -0.2 | 5.1 | 0.04 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | -174.8 | -175.3 | -174.84 | -175.1 | -0.3 | 8.7 | 0.04 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.01881 | 1.782 | 0.01/0.67 | -102.5 | -103.0 | -102.57 | -102.4 | +0.1 | 5.1 | 0.12 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | -44.0 | -44.4 | -44.36 | -44.4 | -0.3 | 2.2 | 0.14 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 37.6 | 37.3 | 37.37 | 37.9 | +0.3 | 2.0 | 0.29 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | 107.3 | 106.8 | 107.13 | 106.5 | -0.8 | 5.4 | 0.14 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | 161.9 | 161.4 | 161.84 | 161.5 | -0.4 | 8.1 | 0.05 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | 265.8 | 265.4 | 265.81 | 265.8 | +0.0 | 13.3 | 0.03 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | -19.7 | -20.2 | -19.85 | -19.8 | -0.1 | 2.0 | 0.21 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 12.6 | 12.1 | 12.20 | 12.3 | -0.3 | 2.0 | 0.16 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | 57.4 | 56.9 | 57.02 | 57.7 | +0.3 | 2.9 | 0.27 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | 112.2 | 111.9 | 112.22 | 112.5 | +0.2 | 5.6 | 0.10 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | 162.1 | 161.6 | 162.08 | 162.3 | +0.2 | 8.1 | 0.09 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | 251.3 | 250.8 | 251.24 | 250.9 | -0.5 | 12.6 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.01881 | 1.782 | 0.01/0.83 | 174.6 | 174.4 | 174.39 | 174.0 | -0.7 | 8.7 | 0.08 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | 105.5 | 105.0 | 105.21 | 105.0 | -0.5 | 5.3 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 10.3 | 9.8 | 10.17 | 9.4 | -0.8 | 2.0 | 0.42 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | -63.0 | -63.3 | -63.28 | -62.6 | +0.4 | 3.2 | 0.22 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | -119.7 | -120.2 | -120.06 | -119.3 | +0.3 | 6.0 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | -232.0 | -232.5 | -232.26 | -232.1 | -0.1 | 11.6 | 0.03 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | 47.0 | 46.7 | 46.73 | 46.6 | -0.4 | 2.4 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 13.1 | 12.6 | 12.91 | 12.7 | -0.4 | 2.0 | 0.20 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | -28.0 | -28.5 | -28.15 | -28.5 | -0.5 | 2.0 | 0.24 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | -79.1 | -79.6 | -79.46 | -78.6 | +0.5 | 4.0 | 0.26 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | -123.6 | -124.1 | -124.02 | -123.6 | +0.0 | 6.2 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | -221.0 | -221.5 | -221.35 | -221.6 | -0.7 | 11.0 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.01881 | 1.782 | 0.01/0.67 | -124.4 | -124.9 | -124.47 | -124.2 | +0.2 | 6.2 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | -41.4 | -41.9 | -41.56 | -41.3 | +0.1 | 2.1 | 0.29 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 76.3 | 75.8 | 75.97 | 77.2 | +0.9 | 3.8 | 0.36 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | 161.6 | 161.1 | 161.59 | 161.4 | -0.2 | 8.1 | 0.03 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | 234.9 | 234.4 | 234.79 | 234.0 | -0.8 | 11.7 | 0.07 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | 394.3 | 393.8 | 394.12 | 394.2 | -0.1 | 19.7 | 0.02 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | -14.3 | -14.8 | -14.62 | -14.5 | -0.2 | 2.0 | 0.17 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.01916 | 0.7945 | 0.01/0.49 | 29.2 | 28.9 | 28.96 | 28.9 | -0.3 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | 89.3 | 88.8 | 88.92 | 89.8 | +0.6 | 4.5 | 0.24 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | 157.2 | 156.8 | 157.21 | 157.5 | +0.3 | 7.9 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | 224.1 | 223.6 | 224.01 | 223.6 | -0.5 | 11.2 | 0.05 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | 366.2 | 365.7 | 366.03 | 366.0 | -0.2 | 18.3 | 0.01 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.01881 | 1.782 | 0.01/0.83 | 175.8 | 175.3 | 175.42 | 175.0 | -0.8 | 8.8 | 0.09 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | 106.9 | 106.4 | 106.69 | 106.5 | -0.4 | 5.3 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 11.8 | 11.3 | 11.68 | 10.9 | -0.8 | 2.0 | 0.42 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | -61.4 | -61.7 | -61.62 | -60.9 | +0.5 | 3.1 | 0.26 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | -116.7 | -117.2 | -117.05 | -116.3 | +0.3 | 5.8 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | -226.3 | -226.8 | -226.62 | -226.4 | -0.1 | 11.3 | 0.04 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | 48.4 | 48.1 | 48.14 | 48.0 | -0.4 | 2.4 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 14.9 | 14.4 | 14.70 | 14.5 | -0.4 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | -24.6 | -25.1 | -24.72 | -25.0 | -0.5 | 2.0 | 0.23 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | -73.8 | -74.3 | -74.21 | -73.3 | +0.5 | 3.7 | 0.27 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | -114.2 | -114.7 | -114.42 | -114.1 | +0.1 | 5.7 | 0.10 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | -206.0 | -206.5 | -206.52 | -206.9 | -0.9 | 10.3 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.01881 | 1.782 | 0.01/0.67 | -123.4 | -123.9 | -123.47 | -123.3 | +0.1 | 6.2 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | -40.3 | -40.8 | -40.44 | -40.1 | +0.1 | 2.0 | 0.31 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 77.7 | 77.2 | 77.41 | 78.6 | +0.9 | 3.9 | 0.36 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | 163.3 | 162.8 | 163.20 | 163.0 | -0.3 | 8.2 | 0.04 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | 236.5 | 236.0 | 236.41 | 235.7 | -0.9 | 11.8 | 0.07 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | 396.0 | 395.5 | 395.92 | 396.0 | -0.0 | 19.8 | 0.02 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | -12.9 | -13.4 | -13.21 | -13.2 | -0.3 | 2.0 | 0.13 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.01916 | 0.7945 | 0.01/0.49 | 30.4 | 30.1 | 30.15 | 30.1 | -0.3 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | 90.3 | 89.8 | 90.00 | 90.9 | +0.6 | 4.5 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | 158.6 | 158.2 | 158.56 | 158.8 | +0.3 | 7.9 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | 225.5 | 225.0 | 225.45 | 224.9 | -0.6 | 11.3 | 0.05 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | 368.6 | 368.1 | 368.39 | 368.5 | -0.1 | 18.4 | 0.02 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.01881 | 1.782 | 0.01/0.67 | 176.2 | 175.7 | 176.09 | 176.0 | -0.2 | 8.8 | 0.04 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | 104.5 | 104.0 | 104.14 | 104.0 | -0.5 | 5.2 | 0.10 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 8.0 | 7.5 | 7.95 | 7.2 | -0.8 | 2.0 | 0.42 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | -64.9 | -65.2 | -65.20 | -64.6 | +0.3 | 3.2 | 0.20 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | -122.8 | -123.3 | -123.17 | -122.5 | +0.3 | 6.1 | 0.13 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | -239.1 | -239.6 | -239.35 | -239.3 | -0.2 | 12.0 | 0.03 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | 43.6 | 43.3 | 43.28 | 43.2 | -0.4 | 2.2 | 0.19 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 9.1 | 8.6 | 8.89 | 8.6 | -0.5 | 2.0 | 0.24 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | -34.4 | -34.9 | -34.57 | -34.9 | -0.5 | 2.0 | 0.27 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | -87.0 | -87.5 | -87.29 | -86.7 | +0.3 | 4.3 | 0.18 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | -138.6 | -139.0 | -138.64 | -138.2 | +0.4 | 6.9 | 0.12 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | -245.0 | -245.5 | -245.06 | -245.1 | -0.1 | 12.2 | 0.04 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.01881 | 1.782 | 0.01/0.67 | -127.0 | -127.5 | -127.00 | -127.0 | -0.0 | 6.3 | 0.08 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.01916 | 0.7945 | 0.01/0.49 | -43.9 | -44.4 | -44.14 | -43.9 | +0.1 | 2.2 | 0.26 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03145 | 0.1366 | 0.33/0.47 | 73.4 | 72.9 | 72.99 | 74.1 | +0.8 | 3.7 | 0.35 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1245 | 0.02547 | 0.33/0.18 | 158.7 | 158.2 | 158.53 | 158.3 | -0.4 | 7.9 | 0.05 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.3238 | 0.03061 | 0.46/0.31 | 232.0 | 231.7 | 231.70 | 230.9 | -1.1 | 11.6 | 0.10 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.268 | 0.1765 | 0.01/0.94 | 390.7 | 390.2 | 390.48 | 390.5 | -0.1 | 19.5 | 0.02 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.01881 | 1.782 | 0.01/0.83 | -15.0 | -15.5 | -15.37 | -15.2 | -0.2 | 2.0 | 0.15 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.01916 | 0.7945 | 0.01/0.75 | 28.5 | 28.0 | 28.29 | 28.7 | +0.2 | 2.0 | 0.37 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03145 | 0.1366 | 0.33/0.47 | 88.6 | 88.1 | 88.20 | 89.1 | +0.6 | 4.4 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1245 | 0.02547 | 0.33/0.18 | 157.1 | 156.7 | 157.06 | 157.3 | +0.3 | 7.9 | 0.08 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.3238 | 0.03061 | 0.46/0.31 | 223.8 | 223.3 | 223.69 | 223.2 | -0.5 | 11.2 | 0.05 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.268 | 0.1765 | 0.01/0.94 | 364.0 | 363.5 | 363.81 | 363.8 | -0.2 | 18.2 | 0.02 | within | 7 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03145/0.1366 | -0.7 | 2.0 | 0.35 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.01916/0.7945 | -0.5 | 2.0 | 0.27 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03145/0.1366 | +0.4 | 2.0 | 0.34 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03145/0.1366 | +0.2 | 2.9 | 0.25 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03145/0.1366 | -0.7 | 2.0 | 0.36 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.01916/0.7945 | -0.5 | 2.0 | 0.25 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03145/0.1366 | +0.3 | 2.0 | 0.33 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03145/0.1366 | +0.3 | 2.9 | 0.27 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03145/0.1366 | -0.8 | 2.0 | 0.38 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.01916/0.7945 | -0.6 | 2.0 | 0.28 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03145/0.1366 | +0.3 | 2.0 | 0.29 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03145/0.1366 | +0.3 | 2.9 | 0.27 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03145/0.1366 | -0.8 | 2.0 | 0.42 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1245/0.02547 | +0.5 | 4.0 | 0.26 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03145/0.1366 | +0.9 | 3.8 | 0.36 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03145/0.1366 | +0.6 | 4.5 | 0.24 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03145/0.1366 | -0.8 | 2.0 | 0.42 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1245/0.02547 | +0.5 | 3.7 | 0.27 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03145/0.1366 | +0.9 | 3.9 | 0.36 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03145/0.1366 | +0.6 | 4.5 | 0.25 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03145/0.1366 | -0.8 | 2.0 | 0.42 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03145/0.1366 | -0.5 | 2.0 | 0.27 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03145/0.1366 | +0.8 | 3.7 | 0.35 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.01916/0.7945 | +0.2 | 2.0 | 0.37 |

144 points, 0 missed, 0 could not be judged, 897 transients.
