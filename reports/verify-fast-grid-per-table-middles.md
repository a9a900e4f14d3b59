# Setup and hold at unseen points

Written by `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit e37d434 (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 30a9085 (with uncommitted changes), b591419), with points from libs/grid-middles.toml. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 810 transients in 697 s with 2 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0186 | 0.70302 | 0.00/0.50 | 72.9 | 72.4 | 72.58 | 71.7 | -1.2 | 3.6 | 0.33 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | -21.5 | -22.0 | -21.63 | -21.6 | -0.2 | 2.0 | 0.17 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | 67.4 | 66.9 | 67.12 | 66.6 | -0.8 | 3.4 | 0.24 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1818 | 0.70302 | 0.00/0.50 | 18.7 | 18.2 | 18.56 | 17.5 | -1.2 | 2.0 | 0.60 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 0.70302 | 0.00/0.50 | -25.7 | -26.2 | -25.83 | -26.7 | -1.0 | 2.0 | 0.52 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 1.5741 | 0.00/0.50 | 22.5 | 22.1 | 22.14 | 21.4 | -1.1 | 2.0 | 0.53 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | -42.0 | -42.3 | -42.32 | -42.4 | -0.4 | 2.1 | 0.17 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | -13.5 | -14.0 | -13.93 | -14.1 | -0.5 | 2.0 | 0.26 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.88968 | 1.5741 | 0.00/0.50 | -51.8 | -52.3 | -52.21 | -52.8 | -1.0 | 2.6 | 0.40 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | -61.1 | -61.4 | -61.15 | -60.3 | +0.9 | 3.1 | 0.38 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | -88.7 | -89.2 | -88.99 | -87.4 | +1.3 | 4.4 | 0.40 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 6.5 | 6.1 | 6.14 | 5.9 | -0.6 | 2.0 | 0.32 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | -37.7 | -38.2 | -37.89 | -37.9 | -0.2 | 2.0 | 0.14 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | -6.5 | -6.9 | -6.88 | -7.1 | -0.6 | 2.0 | 0.32 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | -39.7 | -40.1 | -40.04 | -40.4 | -0.7 | 2.0 | 0.37 | within | 5 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | -74.1 | -74.6 | -74.32 | -74.7 | -0.7 | 3.7 | 0.18 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | -49.2 | -49.7 | -49.65 | -50.1 | -0.8 | 2.5 | 0.33 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | -93.1 | -93.6 | -93.13 | -91.8 | +1.3 | 4.7 | 0.39 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | -78.4 | -78.8 | -78.48 | -77.1 | +1.3 | 3.9 | 0.43 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | -102.7 | -103.2 | -102.75 | -103.2 | -0.5 | 5.1 | 0.09 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | -111.2 | -111.7 | -111.31 | -110.6 | +0.6 | 5.6 | 0.20 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | -134.1 | -134.6 | -134.32 | -133.0 | +1.1 | 6.7 | 0.23 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | -35.4 | -35.6 | -35.61 | -35.7 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | 79.3 | 78.8 | 79.26 | 79.2 | -0.1 | 4.0 | 0.10 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | -32.8 | -33.3 | -33.03 | -32.3 | +0.5 | 2.0 | 0.50 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 23.3 | 23.0 | 23.02 | 23.1 | -0.2 | 2.0 | 0.09 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | 77.2 | 76.7 | 76.89 | 76.9 | -0.3 | 3.9 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 1.5741 | 0.00/0.50 | 19.4 | 18.9 | 19.31 | 20.4 | +0.9 | 2.0 | 0.71 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | 94.3 | 93.8 | 94.00 | 94.0 | -0.3 | 4.7 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | 61.1 | 60.7 | 60.72 | 60.7 | -0.3 | 3.1 | 0.11 | within | 5 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.88968 | 1.5741 | 0.00/0.50 | 104.8 | 104.3 | 104.49 | 105.5 | +0.7 | 5.2 | 0.24 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | 114.4 | 113.9 | 114.10 | 113.0 | -1.4 | 5.7 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | 144.8 | 144.5 | 144.78 | 143.0 | -1.8 | 7.2 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 16.6 | 16.1 | 16.29 | 16.7 | +0.0 | 2.0 | 0.27 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | 86.2 | 85.7 | 85.86 | 85.8 | -0.4 | 4.3 | 0.09 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | 26.8 | 26.3 | 26.71 | 27.1 | +0.3 | 2.0 | 0.39 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | 65.0 | 64.5 | 64.96 | 65.7 | +0.7 | 3.3 | 0.36 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | 104.4 | 103.9 | 104.38 | 105.3 | +0.9 | 5.2 | 0.27 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | 71.0 | 70.5 | 70.78 | 71.4 | +0.4 | 3.5 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | 120.2 | 119.9 | 120.19 | 118.7 | -1.5 | 6.0 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | 101.3 | 101.0 | 101.14 | 99.7 | -1.6 | 5.1 | 0.31 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | 129.1 | 128.7 | 129.09 | 129.9 | +0.8 | 6.5 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | 137.2 | 136.8 | 137.21 | 136.4 | -0.9 | 6.9 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | 160.7 | 160.2 | 160.56 | 159.2 | -1.5 | 8.0 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0186 | 0.70302 | 0.00/0.50 | 73.7 | 73.2 | 73.33 | 72.5 | -1.2 | 3.7 | 0.32 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | -20.4 | -20.9 | -20.56 | -20.5 | -0.1 | 2.0 | 0.19 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | 67.7 | 67.5 | 67.73 | 67.2 | -0.5 | 3.4 | 0.16 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1818 | 0.70302 | 0.00/0.50 | 19.7 | 19.2 | 19.54 | 18.5 | -1.2 | 2.0 | 0.60 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 0.70302 | 0.00/0.50 | -24.4 | -24.9 | -24.50 | -25.4 | -1.0 | 2.0 | 0.52 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 1.5741 | 0.00/0.50 | 23.4 | 22.9 | 23.00 | 22.3 | -1.1 | 2.0 | 0.54 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | -40.7 | -41.0 | -40.96 | -41.0 | -0.4 | 2.0 | 0.18 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | -12.3 | -12.8 | -12.73 | -12.8 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.88968 | 1.5741 | 0.00/0.50 | -50.3 | -50.8 | -50.73 | -51.3 | -1.0 | 2.5 | 0.40 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | -59.5 | -59.8 | -59.52 | -58.6 | +0.9 | 3.0 | 0.39 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | -86.8 | -87.3 | -87.02 | -85.5 | +1.3 | 4.3 | 0.41 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 7.5 | 7.0 | 7.10 | 6.9 | -0.6 | 2.0 | 0.30 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | -35.3 | -35.6 | -35.57 | -35.5 | -0.2 | 2.0 | 0.10 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | -5.6 | -6.1 | -6.01 | -6.2 | -0.6 | 2.0 | 0.31 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | -38.6 | -39.0 | -38.96 | -39.3 | -0.7 | 2.0 | 0.34 | within | 5 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | -72.7 | -73.2 | -73.06 | -73.4 | -0.7 | 3.6 | 0.18 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | -48.3 | -48.8 | -48.71 | -49.1 | -0.8 | 2.4 | 0.34 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | -92.0 | -92.4 | -91.99 | -90.6 | +1.3 | 4.6 | 0.39 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | -77.4 | -77.8 | -77.45 | -76.1 | +1.3 | 3.9 | 0.42 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | -101.5 | -102.0 | -101.61 | -102.0 | -0.5 | 5.1 | 0.09 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | -110.1 | -110.6 | -110.18 | -109.4 | +0.7 | 5.5 | 0.21 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | -133.0 | -133.5 | -133.16 | -131.9 | +1.1 | 6.6 | 0.24 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | -34.6 | -34.9 | -34.88 | -35.0 | -0.3 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | 80.4 | 79.9 | 80.34 | 80.3 | -0.1 | 4.0 | 0.09 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | -32.1 | -32.6 | -32.33 | -31.6 | +0.6 | 2.0 | 0.53 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 24.0 | 23.7 | 23.76 | 23.8 | -0.2 | 2.0 | 0.11 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | 78.0 | 77.5 | 77.69 | 77.8 | -0.2 | 3.9 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 1.5741 | 0.00/0.50 | 20.2 | 19.7 | 20.07 | 21.1 | +0.9 | 2.0 | 0.70 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | 95.1 | 94.6 | 94.81 | 94.8 | -0.3 | 4.8 | 0.07 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | 61.9 | 61.5 | 61.52 | 61.5 | -0.3 | 3.1 | 0.10 | within | 5 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.88968 | 1.5741 | 0.00/0.50 | 105.6 | 105.1 | 105.33 | 106.3 | +0.7 | 5.3 | 0.23 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | 115.3 | 114.8 | 114.96 | 113.8 | -1.5 | 5.8 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | 145.9 | 145.4 | 145.69 | 143.8 | -2.1 | 7.3 | 0.29 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 17.4 | 16.9 | 17.07 | 17.5 | +0.1 | 2.0 | 0.32 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | 87.3 | 86.8 | 86.91 | 86.9 | -0.3 | 4.4 | 0.08 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | 27.6 | 27.1 | 27.53 | 27.9 | +0.3 | 2.0 | 0.38 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | 65.9 | 65.4 | 65.80 | 66.5 | +0.7 | 3.3 | 0.35 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | 105.4 | 104.9 | 105.35 | 106.2 | +0.8 | 5.3 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | 71.9 | 71.4 | 71.69 | 72.3 | +0.5 | 3.6 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | 121.3 | 120.9 | 121.29 | 119.8 | -1.5 | 6.1 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | 102.3 | 101.9 | 102.12 | 100.7 | -1.6 | 5.1 | 0.31 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | 130.6 | 130.2 | 130.21 | 131.0 | +0.4 | 6.5 | 0.13 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | 138.3 | 137.9 | 138.32 | 137.5 | -0.9 | 6.9 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | 161.8 | 161.6 | 161.65 | 160.3 | -1.5 | 8.1 | 0.19 | within | 9 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0186 | 0.70302 | 0.00/0.50 | 73.2 | 72.7 | 72.73 | 71.8 | -1.3 | 3.7 | 0.37 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | -23.1 | -23.6 | -23.22 | -23.3 | -0.2 | 2.0 | 0.13 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | 69.0 | 68.5 | 68.53 | 68.0 | -1.0 | 3.4 | 0.29 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1818 | 0.70302 | 0.00/0.50 | 18.9 | 18.4 | 18.77 | 17.7 | -1.2 | 2.0 | 0.59 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 0.70302 | 0.00/0.50 | -25.5 | -26.0 | -25.55 | -26.5 | -1.1 | 2.0 | 0.54 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 1.5741 | 0.00/0.50 | 26.0 | 25.5 | 25.90 | 25.1 | -0.9 | 2.0 | 0.47 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | -39.0 | -39.5 | -39.15 | -39.2 | -0.2 | 2.0 | 0.16 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | -9.0 | -9.5 | -9.10 | -9.2 | -0.2 | 2.0 | 0.14 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.88968 | 1.5741 | 0.00/0.50 | -47.9 | -48.4 | -48.02 | -48.8 | -0.9 | 2.4 | 0.39 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | -56.2 | -56.5 | -56.48 | -55.6 | +0.6 | 2.8 | 0.32 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | -84.4 | -84.9 | -84.72 | -83.1 | +1.3 | 4.2 | 0.43 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 4.4 | 3.9 | 3.99 | 3.7 | -0.7 | 2.0 | 0.35 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | -41.7 | -42.0 | -41.97 | -42.0 | -0.4 | 2.1 | 0.17 | within | 5 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | -8.5 | -9.0 | -8.92 | -9.2 | -0.6 | 2.0 | 0.32 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | -42.0 | -42.5 | -42.43 | -42.9 | -0.9 | 2.1 | 0.42 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | -77.1 | -77.5 | -77.15 | -77.6 | -0.5 | 3.9 | 0.14 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | -51.6 | -52.1 | -51.91 | -52.3 | -0.8 | 2.6 | 0.30 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | -95.7 | -96.2 | -95.86 | -94.5 | +1.2 | 4.8 | 0.36 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | -80.9 | -81.4 | -80.92 | -79.6 | +1.3 | 4.0 | 0.44 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | -105.3 | -105.8 | -105.47 | -105.9 | -0.6 | 5.3 | 0.12 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | -113.8 | -114.3 | -114.03 | -113.3 | +0.5 | 5.7 | 0.17 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | -137.0 | -137.5 | -137.08 | -135.8 | +1.2 | 6.9 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | -37.0 | -37.3 | -37.29 | -37.5 | -0.5 | 2.0 | 0.25 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | 77.3 | 76.9 | 77.24 | 77.1 | -0.2 | 3.9 | 0.06 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | -34.5 | -34.8 | -34.74 | -34.1 | +0.4 | 2.0 | 0.34 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 21.5 | 21.3 | 21.29 | 21.4 | -0.1 | 2.0 | 0.09 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | 75.3 | 74.8 | 74.95 | 75.2 | -0.1 | 3.8 | 0.11 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 1.5741 | 0.00/0.00 | 17.5 | 17.0 | 17.31 | 17.4 | -0.1 | 2.0 | 0.18 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | 92.1 | 91.6 | 91.81 | 91.8 | -0.3 | 4.6 | 0.06 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | 58.8 | 58.5 | 58.50 | 58.4 | -0.5 | 2.9 | 0.16 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.88968 | 1.5741 | 0.00/0.00 | 102.5 | 102.0 | 102.18 | 102.3 | -0.1 | 5.1 | 0.07 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | 112.0 | 111.5 | 111.71 | 110.5 | -1.5 | 5.6 | 0.28 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | 142.3 | 142.0 | 142.24 | 140.4 | -1.9 | 7.1 | 0.26 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 16.5 | 16.0 | 16.08 | 16.4 | -0.1 | 2.0 | 0.18 | within | 5 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | 85.7 | 85.2 | 85.30 | 85.2 | -0.5 | 4.3 | 0.11 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | 26.5 | 26.2 | 26.47 | 26.9 | +0.4 | 2.0 | 0.33 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | 64.9 | 64.6 | 64.85 | 65.6 | +0.7 | 3.2 | 0.30 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | 104.4 | 103.9 | 104.38 | 105.2 | +0.8 | 5.2 | 0.25 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | 70.7 | 70.2 | 70.55 | 71.3 | +0.6 | 3.5 | 0.31 | within | 9 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | 120.6 | 120.3 | 120.27 | 118.8 | -1.9 | 6.0 | 0.31 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | 101.1 | 100.8 | 100.93 | 99.6 | -1.6 | 5.1 | 0.31 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | 129.2 | 128.8 | 129.08 | 130.0 | +0.8 | 6.5 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | 137.2 | 136.8 | 137.12 | 136.3 | -0.9 | 6.9 | 0.12 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | 160.5 | 160.0 | 160.36 | 159.0 | -1.5 | 8.0 | 0.19 | within | 8 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1818/0.70302 | -1.2 | 2.0 | 0.60 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/1.8852 | +1.3 | 3.9 | 0.43 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168/1.5741 | +0.9 | 2.0 | 0.71 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0966/1.07634 | +0.3 | 2.0 | 0.39 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1818/0.70302 | -1.2 | 2.0 | 0.60 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/1.8852 | +1.3 | 3.9 | 0.42 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168/1.5741 | +0.9 | 2.0 | 0.70 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0966/1.07634 | +0.3 | 2.0 | 0.38 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1818/0.70302 | -1.2 | 2.0 | 0.59 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302/1.8852 | +1.3 | 4.0 | 0.44 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0966/1.07634 | +0.4 | 2.0 | 0.34 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0966/1.07634 | +0.4 | 2.0 | 0.33 |

132 points, 0 missed, 0 could not be judged, 810 transients.
