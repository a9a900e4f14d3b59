# Setup and hold at unseen points

Written by `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit 4381e6d (with uncommitted changes) from sg13g2_crimp_typ_1p20V_25C.lib (results commit 4381e6d (with uncommitted changes), b591419), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 483 transients in 462 s with 2 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 192.3 | 192.0 | 192.28 | 191.7 | -0.6 | 9.6 | 0.06 | within | 9 |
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
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 556.5 | 556.0 | 556.31 | 555.8 | -0.6 | 27.8 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -23.9 | -24.2 | -23.91 | -23.6 | +0.3 | 2.0 | 0.29 | within | 6 |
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
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 561.0 | 560.5 | 561.00 | 560.3 | -0.7 | 28.1 | 0.03 | within | 13 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -22.5 | -22.8 | -22.48 | -22.2 | +0.2 | 2.0 | 0.27 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 119.3 | 118.8 | 118.99 | 119.7 | +0.4 | 6.0 | 0.15 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 117.2 | 116.8 | 117.22 | 117.3 | +0.1 | 5.9 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 299.5 | 299.0 | 299.36 | 298.4 | -1.1 | 15.0 | 0.08 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 295.8 | 295.3 | 295.44 | 295.3 | -0.5 | 14.8 | 0.03 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 510.3 | 509.8 | 510.04 | 509.8 | -0.5 | 25.5 | 0.02 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | 195.0 | 194.5 | 194.82 | 194.2 | -0.8 | 9.8 | 0.09 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | -25.0 | -25.5 | -25.10 | -25.3 | -0.2 | 2.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | -7.3 | -7.8 | -7.42 | -7.6 | -0.3 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | -182.7 | -183.2 | -182.98 | -182.5 | +0.1 | 9.1 | 0.07 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | -192.6 | -193.0 | -192.64 | -192.6 | +0.0 | 9.6 | 0.04 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | -297.4 | -297.9 | -297.78 | -298.2 | -0.8 | 14.9 | 0.05 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | 51.0 | 50.5 | 50.53 | 50.3 | -0.6 | 2.5 | 0.24 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | -53.0 | -53.4 | -53.32 | -53.7 | -0.7 | 2.7 | 0.25 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | -68.1 | -68.6 | -68.54 | -68.6 | -0.5 | 3.4 | 0.13 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | -198.8 | -199.3 | -198.83 | -196.9 | +1.8 | 9.9 | 0.23 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | -239.5 | -240.0 | -239.48 | -239.4 | +0.0 | 12.0 | 0.04 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | -282.9 | -283.4 | -283.22 | -283.2 | -0.3 | 14.1 | 0.02 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.03 | 2.2 | 0.29/0.51 | -148.0 | -148.5 | -148.06 | -147.3 | +0.7 | 7.4 | 0.16 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.05 | 0.05 | 0.81/0.81 | 115.3 | 114.8 | 115.26 | 115.1 | -0.2 | 5.8 | 0.04 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.18 | 0.38 | 0.98/0.91 | 80.7 | 80.2 | 80.35 | 80.5 | -0.2 | 4.0 | 0.08 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.8 | 0.15 | 0.52/0.63 | 311.2 | 310.7 | 311.05 | 311.4 | +0.2 | 15.6 | 0.04 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.9 | 1.9 | 0.02/0.02 | 295.4 | 294.9 | 295.12 | 295.0 | -0.3 | 14.8 | 0.02 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 2.0 | 0.03 | 0.18/0.29 | 548.9 | 548.5 | 548.50 | 547.8 | -1.2 | 27.4 | 0.04 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.03 | 2.2 | 0.29/0.51 | -24.4 | -24.9 | -24.70 | -24.4 | -0.0 | 2.0 | 0.23 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.05 | 0.05 | 0.81/0.81 | 117.7 | 117.2 | 117.38 | 117.9 | +0.3 | 5.9 | 0.13 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.18 | 0.38 | 0.98/0.91 | 115.3 | 115.1 | 115.34 | 115.4 | +0.0 | 5.8 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.8 | 0.15 | 0.76/0.63 | 296.1 | 295.6 | 295.99 | 295.3 | -0.9 | 14.8 | 0.06 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.9 | 1.9 | 0.02/0.02 | 293.3 | 292.8 | 292.83 | 292.8 | -0.5 | 14.7 | 0.03 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 2.0 | 0.03 | 0.18/0.29 | 503.5 | 503.0 | 503.25 | 502.5 | -0.9 | 25.2 | 0.04 | within | 7 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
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

72 points, 0 missed, 0 could not be judged, 483 transients.
