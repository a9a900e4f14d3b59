# Setup and hold at unseen points

Written by `crimp verify -lib libs -seed 1227 -jobs 6 -out build/verify/score-1227.md` at commit 44eaa23 (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit be616c7), sg13g2_crimp_slow_0p90V_125C.lib (results commit 08e73f6, 44eaa23 (with uncommitted changes), f85932d (with uncommitted changes)), sg13g2_crimp_typ_1p20V_25C.lib (results commit be616c7, eae9834), with points from the specification. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 1400 transients in 492 s with 6 workers.

The points were drawn with seed 1227. This is a score for review, not a gate.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 20.9 | 20.4 | 20.67 | 20.5 | -0.4 | 2.0 | 0.20 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1302 | 2.133 | 0.79/0.40 | 106.2 | 105.9 | 105.95 | 105.6 | -0.7 | 5.3 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -97.5 | -98.0 | -97.98 | -97.8 | -0.3 | 4.9 | 0.06 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | -89.4 | -89.9 | -89.84 | -89.5 | -0.1 | 4.5 | 0.09 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | -91.5 | -92.0 | -91.94 | -91.8 | -0.3 | 4.6 | 0.05 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.08 | -50.7 | -51.2 | -51.15 | -51.0 | -0.3 | 2.5 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | -19.6 | -19.9 | -19.91 | -19.9 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 10.2 | 9.7 | 9.79 | 10.3 | +0.1 | 2.0 | 0.30 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -108.2 | -108.7 | -108.65 | -108.6 | -0.4 | 5.4 | 0.07 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | -113.9 | -114.4 | -113.96 | -113.0 | +1.0 | 5.7 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | -117.3 | -117.8 | -117.31 | -115.9 | +1.3 | 5.9 | 0.31 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | -99.8 | -100.3 | -99.85 | -98.9 | +0.8 | 5.0 | 0.27 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 26.5 | 26.1 | 26.18 | 26.4 | -0.1 | 2.0 | 0.12 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | -76.1 | -76.6 | -76.41 | -76.2 | -0.1 | 3.8 | 0.11 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 176.0 | 175.5 | 176.00 | 175.8 | -0.2 | 8.8 | 0.03 | within | 10 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 160.3 | 159.8 | 160.22 | 159.8 | -0.6 | 8.0 | 0.07 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 161.9 | 161.4 | 161.81 | 161.7 | -0.2 | 8.1 | 0.03 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.08 | 104.3 | 103.8 | 104.00 | 103.9 | -0.4 | 5.2 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 51.8 | 51.3 | 51.37 | 51.5 | -0.3 | 2.6 | 0.12 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 6.6 | 6.1 | 6.54 | 6.1 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 175.1 | 174.6 | 175.04 | 174.6 | -0.5 | 8.8 | 0.05 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 164.0 | 163.5 | 163.95 | 162.9 | -1.1 | 8.2 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 165.8 | 165.3 | 165.67 | 164.4 | -1.4 | 8.3 | 0.17 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 127.8 | 127.4 | 127.38 | 126.6 | -1.2 | 6.4 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 21.9 | 21.4 | 21.76 | 21.5 | -0.4 | 2.0 | 0.21 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1302 | 2.133 | 0.79/0.40 | 106.7 | 106.3 | 106.35 | 106.0 | -0.7 | 5.3 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -94.9 | -95.4 | -95.35 | -95.2 | -0.3 | 4.7 | 0.06 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | -87.1 | -87.6 | -87.59 | -87.2 | -0.1 | 4.4 | 0.09 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | -89.3 | -89.8 | -89.71 | -89.5 | -0.2 | 4.5 | 0.06 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.08 | -49.3 | -49.8 | -49.72 | -49.6 | -0.3 | 2.5 | 0.12 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | -18.1 | -18.4 | -18.38 | -18.4 | -0.3 | 2.0 | 0.15 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 11.0 | 10.5 | 10.60 | 11.1 | +0.1 | 2.0 | 0.29 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -102.8 | -103.3 | -103.16 | -103.1 | -0.4 | 5.1 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | -111.5 | -111.8 | -111.47 | -110.5 | +1.0 | 5.6 | 0.24 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | -115.0 | -115.4 | -115.00 | -113.6 | +1.4 | 5.7 | 0.32 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | -98.6 | -99.1 | -98.68 | -97.8 | +0.8 | 4.9 | 0.27 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 27.4 | 27.0 | 27.08 | 27.2 | -0.1 | 2.0 | 0.10 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | -75.4 | -75.9 | -75.72 | -75.5 | -0.1 | 3.8 | 0.11 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 177.1 | 176.6 | 177.04 | 176.9 | -0.2 | 8.9 | 0.03 | within | 10 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 161.3 | 160.8 | 161.17 | 160.7 | -0.6 | 8.1 | 0.08 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 162.9 | 162.4 | 162.75 | 162.6 | -0.3 | 8.1 | 0.04 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.08 | 105.1 | 104.6 | 104.82 | 104.7 | -0.4 | 5.3 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 52.5 | 52.0 | 52.11 | 52.3 | -0.2 | 2.6 | 0.11 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 7.4 | 6.9 | 7.28 | 6.9 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 176.5 | 176.0 | 176.38 | 176.2 | -0.3 | 8.8 | 0.03 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 165.2 | 164.7 | 165.16 | 164.1 | -1.2 | 8.3 | 0.14 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 167.0 | 166.5 | 166.88 | 165.5 | -1.5 | 8.3 | 0.18 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 128.9 | 128.5 | 128.51 | 127.7 | -1.2 | 6.4 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 19.3 | 18.8 | 19.10 | 18.9 | -0.4 | 2.0 | 0.21 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1302 | 2.133 | 0.79/0.40 | 110.1 | 109.6 | 109.83 | 109.5 | -0.7 | 5.5 | 0.12 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -101.3 | -101.8 | -101.73 | -101.7 | -0.3 | 5.1 | 0.07 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | -92.0 | -92.5 | -92.40 | -92.1 | -0.1 | 4.6 | 0.08 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | -93.7 | -94.2 | -94.12 | -94.0 | -0.3 | 4.7 | 0.07 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.08 | -47.6 | -48.1 | -47.75 | -47.7 | -0.1 | 2.4 | 0.17 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | -22.6 | -23.0 | -22.91 | -23.0 | -0.4 | 2.0 | 0.21 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 8.2 | 7.7 | 7.89 | 8.4 | +0.1 | 2.0 | 0.32 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -116.9 | -117.4 | -116.99 | -117.0 | -0.0 | 5.8 | 0.08 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | -118.7 | -119.2 | -118.80 | -117.9 | +0.8 | 5.9 | 0.22 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | -121.8 | -122.3 | -121.88 | -120.6 | +1.2 | 6.1 | 0.28 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | -102.5 | -103.0 | -102.62 | -101.7 | +0.7 | 5.1 | 0.24 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 24.6 | 24.3 | 24.36 | 24.5 | -0.1 | 2.0 | 0.09 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | -78.1 | -78.3 | -78.11 | -77.9 | +0.2 | 3.9 | 0.12 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 174.2 | 173.7 | 173.93 | 173.8 | -0.4 | 8.7 | 0.05 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 158.2 | 157.7 | 158.14 | 157.7 | -0.5 | 7.9 | 0.06 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 159.8 | 159.3 | 159.70 | 159.5 | -0.3 | 8.0 | 0.03 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | 102.0 | 101.5 | 101.76 | 101.5 | -0.5 | 5.1 | 0.10 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 51.1 | 50.7 | 50.75 | 51.0 | -0.1 | 2.6 | 0.12 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 6.2 | 5.7 | 6.12 | 5.7 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 173.8 | 173.3 | 173.70 | 173.5 | -0.3 | 8.7 | 0.03 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 163.1 | 162.6 | 163.02 | 162.0 | -1.0 | 8.2 | 0.12 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 164.9 | 164.4 | 164.89 | 163.7 | -1.3 | 8.2 | 0.15 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 127.9 | 127.5 | 127.48 | 126.7 | -1.2 | 6.4 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 25.3 | 24.8 | 25.22 | 25.0 | -0.4 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | 148.6 | 148.3 | 148.35 | 148.2 | -0.4 | 7.4 | 0.05 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -135.7 | -136.2 | -136.04 | -135.6 | +0.0 | 6.8 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | -122.3 | -122.8 | -122.70 | -122.2 | +0.1 | 6.1 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | -124.8 | -125.3 | -125.25 | -125.0 | -0.2 | 6.2 | 0.05 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.08 | -67.6 | -68.0 | -67.99 | -67.8 | -0.2 | 3.4 | 0.06 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | -23.2 | -23.7 | -23.31 | -23.4 | -0.3 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 17.0 | 16.5 | 16.81 | 17.0 | -0.0 | 2.0 | 0.24 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -141.0 | -141.5 | -141.34 | -141.5 | -0.5 | 7.0 | 0.07 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | -152.6 | -153.0 | -152.60 | -151.1 | +1.5 | 7.6 | 0.26 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | -158.1 | -158.6 | -158.13 | -156.0 | +2.1 | 7.9 | 0.33 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | -139.1 | -139.5 | -139.08 | -137.7 | +1.4 | 7.0 | 0.26 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 56.6 | 56.2 | 56.28 | 56.8 | +0.1 | 2.8 | 0.19 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | -99.8 | -100.3 | -100.07 | -99.6 | +0.2 | 5.0 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 256.5 | 256.0 | 256.31 | 256.0 | -0.4 | 12.8 | 0.03 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 233.2 | 232.7 | 233.01 | 232.5 | -0.7 | 11.7 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 235.7 | 235.2 | 235.52 | 235.4 | -0.3 | 11.8 | 0.02 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | 152.4 | 152.0 | 152.38 | 152.1 | -0.3 | 7.6 | 0.05 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 79.7 | 79.2 | 79.31 | 79.6 | -0.1 | 4.0 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 14.5 | 14.0 | 14.26 | 14.2 | -0.3 | 2.0 | 0.15 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 244.8 | 244.3 | 244.71 | 244.6 | -0.2 | 12.2 | 0.02 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 233.6 | 233.1 | 233.46 | 231.9 | -1.6 | 11.7 | 0.14 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 237.5 | 237.0 | 237.35 | 235.5 | -2.0 | 11.9 | 0.17 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 190.2 | 189.8 | 189.83 | 188.5 | -1.7 | 9.5 | 0.18 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 26.9 | 26.4 | 26.80 | 26.5 | -0.4 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | 149.8 | 149.3 | 149.36 | 149.3 | -0.5 | 7.5 | 0.07 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -132.3 | -132.8 | -132.66 | -132.2 | +0.0 | 6.6 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | -119.2 | -119.7 | -119.60 | -119.1 | +0.1 | 6.0 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | -121.7 | -122.2 | -122.07 | -121.9 | -0.2 | 6.1 | 0.05 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.08 | -65.2 | -65.6 | -65.54 | -65.4 | -0.2 | 3.3 | 0.07 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | -20.2 | -20.7 | -20.32 | -20.4 | -0.3 | 2.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 18.4 | 17.9 | 18.21 | 18.4 | -0.0 | 2.0 | 0.25 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -129.7 | -130.2 | -129.94 | -130.4 | -0.7 | 6.5 | 0.11 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | -147.8 | -148.2 | -147.78 | -146.1 | +1.6 | 7.4 | 0.27 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | -153.8 | -154.2 | -153.76 | -151.5 | +2.3 | 7.7 | 0.35 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | -137.0 | -137.3 | -136.97 | -135.6 | +1.4 | 6.8 | 0.26 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 58.0 | 57.6 | 57.65 | 58.1 | +0.1 | 2.9 | 0.19 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | -98.8 | -99.3 | -99.09 | -98.6 | +0.2 | 4.9 | 0.14 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 257.9 | 257.4 | 257.86 | 257.6 | -0.3 | 12.9 | 0.02 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 234.6 | 234.1 | 234.39 | 233.8 | -0.8 | 11.7 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 237.1 | 236.6 | 236.90 | 236.7 | -0.4 | 11.9 | 0.03 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | 153.6 | 153.2 | 153.59 | 153.3 | -0.4 | 7.7 | 0.05 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 80.7 | 80.2 | 80.33 | 80.6 | -0.1 | 4.0 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 15.7 | 15.5 | 15.69 | 15.6 | -0.1 | 2.0 | 0.09 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 246.4 | 245.9 | 246.21 | 246.1 | -0.3 | 12.3 | 0.02 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 235.1 | 234.6 | 234.94 | 233.4 | -1.7 | 11.8 | 0.14 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 239.0 | 238.5 | 238.87 | 237.0 | -2.1 | 12.0 | 0.17 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 192.0 | 191.5 | 191.58 | 190.2 | -1.8 | 9.6 | 0.19 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 23.0 | 22.5 | 22.93 | 22.7 | -0.4 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | 150.9 | 150.4 | 150.80 | 150.7 | -0.2 | 7.5 | 0.04 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -139.7 | -140.2 | -140.08 | -139.8 | -0.0 | 7.0 | 0.07 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | -126.3 | -126.8 | -126.72 | -126.2 | +0.2 | 6.3 | 0.10 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | -128.9 | -129.4 | -129.32 | -129.0 | -0.1 | 6.4 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | -67.0 | -67.5 | -67.18 | -66.9 | +0.1 | 3.3 | 0.17 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | -28.9 | -29.4 | -29.14 | -29.3 | -0.3 | 2.0 | 0.17 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 13.6 | 13.3 | 13.34 | 13.5 | -0.1 | 2.0 | 0.11 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -157.6 | -158.1 | -157.67 | -157.6 | +0.0 | 7.9 | 0.07 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | -161.5 | -162.0 | -161.51 | -160.1 | +1.4 | 8.1 | 0.23 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | -166.5 | -167.0 | -166.53 | -164.6 | +1.9 | 8.3 | 0.29 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | -144.0 | -144.5 | -144.08 | -142.7 | +1.3 | 7.2 | 0.25 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 53.7 | 53.3 | 53.38 | 53.9 | +0.2 | 2.7 | 0.19 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.40 | -102.6 | -102.9 | -102.61 | -102.1 | +0.5 | 5.1 | 0.15 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 253.3 | 252.8 | 253.20 | 252.9 | -0.3 | 12.7 | 0.03 | within | 10 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 230.1 | 229.6 | 229.96 | 229.4 | -0.6 | 11.5 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 232.5 | 232.0 | 232.44 | 232.3 | -0.3 | 11.6 | 0.02 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | 149.3 | 148.8 | 149.23 | 148.9 | -0.4 | 7.5 | 0.05 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 78.9 | 78.4 | 78.55 | 78.9 | -0.0 | 3.9 | 0.13 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 13.8 | 13.3 | 13.47 | 13.4 | -0.4 | 2.0 | 0.19 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 243.9 | 243.4 | 243.82 | 243.8 | -0.1 | 12.2 | 0.03 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 232.4 | 231.9 | 232.25 | 230.8 | -1.5 | 11.6 | 0.13 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 236.2 | 235.7 | 236.08 | 234.2 | -2.0 | 11.8 | 0.17 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 189.5 | 189.0 | 189.43 | 188.1 | -1.4 | 9.5 | 0.14 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 37.2 | 36.7 | 37.16 | 37.1 | -0.1 | 2.0 | 0.20 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1302 | 2.133 | 0.39/0.80 | 413.1 | 412.6 | 412.96 | 412.7 | -0.4 | 20.7 | 0.02 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -219.7 | -220.2 | -219.94 | -219.3 | +0.4 | 11.0 | 0.08 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.5913 | 0.2857 | 0.80/0.15 | -186.3 | -186.8 | -186.75 | -187.0 | -0.6 | 9.3 | 0.07 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.647 | 0.3432 | 0.40/0.61 | -186.9 | -187.4 | -187.32 | -187.8 | -0.9 | 9.3 | 0.09 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | -4.4 | -4.9 | -4.48 | -4.2 | +0.2 | 2.0 | 0.34 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.72 | -35.7 | -36.2 | -35.73 | -36.0 | -0.4 | 2.0 | 0.18 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 96.6 | 96.3 | 96.33 | 95.8 | -0.8 | 4.8 | 0.16 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -239.7 | -240.2 | -239.72 | -239.3 | +0.4 | 12.0 | 0.08 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.5913 | 0.2857 | 0.40/0.15 | -229.6 | -230.1 | -229.73 | -229.7 | -0.1 | 11.5 | 0.04 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.647 | 0.3432 | 0.70/0.61 | -242.5 | -243.0 | -242.66 | -243.1 | -0.6 | 12.1 | 0.05 | within | 5 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.787 | 1.314 | 0.45/0.08 | -223.3 | -223.8 | -223.61 | -222.9 | +0.4 | 11.2 | 0.08 | within | 6 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 239.3 | 238.8 | 239.28 | 239.7 | +0.4 | 12.0 | 0.07 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.80 | -237.4 | -237.9 | -237.40 | -237.0 | +0.4 | 11.9 | 0.07 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 525.0 | 524.5 | 524.87 | 524.8 | -0.2 | 26.2 | 0.01 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 474.6 | 474.1 | 474.54 | 474.6 | +0.0 | 23.7 | 0.02 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 473.3 | 472.8 | 473.24 | 473.9 | +0.6 | 23.7 | 0.04 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.33 | 233.9 | 233.4 | 233.86 | 233.8 | -0.0 | 11.7 | 0.04 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 282.7 | 282.2 | 282.69 | 284.0 | +1.3 | 14.1 | 0.13 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.80 | 71.4 | 71.1 | 71.15 | 71.2 | -0.2 | 3.6 | 0.05 | within | 5 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 536.1 | 535.6 | 536.01 | 536.1 | -0.1 | 26.8 | 0.02 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 509.2 | 508.7 | 509.18 | 508.9 | -0.3 | 25.5 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 518.5 | 518.0 | 518.49 | 518.1 | -0.4 | 25.9 | 0.02 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 427.4 | 426.9 | 427.20 | 425.9 | -1.5 | 21.4 | 0.07 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 39.8 | 39.3 | 39.76 | 39.7 | -0.1 | 2.0 | 0.20 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1302 | 2.133 | 0.39/0.80 | 417.3 | 416.8 | 417.07 | 416.9 | -0.4 | 20.9 | 0.02 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -215.9 | -216.2 | -215.92 | -215.2 | +0.7 | 10.8 | 0.09 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.5913 | 0.2857 | 0.80/0.15 | -182.4 | -182.9 | -182.84 | -183.0 | -0.6 | 9.1 | 0.06 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.647 | 0.3432 | 0.40/0.61 | -182.9 | -183.4 | -183.28 | -183.7 | -0.8 | 9.1 | 0.09 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | 0.2 | -0.3 | 0.20 | 0.4 | +0.2 | 2.0 | 0.34 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.72 | -14.2 | -14.7 | -14.71 | -15.1 | -0.9 | 2.0 | 0.43 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 102.7 | 102.3 | 102.33 | 101.9 | -0.8 | 5.1 | 0.15 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -218.5 | -219.0 | -218.59 | -218.1 | +0.4 | 10.9 | 0.08 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.5913 | 0.2857 | 0.40/0.15 | -203.0 | -203.5 | -203.04 | -203.4 | -0.4 | 10.2 | 0.04 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.647 | 0.3432 | 0.70/0.61 | -214.2 | -214.7 | -214.28 | -215.4 | -1.2 | 10.7 | 0.11 | within | 5 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.787 | 1.314 | 0.45/0.08 | -213.7 | -214.2 | -214.14 | -213.3 | +0.5 | 10.7 | 0.09 | within | 6 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 242.6 | 242.1 | 242.54 | 242.9 | +0.3 | 12.1 | 0.07 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.80 | -235.1 | -235.6 | -235.17 | -234.8 | +0.3 | 11.8 | 0.07 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 528.3 | 527.8 | 528.17 | 528.0 | -0.3 | 26.4 | 0.01 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 477.9 | 477.4 | 477.77 | 477.9 | -0.0 | 23.9 | 0.02 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 476.6 | 476.1 | 476.45 | 477.1 | +0.5 | 23.8 | 0.04 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.33 | 236.5 | 236.0 | 236.51 | 236.5 | -0.0 | 11.8 | 0.04 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 285.8 | 285.3 | 285.76 | 287.1 | +1.3 | 14.3 | 0.13 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.80 | 75.3 | 75.0 | 75.00 | 75.1 | -0.2 | 3.8 | 0.06 | within | 5 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 539.7 | 539.2 | 539.49 | 539.6 | -0.1 | 27.0 | 0.02 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 512.1 | 511.6 | 512.11 | 511.9 | -0.3 | 25.6 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 521.4 | 520.9 | 521.35 | 521.0 | -0.4 | 26.1 | 0.01 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 430.6 | 430.1 | 430.42 | 429.1 | -1.5 | 21.5 | 0.07 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 34.0 | 33.5 | 33.94 | 33.9 | -0.1 | 2.0 | 0.20 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1302 | 2.133 | 0.39/0.80 | 408.6 | 408.1 | 408.49 | 408.3 | -0.3 | 20.4 | 0.01 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | -223.4 | -223.9 | -223.70 | -223.1 | +0.4 | 11.2 | 0.08 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.5913 | 0.2857 | 0.80/0.15 | -191.2 | -191.7 | -191.59 | -191.8 | -0.6 | 9.6 | 0.06 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.647 | 0.3432 | 0.40/0.61 | -192.2 | -192.7 | -192.58 | -193.0 | -0.9 | 9.6 | 0.09 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.787 | 1.314 | 0.45/0.16 | -11.1 | -11.6 | -11.15 | -10.9 | +0.2 | 2.0 | 0.36 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | -66.1 | -66.6 | -66.24 | -67.1 | -1.0 | 3.3 | 0.30 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 83.7 | 83.4 | 83.43 | 82.9 | -0.8 | 4.2 | 0.20 | within | 5 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | -286.6 | -287.1 | -286.63 | -285.9 | +0.7 | 14.3 | 0.08 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.5913 | 0.2857 | 0.40/0.15 | -280.5 | -281.0 | -280.50 | -279.7 | +0.8 | 14.0 | 0.09 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.647 | 0.3432 | 0.70/0.61 | -291.5 | -292.0 | -291.55 | -291.0 | +0.5 | 14.6 | 0.07 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.787 | 1.314 | 0.45/0.08 | -242.3 | -242.6 | -242.29 | -241.7 | +0.6 | 12.1 | 0.08 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0348 | 0.2125 | 0.42/0.36 | 232.8 | 232.3 | 232.78 | 233.1 | +0.3 | 11.6 | 0.07 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1302 | 2.133 | 0.39/0.80 | -242.5 | -243.0 | -242.51 | -242.1 | +0.3 | 12.1 | 0.07 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.4801 | 0.09105 | 0.71/0.86 | 518.9 | 518.6 | 518.62 | 518.5 | -0.4 | 25.9 | 0.02 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.5913 | 0.2857 | 0.40/0.15 | 468.1 | 467.6 | 468.02 | 468.1 | +0.1 | 23.4 | 0.03 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.647 | 0.3432 | 0.70/0.61 | 466.7 | 466.2 | 466.72 | 467.4 | +0.6 | 23.3 | 0.05 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.787 | 1.314 | 0.45/0.33 | 228.0 | 227.6 | 228.01 | 228.0 | -0.0 | 11.4 | 0.04 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0348 | 0.2125 | 0.42/0.36 | 280.7 | 280.2 | 280.68 | 282.0 | +1.3 | 14.0 | 0.13 | within | 6 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1302 | 2.133 | 0.39/0.40 | 67.5 | 67.0 | 67.30 | 68.2 | +0.7 | 3.4 | 0.35 | within | 5 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.4801 | 0.09105 | 0.71/0.86 | 534.8 | 534.3 | 534.65 | 534.7 | -0.1 | 26.7 | 0.02 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.5913 | 0.2857 | 0.20/0.15 | 506.8 | 506.3 | 506.79 | 506.5 | -0.3 | 25.3 | 0.01 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.647 | 0.3432 | 0.35/0.61 | 515.9 | 515.4 | 515.88 | 515.5 | -0.4 | 25.8 | 0.02 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.787 | 1.314 | 0.72/0.08 | 423.6 | 423.1 | 423.52 | 422.2 | -1.4 | 21.2 | 0.07 | within | 7 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0348/0.2125 | -0.4 | 2.0 | 0.20 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.647/0.3432 | +1.3 | 5.9 | 0.31 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0348/0.2125 | -0.1 | 2.0 | 0.12 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1302/2.133 | -0.5 | 2.0 | 0.25 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0348/0.2125 | -0.4 | 2.0 | 0.21 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.647/0.3432 | +1.4 | 5.7 | 0.32 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1302/2.133 | -0.1 | 3.8 | 0.11 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1302/2.133 | -0.5 | 2.0 | 0.25 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0348/0.2125 | -0.4 | 2.0 | 0.21 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1302/2.133 | +0.1 | 2.0 | 0.32 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1302/2.133 | +0.2 | 3.9 | 0.12 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1302/2.133 | -0.5 | 2.0 | 0.25 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0348/0.2125 | -0.4 | 2.0 | 0.18 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.647/0.3432 | +2.1 | 7.9 | 0.33 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0348/0.2125 | +0.1 | 2.8 | 0.19 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.787/1.314 | -1.7 | 9.5 | 0.18 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0348/0.2125 | -0.4 | 2.0 | 0.18 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.647/0.3432 | +2.3 | 7.7 | 0.35 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0348/0.2125 | +0.1 | 2.9 | 0.19 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.787/1.314 | -1.8 | 9.6 | 0.19 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0348/0.2125 | -0.4 | 2.0 | 0.18 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.647/0.3432 | +1.9 | 8.3 | 0.29 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0348/0.2125 | +0.2 | 2.7 | 0.19 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1302/2.133 | -0.4 | 2.0 | 0.19 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.787/1.314 | +0.2 | 2.0 | 0.34 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0348/0.2125 | -0.4 | 2.0 | 0.18 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0348/0.2125 | +0.4 | 12.0 | 0.07 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0348/0.2125 | +1.3 | 14.1 | 0.13 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.787/1.314 | +0.2 | 2.0 | 0.34 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0348/0.2125 | -0.9 | 2.0 | 0.43 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1302/2.133 | +0.3 | 11.8 | 0.07 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0348/0.2125 | +1.3 | 14.3 | 0.13 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.787/1.314 | +0.2 | 2.0 | 0.36 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0348/0.2125 | -1.0 | 3.3 | 0.30 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1302/2.133 | +0.3 | 12.1 | 0.07 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1302/2.133 | +0.7 | 3.4 | 0.35 |

216 points, 0 missed, 0 could not be judged, 1400 transients.
