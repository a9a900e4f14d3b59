# Setup and hold at unseen points

Written by `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit 4381e6d (with uncommitted changes) from sg13g2_crimp_typ_1p20V_25C.lib (results commit 4381e6d (with uncommitted changes), b591419), with points from build/newlibs/verify-points.toml. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 220 transients in 275 s with 2 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.60969 | 1.263 | 0.50/0.00 | -36.5 | -37.0 | -36.59 | -35.9 | +0.6 | 2.0 | 0.54 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | -178.2 | -178.7 | -178.57 | -178.1 | +0.1 | 8.9 | 0.07 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | -214.9 | -215.4 | -214.89 | -213.9 | +1.0 | 10.7 | 0.14 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | -170.1 | -170.6 | -170.35 | -167.2 | +2.9 | 8.5 | 0.40 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | -248.0 | -248.5 | -248.16 | -247.4 | +0.6 | 12.4 | 0.09 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186 | 0.60969 | 0.00/0.50 | -19.4 | -19.9 | -19.60 | -19.1 | +0.4 | 2.0 | 0.43 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | 317.0 | 316.7 | 316.71 | 317.2 | +0.3 | 15.8 | 0.03 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | 320.0 | 319.5 | 319.83 | 319.0 | -1.0 | 16.0 | 0.06 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186 | 0.60969 | 0.00/0.50 | 40.3 | 39.8 | 40.06 | 40.0 | -0.2 | 2.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | 281.7 | 281.2 | 281.53 | 279.9 | -1.8 | 14.1 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | 307.3 | 306.8 | 307.26 | 306.8 | -0.5 | 15.4 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.60969 | 1.263 | 0.50/0.00 | -34.3 | -34.8 | -34.41 | -33.7 | +0.6 | 2.0 | 0.53 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | -173.9 | -174.4 | -174.22 | -173.6 | +0.2 | 8.7 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | -211.1 | -211.6 | -211.14 | -210.1 | +1.0 | 10.6 | 0.14 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | -158.0 | -158.3 | -158.32 | -156.3 | +1.7 | 7.9 | 0.26 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | -245.7 | -246.2 | -245.74 | -245.0 | +0.7 | 12.3 | 0.10 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.60969 | 2.5074 | 0.50/1.00 | 31.7 | 31.2 | 31.57 | 30.8 | -0.9 | 2.0 | 0.45 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | 318.6 | 318.3 | 318.31 | 318.9 | +0.3 | 15.9 | 0.04 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | 321.5 | 321.0 | 321.25 | 320.4 | -1.0 | 16.1 | 0.07 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186 | 0.60969 | 0.00/0.50 | 41.4 | 41.2 | 41.18 | 41.2 | -0.2 | 2.1 | 0.12 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | 283.4 | 282.9 | 283.25 | 281.6 | -1.8 | 14.2 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | 309.8 | 309.3 | 309.78 | 309.3 | -0.5 | 15.5 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.60969 | 1.5741 | 0.50/0.00 | -14.8 | -15.3 | -14.91 | -14.2 | +0.6 | 2.0 | 0.55 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | -183.7 | -184.2 | -184.06 | -183.6 | +0.1 | 9.2 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | -211.6 | -212.1 | -211.69 | -210.7 | +0.9 | 10.6 | 0.13 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | -187.1 | -187.6 | -187.18 | -184.6 | +2.5 | 9.4 | 0.32 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | -254.2 | -254.7 | -254.27 | -253.5 | +0.7 | 12.7 | 0.10 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.60969 | 2.5074 | 0.50/1.00 | 27.5 | 27.0 | 27.40 | 26.6 | -0.9 | 2.0 | 0.44 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.79635 | 0.1392 | 0.50/0.50 | 313.6 | 313.1 | 313.45 | 313.9 | +0.3 | 15.7 | 0.05 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.1963 | 2.1963 | 0.50/0.50 | 315.9 | 315.4 | 315.72 | 314.9 | -1.1 | 15.8 | 0.07 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 0.1392 | 0.50/0.50 | 280.3 | 279.8 | 280.15 | 278.7 | -1.6 | 14.0 | 0.11 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.1963 | 2.1963 | 0.50/0.50 | 307.2 | 306.7 | 307.02 | 306.7 | -0.5 | 15.4 | 0.03 | within | 9 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.60969/1.263 | +0.6 | 2.0 | 0.54 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/0.1392 | +2.9 | 8.5 | 0.40 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186/0.60969 | +0.4 | 2.0 | 0.43 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.60969 | -0.2 | 2.0 | 0.13 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.60969/1.263 | +0.6 | 2.0 | 0.53 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/0.1392 | +1.7 | 7.9 | 0.26 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.60969/2.5074 | -0.9 | 2.0 | 0.45 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302/0.1392 | -1.8 | 14.2 | 0.13 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.60969/1.5741 | +0.6 | 2.0 | 0.55 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302/0.1392 | +2.5 | 9.4 | 0.32 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.60969/2.5074 | -0.9 | 2.0 | 0.44 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302/0.1392 | -1.6 | 14.0 | 0.11 |

32 points, 0 missed, 0 could not be judged, 220 transients.
