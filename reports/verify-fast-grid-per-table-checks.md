# Setup and hold at unseen points

Written by `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit e37d434 (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 30a9085 (with uncommitted changes), b591419), with points from build/newlibs/verify-points.toml. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 216 transients in 209 s with 2 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.60969 | 1.263 | 0.50/0.00 | -28.7 | -29.0 | -28.92 | -28.5 | +0.2 | 2.0 | 0.25 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | -127.7 | -128.2 | -128.05 | -127.7 | -0.1 | 6.4 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | -152.8 | -153.3 | -152.90 | -152.2 | +0.6 | 7.6 | 0.14 | within | 10 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | -128.4 | -128.9 | -128.44 | -126.2 | +2.2 | 6.4 | 0.41 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | -173.6 | -174.1 | -173.63 | -173.0 | +0.6 | 8.7 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.60969 | 2.5074 | 0.50/1.00 | 18.1 | 17.6 | 17.95 | 17.4 | -0.7 | 2.0 | 0.33 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | 216.5 | 216.0 | 216.38 | 216.7 | +0.2 | 10.8 | 0.06 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | 216.9 | 216.4 | 216.78 | 216.2 | -0.7 | 10.8 | 0.07 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | 198.4 | 197.9 | 198.36 | 197.4 | -1.1 | 9.9 | 0.11 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | 206.3 | 206.0 | 206.02 | 205.6 | -0.6 | 10.3 | 0.06 | within | 9 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.60969 | 1.263 | 0.50/0.00 | -27.4 | -27.7 | -27.69 | -27.2 | +0.2 | 2.0 | 0.25 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | -124.4 | -124.9 | -124.84 | -124.5 | -0.0 | 6.2 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | -150.1 | -150.6 | -150.32 | -149.7 | +0.5 | 7.5 | 0.13 | within | 9 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | -123.0 | -123.5 | -123.29 | -120.9 | +2.2 | 6.2 | 0.43 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | -172.3 | -172.8 | -172.28 | -171.7 | +0.6 | 8.6 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.60969 | 2.5074 | 0.50/1.00 | 18.9 | 18.4 | 18.73 | 18.2 | -0.7 | 2.0 | 0.35 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | 217.6 | 217.1 | 217.46 | 217.8 | +0.2 | 10.9 | 0.06 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | 217.9 | 217.4 | 217.74 | 217.1 | -0.8 | 10.9 | 0.07 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | 199.9 | 199.4 | 199.84 | 199.0 | -0.9 | 10.0 | 0.09 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | 207.7 | 207.4 | 207.46 | 207.1 | -0.6 | 10.4 | 0.06 | within | 9 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.60969 | 1.263 | 0.50/0.00 | -25.7 | -26.2 | -25.83 | -25.4 | +0.4 | 2.0 | 0.43 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | -131.9 | -132.4 | -132.28 | -132.2 | -0.3 | 6.6 | 0.04 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | -149.5 | -150.0 | -149.66 | -148.9 | +0.6 | 7.5 | 0.14 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | -136.7 | -137.2 | -136.71 | -135.0 | +1.6 | 6.8 | 0.31 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | -176.7 | -177.2 | -176.89 | -176.3 | +0.4 | 8.8 | 0.10 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.60969 | 2.5074 | 0.50/1.00 | 16.0 | 15.5 | 15.81 | 15.3 | -0.6 | 2.0 | 0.31 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | 214.3 | 213.8 | 214.17 | 214.4 | +0.1 | 10.7 | 0.05 | within | 10 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | 214.3 | 213.8 | 214.04 | 213.5 | -0.8 | 10.7 | 0.07 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | 196.9 | 196.4 | 196.85 | 195.8 | -1.1 | 9.8 | 0.11 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | 206.4 | 206.0 | 206.09 | 205.7 | -0.6 | 10.3 | 0.06 | within | 9 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.60969/1.263 | +0.2 | 2.0 | 0.25 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/0.1392 | +2.2 | 6.4 | 0.41 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.60969/2.5074 | -0.7 | 2.0 | 0.33 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302/0.1392 | -1.1 | 9.9 | 0.11 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.60969/1.263 | +0.2 | 2.0 | 0.25 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/0.1392 | +2.2 | 6.2 | 0.43 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.60969/2.5074 | -0.7 | 2.0 | 0.35 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302/0.1392 | -0.9 | 10.0 | 0.09 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.60969/1.263 | +0.4 | 2.0 | 0.43 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302/0.1392 | +1.6 | 6.8 | 0.31 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.60969/2.5074 | -0.6 | 2.0 | 0.31 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302/0.1392 | -1.1 | 9.8 | 0.11 |

30 points, 0 missed, 0 could not be judged, 216 transients.
