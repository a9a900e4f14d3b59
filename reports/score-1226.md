# Setup and hold at unseen points

Written by `crimp verify -lib libs -seed 1226 -jobs 6 -out build/verify/score-1226.md` at commit 44eaa23 (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit be616c7), sg13g2_crimp_slow_0p90V_125C.lib (results commit 08e73f6, 44eaa23 (with uncommitted changes), f85932d (with uncommitted changes)), sg13g2_crimp_typ_1p20V_25C.lib (results commit be616c7, eae9834), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 1257 transients in 387 s with 6 workers.

The points were drawn with seed 1226. This is a score for review, not a gate.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -15.3 | -15.8 | -15.46 | -15.8 | -0.5 | 2.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -15.9 | -16.4 | -16.07 | -16.3 | -0.4 | 2.0 | 0.19 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.88 | 107.7 | 107.3 | 107.48 | 107.3 | -0.3 | 5.4 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1154 | 1.024 | 0.44/0.36 | 58.4 | 57.9 | 58.05 | 57.7 | -0.7 | 2.9 | 0.24 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1641 | 0.9612 | 0.58/0.19 | 40.2 | 39.9 | 39.96 | 39.8 | -0.5 | 2.0 | 0.23 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.72 | -40.6 | -41.1 | -40.80 | -41.4 | -0.8 | 2.0 | 0.38 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -34.8 | -35.3 | -35.02 | -35.7 | -0.9 | 2.0 | 0.45 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -39.8 | -40.1 | -40.02 | -40.1 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 16.3 | 15.8 | 15.91 | 15.9 | -0.4 | 2.0 | 0.20 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | -13.3 | -13.8 | -13.71 | -13.3 | -0.0 | 2.0 | 0.22 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -27.4 | -27.8 | -27.72 | -27.4 | +0.0 | 2.0 | 0.22 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -86.8 | -87.2 | -86.82 | -87.1 | -0.3 | 4.3 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 70.4 | 70.0 | 70.41 | 70.9 | +0.4 | 3.5 | 0.24 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 68.9 | 68.6 | 68.92 | 69.2 | +0.3 | 3.4 | 0.17 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.88 | -77.6 | -78.1 | -77.92 | -77.6 | +0.0 | 3.9 | 0.13 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.36 | -22.8 | -23.1 | -23.04 | -22.7 | +0.1 | 2.0 | 0.19 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.19 | -2.3 | -2.6 | -2.53 | -2.4 | -0.1 | 2.0 | 0.10 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 94.4 | 94.1 | 94.38 | 94.6 | +0.3 | 4.7 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 78.7 | 78.2 | 78.37 | 79.5 | +0.8 | 3.9 | 0.33 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 80.0 | 79.5 | 79.66 | 80.0 | +0.1 | 4.0 | 0.15 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 0.8 | 0.3 | 0.78 | 0.8 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 34.2 | 33.7 | 34.11 | 33.9 | -0.2 | 2.0 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 49.5 | 49.0 | 49.35 | 49.1 | -0.3 | 2.5 | 0.14 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | 117.8 | 117.3 | 117.70 | 118.4 | +0.6 | 5.9 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -14.2 | -14.7 | -14.34 | -14.7 | -0.5 | 2.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -14.7 | -15.2 | -14.91 | -15.1 | -0.4 | 2.0 | 0.19 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.88 | 108.1 | 107.7 | 107.88 | 107.7 | -0.3 | 5.4 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1154 | 1.024 | 0.44/0.36 | 59.0 | 58.5 | 58.71 | 58.4 | -0.7 | 3.0 | 0.22 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1641 | 0.9612 | 0.58/0.19 | 41.0 | 40.7 | 40.73 | 40.5 | -0.5 | 2.1 | 0.24 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.72 | -39.2 | -39.7 | -39.39 | -40.0 | -0.8 | 2.0 | 0.38 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -32.5 | -33.0 | -32.70 | -33.4 | -0.9 | 2.0 | 0.45 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -37.6 | -37.9 | -37.83 | -37.9 | -0.3 | 2.0 | 0.14 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 17.1 | 16.6 | 16.71 | 16.7 | -0.4 | 2.0 | 0.21 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | -12.5 | -12.9 | -12.81 | -12.4 | +0.0 | 2.0 | 0.22 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -26.4 | -26.9 | -26.78 | -26.4 | +0.0 | 2.0 | 0.22 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -85.5 | -85.8 | -85.53 | -85.8 | -0.3 | 4.3 | 0.06 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 71.5 | 71.0 | 71.44 | 71.9 | +0.4 | 3.6 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 69.9 | 69.5 | 69.87 | 70.2 | +0.3 | 3.5 | 0.19 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.88 | -76.9 | -77.4 | -77.23 | -76.9 | +0.0 | 3.8 | 0.14 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.36 | -22.1 | -22.4 | -22.34 | -21.9 | +0.2 | 2.0 | 0.21 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.19 | -1.6 | -1.9 | -1.83 | -1.6 | -0.0 | 2.0 | 0.12 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 95.2 | 94.9 | 95.18 | 95.5 | +0.3 | 4.8 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 79.7 | 79.2 | 79.34 | 80.5 | +0.8 | 4.0 | 0.33 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 80.8 | 80.3 | 80.54 | 80.8 | -0.0 | 4.0 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 1.6 | 1.1 | 1.54 | 1.6 | -0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 35.0 | 34.6 | 34.93 | 34.8 | -0.2 | 2.0 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 50.3 | 49.8 | 50.20 | 50.0 | -0.3 | 2.5 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | 118.9 | 118.4 | 118.74 | 119.5 | +0.5 | 5.9 | 0.18 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -17.0 | -17.5 | -17.15 | -17.5 | -0.6 | 2.0 | 0.28 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -17.7 | -18.2 | -17.90 | -18.2 | -0.4 | 2.0 | 0.22 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.88 | 110.6 | 110.3 | 110.60 | 110.4 | -0.2 | 5.5 | 0.03 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1154 | 1.024 | 0.44/0.36 | 59.7 | 59.3 | 59.33 | 59.0 | -0.7 | 3.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1641 | 0.9612 | 0.58/0.19 | 41.3 | 40.8 | 41.16 | 40.9 | -0.4 | 2.1 | 0.19 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.72 | -39.9 | -40.4 | -40.02 | -40.7 | -0.8 | 2.0 | 0.39 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -38.8 | -39.1 | -39.09 | -39.7 | -0.9 | 2.0 | 0.45 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -43.6 | -44.0 | -43.96 | -44.1 | -0.5 | 2.2 | 0.21 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 14.4 | 13.9 | 14.01 | 14.0 | -0.4 | 2.0 | 0.19 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | -15.4 | -15.9 | -15.79 | -15.5 | -0.0 | 2.0 | 0.23 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -29.5 | -30.0 | -29.89 | -29.6 | -0.0 | 2.0 | 0.23 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -89.6 | -90.1 | -89.72 | -90.1 | -0.4 | 4.5 | 0.10 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 68.4 | 68.1 | 68.43 | 68.8 | +0.4 | 3.4 | 0.21 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 67.0 | 66.8 | 67.02 | 67.2 | +0.2 | 3.4 | 0.13 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | -79.6 | -79.9 | -79.62 | -79.6 | -0.0 | 4.0 | 0.06 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.36 | -24.5 | -24.8 | -24.74 | -24.5 | +0.0 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.19 | -4.0 | -4.3 | -4.25 | -4.1 | -0.1 | 2.0 | 0.08 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 92.4 | 92.1 | 92.34 | 92.7 | +0.3 | 4.6 | 0.13 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 78.0 | 77.5 | 77.68 | 78.8 | +0.8 | 3.9 | 0.33 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 79.2 | 78.7 | 78.90 | 79.2 | +0.0 | 4.0 | 0.14 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 0.5 | -0.0 | 0.38 | 0.5 | -0.0 | 2.0 | 0.24 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 34.2 | 33.7 | 33.92 | 33.7 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 49.3 | 49.0 | 49.22 | 49.0 | -0.3 | 2.5 | 0.11 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | 117.9 | 117.4 | 117.81 | 118.4 | +0.5 | 5.9 | 0.16 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -22.5 | -23.0 | -22.65 | -22.9 | -0.3 | 2.0 | 0.17 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -22.1 | -22.6 | -22.17 | -22.4 | -0.3 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.88 | 149.4 | 148.9 | 149.36 | 149.0 | -0.4 | 7.5 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1154 | 1.024 | 0.22/0.36 | 84.8 | 84.3 | 84.46 | 84.2 | -0.7 | 4.2 | 0.16 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1641 | 0.9612 | 0.79/0.19 | 61.3 | 60.9 | 60.96 | 60.8 | -0.6 | 3.1 | 0.18 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | -52.0 | -52.5 | -52.13 | -52.4 | -0.4 | 2.6 | 0.17 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -45.2 | -45.7 | -45.40 | -45.8 | -0.6 | 2.3 | 0.25 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -48.3 | -48.8 | -48.51 | -49.0 | -0.7 | 2.4 | 0.28 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 24.4 | 23.9 | 24.22 | 24.1 | -0.3 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | -12.6 | -13.1 | -12.82 | -12.7 | -0.1 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -31.2 | -31.7 | -31.40 | -31.2 | +0.0 | 2.0 | 0.26 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -116.9 | -117.4 | -117.17 | -117.5 | -0.6 | 5.8 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 118.7 | 118.2 | 118.60 | 118.4 | -0.2 | 5.9 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 114.0 | 113.5 | 114.00 | 114.4 | +0.3 | 5.7 | 0.15 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | -99.0 | -99.5 | -99.32 | -99.1 | -0.0 | 5.0 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | -24.3 | -24.8 | -24.42 | -24.4 | -0.1 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 1.5 | 1.0 | 1.33 | 1.4 | -0.1 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 137.0 | 136.5 | 136.93 | 137.3 | +0.4 | 6.8 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 118.1 | 117.6 | 117.77 | 118.5 | +0.4 | 5.9 | 0.16 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 116.0 | 115.7 | 115.98 | 116.8 | +0.8 | 5.8 | 0.18 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 8.4 | 7.9 | 8.06 | 8.3 | -0.1 | 2.0 | 0.20 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 52.5 | 52.0 | 52.16 | 52.2 | -0.3 | 2.6 | 0.12 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 72.3 | 72.0 | 72.24 | 72.2 | -0.1 | 3.6 | 0.05 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.45 | 172.3 | 171.8 | 172.08 | 172.3 | -0.0 | 8.6 | 0.06 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -21.1 | -21.6 | -21.20 | -21.4 | -0.3 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -20.6 | -21.1 | -20.65 | -20.9 | -0.3 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.88 | 150.6 | 150.1 | 150.42 | 150.1 | -0.5 | 7.5 | 0.07 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1154 | 1.024 | 0.22/0.36 | 86.2 | 85.7 | 85.87 | 85.6 | -0.6 | 4.3 | 0.15 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1641 | 0.9612 | 0.79/0.19 | 62.9 | 62.4 | 62.46 | 62.3 | -0.6 | 3.1 | 0.19 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | -49.6 | -50.1 | -49.73 | -50.0 | -0.4 | 2.5 | 0.18 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -41.3 | -41.8 | -41.48 | -41.8 | -0.4 | 2.1 | 0.22 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -44.3 | -44.8 | -44.52 | -45.0 | -0.7 | 2.2 | 0.30 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 25.8 | 25.3 | 25.63 | 25.6 | -0.3 | 2.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | -11.0 | -11.5 | -11.14 | -11.0 | -0.0 | 2.0 | 0.23 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -29.5 | -30.0 | -29.65 | -29.4 | +0.0 | 2.0 | 0.27 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -114.5 | -115.0 | -114.78 | -115.0 | -0.5 | 5.7 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 120.3 | 119.8 | 120.19 | 120.0 | -0.2 | 6.0 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 115.6 | 115.1 | 115.54 | 115.9 | +0.3 | 5.8 | 0.15 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | -98.0 | -98.5 | -98.33 | -98.1 | -0.1 | 4.9 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | -23.2 | -23.7 | -23.34 | -23.3 | -0.2 | 2.0 | 0.17 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 2.6 | 2.1 | 2.43 | 2.5 | -0.1 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 138.2 | 137.7 | 138.16 | 138.6 | +0.4 | 6.9 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 119.4 | 118.9 | 119.08 | 119.9 | +0.5 | 6.0 | 0.17 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 117.2 | 116.9 | 117.19 | 118.1 | +0.9 | 5.9 | 0.20 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 9.8 | 9.3 | 9.47 | 9.7 | -0.1 | 2.0 | 0.20 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 53.8 | 53.3 | 53.44 | 53.5 | -0.3 | 2.7 | 0.12 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 73.5 | 73.2 | 73.50 | 73.5 | -0.1 | 3.7 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.45 | 173.8 | 173.3 | 173.52 | 173.7 | -0.1 | 8.7 | 0.05 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -24.4 | -24.9 | -24.46 | -24.7 | -0.4 | 2.0 | 0.19 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -24.1 | -24.6 | -24.20 | -24.4 | -0.3 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | 151.2 | 150.7 | 151.14 | 151.0 | -0.2 | 7.6 | 0.05 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1154 | 1.024 | 0.22/0.36 | 84.5 | 84.0 | 84.11 | 83.8 | -0.7 | 4.2 | 0.17 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1641 | 0.9612 | 0.79/0.19 | 60.7 | 60.3 | 60.37 | 60.2 | -0.5 | 3.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | -53.6 | -54.1 | -53.77 | -54.0 | -0.4 | 2.7 | 0.16 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -51.9 | -52.2 | -52.18 | -52.7 | -0.8 | 2.6 | 0.31 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -55.2 | -55.6 | -55.53 | -56.0 | -0.7 | 2.8 | 0.27 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 21.0 | 20.7 | 20.74 | 20.7 | -0.4 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | -16.4 | -16.7 | -16.67 | -16.6 | -0.2 | 2.0 | 0.08 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -35.2 | -35.7 | -35.39 | -35.2 | -0.1 | 2.0 | 0.22 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -122.4 | -122.8 | -122.44 | -122.8 | -0.4 | 6.1 | 0.07 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 115.5 | 115.1 | 115.50 | 115.3 | -0.2 | 5.8 | 0.04 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 111.0 | 110.5 | 110.92 | 111.3 | +0.3 | 5.5 | 0.14 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | -101.8 | -102.1 | -101.85 | -101.6 | +0.3 | 5.1 | 0.11 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | -26.8 | -27.3 | -26.97 | -27.0 | -0.2 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | -1.1 | -1.6 | -1.26 | -1.2 | -0.1 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 134.0 | 133.5 | 134.00 | 134.4 | +0.3 | 6.7 | 0.12 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 117.8 | 117.3 | 117.51 | 118.2 | +0.3 | 5.9 | 0.14 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 115.8 | 115.3 | 115.50 | 116.2 | +0.5 | 5.8 | 0.17 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 7.7 | 7.2 | 7.29 | 7.5 | -0.2 | 2.0 | 0.17 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 52.0 | 51.5 | 51.53 | 51.6 | -0.3 | 2.6 | 0.13 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 72.0 | 71.5 | 71.64 | 71.6 | -0.4 | 3.6 | 0.12 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | 171.5 | 171.0 | 171.40 | 172.3 | +0.8 | 8.6 | 0.15 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -37.6 | -38.1 | -37.62 | -37.9 | -0.3 | 2.0 | 0.15 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -35.5 | -36.0 | -35.50 | -35.7 | -0.2 | 2.0 | 0.15 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | 388.9 | 388.4 | 388.80 | 388.4 | -0.5 | 19.4 | 0.03 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | 231.1 | 230.6 | 230.85 | 230.5 | -0.6 | 11.6 | 0.05 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 193.6 | 193.1 | 193.25 | 192.9 | -0.8 | 9.7 | 0.08 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | -8.0 | -8.5 | -8.00 | -8.7 | -0.7 | 2.0 | 0.34 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -86.7 | -87.2 | -86.72 | -86.9 | -0.2 | 4.3 | 0.07 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -89.2 | -89.7 | -89.36 | -89.2 | +0.0 | 4.5 | 0.12 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 95.0 | 94.7 | 94.70 | 94.4 | -0.6 | 4.8 | 0.13 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 19.9 | 19.4 | 19.83 | 19.5 | -0.4 | 2.0 | 0.21 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -7.0 | -7.5 | -6.98 | -7.2 | -0.3 | 2.0 | 0.13 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -168.3 | -168.8 | -168.68 | -168.8 | -0.5 | 8.4 | 0.06 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 334.1 | 333.6 | 334.06 | 334.2 | +0.1 | 16.7 | 0.04 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 329.4 | 328.9 | 329.43 | 329.5 | +0.0 | 16.5 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | -202.5 | -203.0 | -202.52 | -202.0 | +0.5 | 10.1 | 0.10 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | -13.6 | -14.1 | -13.68 | -13.2 | +0.4 | 2.0 | 0.46 | within | 5 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 27.1 | 26.6 | 27.02 | 27.6 | +0.5 | 2.0 | 0.52 | within | 5 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 248.7 | 248.2 | 248.63 | 249.5 | +0.8 | 12.4 | 0.11 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 366.9 | 366.4 | 366.93 | 367.3 | +0.3 | 18.3 | 0.05 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 359.1 | 358.6 | 359.08 | 359.3 | +0.2 | 18.0 | 0.04 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 80.3 | 80.0 | 79.98 | 80.4 | +0.2 | 4.0 | 0.12 | within | 5 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 178.3 | 177.8 | 177.94 | 178.6 | +0.3 | 8.9 | 0.09 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 207.1 | 206.8 | 207.07 | 207.6 | +0.5 | 10.4 | 0.07 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | 382.9 | 382.4 | 382.78 | 384.4 | +1.5 | 19.1 | 0.10 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -35.1 | -35.6 | -35.16 | -35.4 | -0.3 | 2.0 | 0.14 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -33.0 | -33.5 | -33.06 | -33.2 | -0.2 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | 392.9 | 392.4 | 392.78 | 392.4 | -0.5 | 19.6 | 0.03 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | 234.6 | 234.1 | 234.28 | 234.0 | -0.6 | 11.7 | 0.05 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 197.0 | 196.5 | 196.65 | 196.2 | -0.8 | 9.9 | 0.08 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | -4.3 | -4.8 | -4.38 | -5.0 | -0.7 | 2.0 | 0.34 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -68.7 | -69.2 | -68.68 | -68.8 | -0.1 | 3.4 | 0.12 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -69.8 | -70.3 | -70.30 | -70.2 | -0.4 | 3.5 | 0.11 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 101.6 | 101.2 | 101.29 | 101.0 | -0.6 | 5.1 | 0.11 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 29.3 | 28.8 | 29.29 | 29.0 | -0.3 | 2.0 | 0.15 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 2.9 | 2.4 | 2.87 | 2.7 | -0.2 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | -155.5 | -156.0 | -156.02 | -155.1 | +0.5 | 7.8 | 0.12 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 337.4 | 336.9 | 337.39 | 337.6 | +0.1 | 16.9 | 0.04 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 332.8 | 332.3 | 332.71 | 332.8 | +0.0 | 16.6 | 0.03 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | -200.2 | -200.6 | -200.17 | -199.6 | +0.5 | 10.0 | 0.10 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | -10.9 | -11.4 | -10.99 | -10.5 | +0.4 | 2.0 | 0.46 | within | 5 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 29.8 | 29.3 | 29.76 | 30.4 | +0.5 | 2.0 | 0.52 | within | 5 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 251.6 | 251.1 | 251.53 | 252.4 | +0.8 | 12.6 | 0.11 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 370.6 | 370.1 | 370.54 | 370.9 | +0.3 | 18.5 | 0.05 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 362.6 | 362.1 | 362.60 | 362.8 | +0.2 | 18.1 | 0.04 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 83.9 | 83.5 | 83.57 | 84.0 | +0.1 | 4.2 | 0.11 | within | 5 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 181.1 | 180.6 | 180.82 | 181.5 | +0.4 | 9.1 | 0.09 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 209.9 | 209.6 | 209.90 | 210.4 | +0.5 | 10.5 | 0.07 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | 385.6 | 385.1 | 385.50 | 387.1 | +1.5 | 19.3 | 0.10 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | -40.0 | -40.5 | -40.05 | -40.3 | -0.3 | 2.0 | 0.16 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | -38.0 | -38.5 | -38.05 | -38.2 | -0.2 | 2.0 | 0.14 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | 383.9 | 383.4 | 383.83 | 383.4 | -0.5 | 19.2 | 0.02 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | 225.9 | 225.4 | 225.60 | 225.3 | -0.6 | 11.3 | 0.06 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 188.5 | 188.0 | 188.06 | 187.7 | -0.8 | 9.4 | 0.08 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | -13.4 | -13.9 | -13.46 | -14.1 | -0.7 | 2.0 | 0.35 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | -116.9 | -117.4 | -117.31 | -117.5 | -0.6 | 5.8 | 0.11 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | -118.2 | -118.7 | -118.70 | -118.7 | -0.5 | 5.9 | 0.09 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 81.0 | 80.5 | 80.95 | 80.5 | -0.4 | 4.0 | 0.10 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 1.5 | 1.0 | 1.51 | 1.0 | -0.6 | 2.0 | 0.29 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | -25.9 | -26.4 | -25.98 | -26.3 | -0.4 | 2.0 | 0.20 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.5137 | 0.7863 | 0.98/0.45 | -191.3 | -191.8 | -191.68 | -191.9 | -0.5 | 9.6 | 0.06 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.04337 | 0.04356 | 0.64/0.64 | 328.1 | 327.6 | 327.88 | 328.0 | -0.1 | 16.4 | 0.03 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.06833 | 0.07641 | 0.28/0.48 | 323.4 | 322.9 | 323.23 | 323.3 | -0.2 | 16.2 | 0.02 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.08302 | 1.81 | 0.65/0.76 | -207.8 | -208.3 | -207.80 | -207.3 | +0.5 | 10.4 | 0.10 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1154 | 1.024 | 0.22/0.72 | -19.4 | -19.9 | -19.49 | -19.0 | +0.4 | 2.0 | 0.46 | within | 5 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1641 | 0.9612 | 0.79/0.38 | 21.2 | 20.7 | 21.16 | 21.7 | +0.5 | 2.0 | 0.51 | within | 5 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.5137 | 0.7863 | 0.98/0.45 | 242.5 | 242.0 | 242.43 | 243.3 | +0.8 | 12.1 | 0.11 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.04337 | 0.04356 | 0.64/0.64 | 365.7 | 365.2 | 365.70 | 366.0 | +0.3 | 18.3 | 0.05 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.06833 | 0.07641 | 0.28/0.48 | 357.8 | 357.3 | 357.79 | 358.0 | +0.2 | 17.9 | 0.04 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.08302 | 1.81 | 0.65/0.88 | 76.4 | 75.9 | 76.18 | 76.7 | +0.3 | 3.8 | 0.21 | within | 5 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1154 | 1.024 | 0.22/0.36 | 174.8 | 174.3 | 174.47 | 175.2 | +0.4 | 8.7 | 0.10 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1641 | 0.9612 | 0.79/0.19 | 204.0 | 203.5 | 203.69 | 204.2 | +0.2 | 10.2 | 0.07 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.5137 | 0.7863 | 0.98/0.72 | 379.7 | 379.2 | 379.59 | 381.2 | +1.5 | 19.0 | 0.11 | within | 7 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5137/0.7863 | -0.8 | 2.0 | 0.38 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.04337/0.04356 | -0.9 | 2.0 | 0.45 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.04337/0.04356 | +0.4 | 3.5 | 0.24 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.04337/0.04356 | +0.8 | 3.9 | 0.33 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5137/0.7863 | -0.8 | 2.0 | 0.38 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.04337/0.04356 | -0.9 | 2.0 | 0.45 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.04337/0.04356 | +0.4 | 3.6 | 0.25 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.04337/0.04356 | +0.8 | 4.0 | 0.33 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5137/0.7863 | -0.8 | 2.0 | 0.39 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.04337/0.04356 | -0.9 | 2.0 | 0.45 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.04337/0.04356 | +0.4 | 3.4 | 0.21 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.04337/0.04356 | +0.8 | 3.9 | 0.33 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1641/0.9612 | -0.6 | 3.1 | 0.18 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.06833/0.07641 | -0.7 | 2.4 | 0.28 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1641/0.9612 | -0.1 | 2.0 | 0.21 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.08302/1.81 | -0.1 | 2.0 | 0.20 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1641/0.9612 | -0.6 | 3.1 | 0.19 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.06833/0.07641 | -0.7 | 2.2 | 0.30 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1641/0.9612 | -0.1 | 2.0 | 0.21 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.06833/0.07641 | +0.9 | 5.9 | 0.20 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.04337/0.04356 | -0.4 | 2.0 | 0.19 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.04337/0.04356 | -0.8 | 2.6 | 0.31 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1641/0.9612 | -0.1 | 2.0 | 0.21 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.06833/0.07641 | +0.5 | 5.8 | 0.17 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5137/0.7863 | -0.7 | 2.0 | 0.34 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1154/1.024 | -0.4 | 2.0 | 0.21 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1641/0.9612 | +0.5 | 2.0 | 0.52 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.08302/1.81 | +0.2 | 4.0 | 0.12 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5137/0.7863 | -0.7 | 2.0 | 0.34 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1641/0.9612 | -0.2 | 2.0 | 0.16 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1641/0.9612 | +0.5 | 2.0 | 0.52 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.08302/1.81 | +0.1 | 4.2 | 0.11 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5137/0.7863 | -0.7 | 2.0 | 0.35 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1154/1.024 | -0.6 | 2.0 | 0.29 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1641/0.9612 | +0.5 | 2.0 | 0.51 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.08302/1.81 | +0.3 | 3.8 | 0.21 |

216 points, 0 missed, 0 could not be judged, 1257 transients.
