# Setup and hold at unseen points

Written by `crimp verify -lib /tmp/scorelib -seed 1225 -jobs 6 -out build/verify/score-1225.md` at commit 4381e6d (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 30a9085 (with uncommitted changes), b591419), sg13g2_crimp_typ_1p20V_25C.lib (results commit 4381e6d (with uncommitted changes), b591419), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 879 transients in 271 s with 6 workers.

The points were drawn with seed 1225. This is a score for review, not a gate.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 38.6 | 38.1 | 38.39 | 38.3 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | -11.5 | -12.0 | -11.67 | -12.0 | -0.5 | 2.0 | 0.27 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | -94.4 | -94.9 | -94.84 | -94.9 | -0.4 | 4.7 | 0.09 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4078 | 1.801 | 0.13/0.86 | 29.8 | 29.3 | 29.40 | 29.2 | -0.6 | 2.0 | 0.32 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | -19.9 | -20.4 | -20.08 | -19.9 | +0.0 | 2.0 | 0.25 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | -49.2 | -49.7 | -49.50 | -49.0 | +0.3 | 2.5 | 0.31 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | -12.4 | -12.7 | -12.69 | -12.6 | -0.3 | 2.0 | 0.14 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | -35.8 | -36.0 | -36.02 | -36.3 | -0.5 | 2.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | -98.5 | -99.0 | -98.97 | -100.1 | -1.6 | 4.9 | 0.32 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | -46.2 | -46.7 | -46.61 | -46.7 | -0.5 | 2.3 | 0.20 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | -72.9 | -73.2 | -72.92 | -72.7 | +0.2 | 3.6 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | -107.7 | -108.2 | -107.76 | -107.3 | +0.3 | 5.4 | 0.16 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 4.6 | 4.3 | 4.31 | 4.4 | -0.1 | 2.0 | 0.08 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | 64.4 | 64.1 | 64.40 | 64.7 | +0.3 | 3.2 | 0.19 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | 174.5 | 174.0 | 174.47 | 174.7 | +0.2 | 8.7 | 0.08 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4078 | 1.801 | 0.13/0.86 | 11.3 | 10.8 | 11.19 | 11.5 | +0.1 | 2.0 | 0.31 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | 69.7 | 69.2 | 69.28 | 69.0 | -0.6 | 3.5 | 0.18 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | 101.1 | 100.6 | 100.73 | 100.1 | -1.1 | 5.1 | 0.21 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | 40.6 | 40.2 | 40.25 | 40.2 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | 75.8 | 75.3 | 75.51 | 76.0 | +0.2 | 3.8 | 0.18 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | 172.7 | 172.2 | 172.59 | 173.2 | +0.5 | 8.6 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | 67.0 | 66.6 | 66.85 | 67.0 | +0.0 | 3.4 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | 100.7 | 100.2 | 100.46 | 100.2 | -0.4 | 5.0 | 0.09 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | 131.8 | 131.4 | 131.43 | 131.0 | -0.8 | 6.6 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 39.6 | 39.1 | 39.38 | 39.2 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | -10.4 | -10.9 | -10.53 | -10.9 | -0.5 | 2.0 | 0.27 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | -91.6 | -92.1 | -92.04 | -92.0 | -0.5 | 4.6 | 0.10 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4078 | 1.801 | 0.13/0.86 | 30.7 | 30.2 | 30.27 | 30.1 | -0.6 | 2.0 | 0.30 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | -18.6 | -19.1 | -18.86 | -18.7 | -0.0 | 2.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | -47.9 | -48.1 | -47.90 | -47.4 | +0.5 | 2.4 | 0.32 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | -11.1 | -11.5 | -11.44 | -11.4 | -0.2 | 2.0 | 0.12 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | -33.6 | -34.1 | -33.87 | -34.1 | -0.5 | 2.0 | 0.24 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | -92.1 | -92.4 | -92.37 | -93.7 | -1.7 | 4.6 | 0.37 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | -45.3 | -45.8 | -45.68 | -45.7 | -0.5 | 2.3 | 0.21 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | -71.5 | -72.0 | -71.76 | -71.6 | -0.1 | 3.6 | 0.11 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | -106.6 | -107.1 | -106.69 | -106.2 | +0.4 | 5.3 | 0.16 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 5.4 | 5.1 | 5.15 | 5.2 | -0.2 | 2.0 | 0.12 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | 65.4 | 65.1 | 65.36 | 65.7 | +0.3 | 3.3 | 0.20 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | 175.7 | 175.2 | 175.68 | 175.9 | +0.2 | 8.8 | 0.08 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4078 | 1.801 | 0.13/0.86 | 12.1 | 11.6 | 11.95 | 12.2 | +0.1 | 2.0 | 0.31 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | 70.5 | 70.0 | 70.06 | 69.8 | -0.7 | 3.5 | 0.20 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | 102.0 | 101.5 | 101.59 | 100.9 | -1.1 | 5.1 | 0.22 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | 41.3 | 40.9 | 40.99 | 41.0 | -0.3 | 2.1 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | 76.7 | 76.2 | 76.40 | 76.8 | +0.1 | 3.8 | 0.16 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | 174.0 | 173.5 | 173.89 | 174.5 | +0.5 | 8.7 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | 67.9 | 67.4 | 67.74 | 67.9 | +0.0 | 3.4 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | 101.7 | 101.4 | 101.46 | 101.2 | -0.5 | 5.1 | 0.11 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | 132.8 | 132.4 | 132.43 | 131.9 | -0.8 | 6.6 | 0.12 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 37.5 | 37.0 | 37.32 | 37.2 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | -13.3 | -13.8 | -13.47 | -13.9 | -0.6 | 2.0 | 0.29 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | -98.1 | -98.6 | -98.51 | -98.7 | -0.6 | 4.9 | 0.12 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4078 | 1.801 | 0.13/0.86 | 33.9 | 33.4 | 33.78 | 33.5 | -0.4 | 2.0 | 0.19 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | -18.7 | -19.2 | -18.77 | -18.6 | +0.1 | 2.0 | 0.30 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | -44.3 | -44.8 | -44.47 | -43.9 | +0.3 | 2.2 | 0.37 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | -14.9 | -15.4 | -15.28 | -15.3 | -0.4 | 2.0 | 0.19 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | -39.6 | -39.9 | -39.90 | -40.1 | -0.5 | 2.0 | 0.27 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | -109.0 | -109.5 | -109.27 | -110.0 | -1.0 | 5.4 | 0.19 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | -48.5 | -49.0 | -48.82 | -48.9 | -0.4 | 2.4 | 0.17 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | -75.5 | -76.0 | -75.57 | -75.4 | +0.1 | 3.8 | 0.16 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | -110.1 | -110.6 | -110.32 | -109.9 | +0.2 | 5.5 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 2.8 | 2.5 | 2.57 | 2.7 | -0.2 | 2.0 | 0.08 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | 62.8 | 62.3 | 62.51 | 62.8 | -0.0 | 3.1 | 0.14 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | 172.3 | 171.8 | 172.27 | 172.5 | +0.2 | 8.6 | 0.08 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4078 | 1.801 | 0.13/0.73 | 9.3 | 8.8 | 9.17 | 9.0 | -0.3 | 2.0 | 0.17 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | 67.7 | 67.2 | 67.29 | 66.9 | -0.8 | 3.4 | 0.24 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | 98.7 | 98.2 | 98.33 | 97.7 | -1.0 | 4.9 | 0.20 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | 40.0 | 39.8 | 39.81 | 39.8 | -0.2 | 2.0 | 0.11 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | 75.1 | 74.6 | 74.76 | 75.2 | +0.2 | 3.8 | 0.18 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | 171.6 | 171.1 | 171.54 | 172.2 | +0.6 | 8.6 | 0.12 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | 66.7 | 66.3 | 66.56 | 66.7 | +0.0 | 3.3 | 0.14 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | 100.7 | 100.2 | 100.55 | 100.3 | -0.4 | 5.0 | 0.08 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | 131.5 | 131.1 | 131.17 | 130.7 | -0.8 | 6.6 | 0.12 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 51.0 | 50.5 | 50.81 | 50.6 | -0.4 | 2.6 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | -17.3 | -17.8 | -17.37 | -17.6 | -0.3 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | -130.4 | -130.9 | -130.75 | -130.7 | -0.4 | 6.5 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4078 | 1.801 | 0.13/0.86 | 43.8 | 43.5 | 43.55 | 43.3 | -0.5 | 2.2 | 0.24 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | -23.0 | -23.5 | -23.07 | -22.7 | +0.2 | 2.0 | 0.36 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.181 | 2.493 | 0.56/0.98 | -69.4 | -69.9 | -69.75 | -69.6 | -0.2 | 3.5 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | -13.6 | -14.1 | -13.77 | -13.8 | -0.2 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | -43.9 | -44.4 | -44.12 | -44.6 | -0.6 | 2.2 | 0.30 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | -131.9 | -132.4 | -132.28 | -132.4 | -0.6 | 6.6 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | -63.2 | -63.7 | -63.61 | -63.6 | -0.4 | 3.2 | 0.13 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | -97.2 | -97.7 | -97.54 | -97.2 | -0.0 | 4.9 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | -153.3 | -153.8 | -153.31 | -152.6 | +0.6 | 7.7 | 0.15 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 24.3 | 23.8 | 24.10 | 24.4 | +0.2 | 2.0 | 0.33 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | 109.3 | 108.8 | 109.23 | 109.6 | +0.3 | 5.5 | 0.15 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | 251.2 | 250.7 | 251.13 | 251.0 | -0.2 | 12.6 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4078 | 1.801 | 0.13/0.73 | 18.3 | 17.8 | 18.21 | 18.3 | -0.1 | 2.0 | 0.22 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4288 | 0.8955 | 0.30/0.03 | 100.7 | 100.2 | 100.37 | 100.0 | -0.7 | 5.0 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | 151.3 | 150.8 | 151.00 | 150.0 | -1.3 | 7.6 | 0.17 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | 64.6 | 64.1 | 64.21 | 64.3 | -0.4 | 3.2 | 0.12 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | 111.8 | 111.3 | 111.57 | 112.4 | +0.6 | 5.6 | 0.19 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | 238.5 | 238.0 | 238.37 | 238.8 | +0.3 | 11.9 | 0.06 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | 101.3 | 100.8 | 101.04 | 101.2 | -0.1 | 5.1 | 0.09 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | 147.4 | 146.9 | 147.25 | 146.9 | -0.5 | 7.4 | 0.07 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | 197.3 | 197.0 | 197.07 | 196.4 | -0.9 | 9.9 | 0.09 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 52.6 | 52.1 | 52.42 | 52.2 | -0.4 | 2.6 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | -15.8 | -16.3 | -15.87 | -16.1 | -0.3 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | -127.0 | -127.5 | -127.37 | -127.3 | -0.4 | 6.3 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4078 | 1.801 | 0.13/0.86 | 45.4 | 45.1 | 45.10 | 44.8 | -0.6 | 2.3 | 0.25 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | -20.8 | -21.3 | -20.94 | -20.6 | +0.2 | 2.0 | 0.35 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.181 | 2.493 | 0.56/0.98 | -66.9 | -67.4 | -67.27 | -67.1 | -0.2 | 3.3 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | -11.2 | -11.7 | -11.33 | -11.4 | -0.2 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | -40.0 | -40.5 | -40.18 | -40.7 | -0.7 | 2.0 | 0.33 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | -121.8 | -122.3 | -122.01 | -122.2 | -0.4 | 6.1 | 0.07 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | -61.6 | -62.0 | -61.98 | -62.0 | -0.4 | 3.1 | 0.12 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | -95.1 | -95.6 | -95.40 | -95.1 | -0.0 | 4.8 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | -151.4 | -151.8 | -151.41 | -150.7 | +0.6 | 7.6 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 25.6 | 25.1 | 25.40 | 25.7 | +0.2 | 2.0 | 0.33 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | 110.8 | 110.3 | 110.78 | 111.2 | +0.3 | 5.5 | 0.15 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | 252.8 | 252.3 | 252.79 | 252.6 | -0.2 | 12.6 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4078 | 1.801 | 0.13/0.73 | 19.4 | 18.9 | 19.27 | 19.3 | -0.1 | 2.0 | 0.20 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4288 | 0.8955 | 0.30/0.03 | 101.9 | 101.4 | 101.54 | 101.1 | -0.7 | 5.1 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | 152.6 | 152.1 | 152.25 | 151.3 | -1.3 | 7.6 | 0.17 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | 65.7 | 65.2 | 65.24 | 65.3 | -0.3 | 3.3 | 0.11 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | 112.8 | 112.5 | 112.77 | 113.7 | +0.9 | 5.6 | 0.20 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | 240.0 | 239.5 | 239.86 | 240.1 | +0.1 | 12.0 | 0.05 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | 102.8 | 102.6 | 102.58 | 102.7 | -0.1 | 5.1 | 0.04 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | 148.9 | 148.4 | 148.65 | 148.3 | -0.6 | 7.4 | 0.08 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | 199.3 | 198.9 | 199.04 | 198.3 | -0.9 | 10.0 | 0.09 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 48.8 | 48.3 | 48.60 | 48.4 | -0.3 | 2.4 | 0.14 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | -19.3 | -19.8 | -19.37 | -19.6 | -0.3 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | -133.9 | -134.4 | -134.25 | -134.3 | -0.4 | 6.7 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4078 | 1.801 | 0.13/0.73 | 46.0 | 45.5 | 45.82 | 45.8 | -0.2 | 2.3 | 0.15 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4288 | 0.8955 | 0.30/0.02 | -24.0 | -24.5 | -24.11 | -23.8 | +0.2 | 2.0 | 0.36 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.181 | 2.493 | 0.56/0.98 | -65.0 | -65.3 | -65.31 | -65.1 | -0.1 | 3.3 | 0.06 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | -18.6 | -19.1 | -18.77 | -18.8 | -0.3 | 2.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | -50.8 | -51.1 | -51.08 | -51.5 | -0.7 | 2.5 | 0.27 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | -148.6 | -149.0 | -148.64 | -148.8 | -0.2 | 7.4 | 0.03 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | -67.2 | -67.7 | -67.59 | -67.6 | -0.4 | 3.4 | 0.11 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | -102.3 | -102.6 | -102.33 | -102.0 | +0.3 | 5.1 | 0.12 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | -158.0 | -158.5 | -158.09 | -157.4 | +0.5 | 7.9 | 0.13 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03585 | 0.3691 | 0.44/0.82 | 21.5 | 21.0 | 21.34 | 21.7 | +0.2 | 2.0 | 0.36 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05607 | 0.07527 | 0.96/0.45 | 106.2 | 105.8 | 106.16 | 106.5 | +0.3 | 5.3 | 0.13 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.3824 | 0.03661 | 0.93/0.46 | 248.1 | 247.6 | 247.99 | 247.8 | -0.3 | 12.4 | 0.02 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4078 | 1.801 | 0.13/0.73 | 15.6 | 15.1 | 15.43 | 15.5 | -0.0 | 2.0 | 0.23 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4288 | 0.8955 | 0.30/0.03 | 97.9 | 97.4 | 97.56 | 97.1 | -0.8 | 4.9 | 0.16 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.181 | 2.493 | 0.78/0.98 | 147.7 | 147.2 | 147.39 | 146.5 | -1.2 | 7.4 | 0.17 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03585 | 0.3691 | 0.44/0.82 | 63.8 | 63.4 | 63.40 | 63.4 | -0.4 | 3.2 | 0.12 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05607 | 0.07527 | 0.96/0.45 | 111.4 | 110.9 | 111.09 | 111.9 | +0.5 | 5.6 | 0.18 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.3824 | 0.03661 | 0.93/0.46 | 238.0 | 237.5 | 237.95 | 238.3 | +0.3 | 11.9 | 0.07 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.4078 | 1.801 | 0.13/0.86 | 100.4 | 99.9 | 100.38 | 100.5 | +0.1 | 5.0 | 0.12 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.4288 | 0.8955 | 0.30/0.02 | 146.7 | 146.2 | 146.66 | 146.3 | -0.4 | 7.3 | 0.05 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.181 | 2.493 | 0.78/0.98 | 196.7 | 196.4 | 196.47 | 195.8 | -0.9 | 9.8 | 0.09 | within | 9 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4078/1.801 | -0.6 | 2.0 | 0.32 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.3824/0.03661 | -1.6 | 4.9 | 0.32 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4078/1.801 | +0.1 | 2.0 | 0.31 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05607/0.07527 | +0.2 | 3.8 | 0.18 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.181/2.493 | +0.5 | 2.4 | 0.32 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.3824/0.03661 | -1.7 | 4.6 | 0.37 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4078/1.801 | +0.1 | 2.0 | 0.31 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03585/0.3691 | -0.3 | 2.1 | 0.16 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.181/2.493 | +0.3 | 2.2 | 0.37 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05607/0.07527 | -0.5 | 2.0 | 0.27 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4288/0.8955 | -0.8 | 3.4 | 0.24 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05607/0.07527 | +0.2 | 3.8 | 0.18 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4288/0.8955 | +0.2 | 2.0 | 0.36 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.05607/0.07527 | -0.6 | 2.2 | 0.30 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.03585/0.3691 | +0.2 | 2.0 | 0.33 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.05607/0.07527 | +0.6 | 5.6 | 0.19 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4288/0.8955 | +0.2 | 2.0 | 0.35 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.05607/0.07527 | -0.7 | 2.0 | 0.33 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.03585/0.3691 | +0.2 | 2.0 | 0.33 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05607/0.07527 | +0.9 | 5.6 | 0.20 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4288/0.8955 | +0.2 | 2.0 | 0.36 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05607/0.07527 | -0.7 | 2.5 | 0.27 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03585/0.3691 | +0.2 | 2.0 | 0.36 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05607/0.07527 | +0.5 | 5.6 | 0.18 |

144 points, 0 missed, 0 could not be judged, 879 transients.
