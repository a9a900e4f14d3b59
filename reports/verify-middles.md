# Setup and hold at unseen points

Written by `crimp judge -jobs 8` at commit 74e672a from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 51d8c80), sg13g2_crimp_slow_0p90V_125C.lib (results commit 51d8c80), sg13g2_crimp_typ_1p20V_25C.lib (results commit 51d8c80), with points from /work/judge/libs/grid-middles.toml. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 3068 transients in 688 s with 8 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | fresh (ps) | low (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0186 | 0.70302 | 72.8 | 72.3 | 71.9 | -0.9 | 3.6 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0381 | 0.0186 | -21.5 | -22.0 | -21.5 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0966 | 1.07634 | 67.4 | 67.0 | 67.0 | -0.4 | 3.4 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1818 | 0.70302 | 18.6 | 18.1 | 17.6 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 0.70302 | -25.5 | -26.0 | -26.5 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 1.5741 | 22.6 | 22.1 | 21.6 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.263 | -42.2 | -42.5 | -40.4 | +1.8 | 2.1 | 0.95 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.8852 | -13.5 | -14.0 | -12.0 | +1.5 | 2.0 | 1.00 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.88968 | 1.5741 | -51.9 | -52.2 | -52.6 | -0.7 | 2.6 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.07634 | 1.8852 | -60.8 | -61.2 | -60.1 | +0.8 | 3.0 | 0.37 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 1.5741 | 2.5074 | -88.8 | -89.1 | -87.2 | +1.6 | 4.4 | 0.43 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0186 | 0.70302 | 6.5 | 6.0 | 6.0 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0381 | 0.0186 | -37.6 | -38.1 | -37.6 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0966 | 1.07634 | -6.4 | -6.9 | -6.9 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1818 | 0.70302 | -39.9 | -40.1 | -40.1 | -0.3 | 2.0 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 0.70302 | -74.0 | -74.5 | -74.5 | -0.5 | 3.7 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 1.5741 | -49.4 | -49.7 | -49.7 | -0.3 | 2.5 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.263 | -92.9 | -93.2 | -91.4 | +1.4 | 4.6 | 0.37 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.8852 | -78.4 | -78.9 | -77.0 | +1.4 | 3.9 | 0.49 | within | 7 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.88968 | 1.5741 | -102.6 | -102.9 | -102.9 | -0.3 | 5.1 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.07634 | 1.8852 | -111.1 | -111.5 | -110.5 | +0.7 | 5.6 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 1.5741 | 2.5074 | -134.1 | -134.5 | -132.9 | +1.2 | 6.7 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186 | 0.70302 | -35.5 | -36.0 | -34.5 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0381 | 0.0186 | 79.4 | 78.9 | 79.4 | +0.0 | 4.0 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0966 | 1.07634 | -32.7 | -33.2 | -32.2 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1818 | 0.70302 | 23.5 | 23.0 | 24.5 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 0.70302 | 77.0 | 76.5 | 78.5 | +1.5 | 3.9 | 0.51 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 1.5741 | 19.7 | 19.2 | 20.7 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.263 | 94.2 | 93.9 | 92.5 | -1.7 | 4.7 | 0.37 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.8852 | 61.0 | 60.7 | 59.2 | -1.8 | 3.1 | 0.61 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.88968 | 1.5741 | 104.6 | 104.3 | 105.9 | +1.3 | 5.2 | 0.32 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.07634 | 1.8852 | 114.3 | 113.9 | 113.2 | -1.1 | 5.7 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 1.5741 | 2.5074 | 145.0 | 144.5 | 143.2 | -1.8 | 7.2 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186 | 0.70302 | 16.3 | 15.8 | 16.8 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0381 | 0.0186 | 85.9 | 85.6 | 86.1 | +0.3 | 4.3 | 0.13 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0966 | 1.07634 | 26.8 | 26.3 | 27.3 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1818 | 0.70302 | 65.1 | 64.7 | 65.9 | +0.8 | 3.3 | 0.38 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 0.70302 | 104.4 | 104.1 | 105.8 | +1.3 | 5.2 | 0.32 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 1.5741 | 70.9 | 70.5 | 71.8 | +0.9 | 3.5 | 0.38 | within | 7 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.263 | 120.4 | 120.0 | 118.9 | -1.5 | 6.0 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.8852 | 101.3 | 101.0 | 100.0 | -1.3 | 5.1 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.88968 | 1.5741 | 129.3 | 128.9 | 130.1 | +0.8 | 6.5 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.07634 | 1.8852 | 137.2 | 136.8 | 136.8 | -0.4 | 6.9 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 1.5741 | 2.5074 | 161.0 | 160.5 | 159.5 | -1.5 | 8.0 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0186 | 0.70302 | 73.7 | 73.2 | 72.8 | -0.9 | 3.7 | 0.25 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0381 | 0.0186 | -20.2 | -20.7 | -20.2 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0966 | 1.07634 | 67.9 | 67.5 | 67.5 | -0.4 | 3.4 | 0.12 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1818 | 0.70302 | 19.6 | 19.1 | 18.6 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 0.70302 | -24.2 | -24.7 | -25.2 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 1.5741 | 23.5 | 23.0 | 22.5 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.263 | -40.5 | -41.0 | -39.0 | +1.5 | 2.0 | 0.98 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.8852 | -12.4 | -12.9 | -10.9 | +1.5 | 2.0 | 1.00 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.88968 | 1.5741 | -50.7 | -51.0 | -51.0 | -0.3 | 2.5 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.07634 | 1.8852 | -59.2 | -59.5 | -58.4 | +0.7 | 3.0 | 0.37 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 1.5741 | 2.5074 | -86.9 | -87.2 | -85.3 | +1.6 | 4.3 | 0.43 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0186 | 0.70302 | 7.1 | 6.6 | 7.1 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0381 | 0.0186 | -35.4 | -35.9 | -35.4 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0966 | 1.07634 | -5.6 | -6.1 | -6.1 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1818 | 0.70302 | -38.6 | -39.1 | -39.1 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 0.70302 | -72.7 | -73.1 | -73.1 | -0.5 | 3.6 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 1.5741 | -48.6 | -48.9 | -48.9 | -0.3 | 2.4 | 0.13 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.263 | -91.8 | -92.1 | -90.4 | +1.4 | 4.6 | 0.37 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.8852 | -77.2 | -77.7 | -75.8 | +1.4 | 3.9 | 0.49 | within | 7 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.88968 | 1.5741 | -101.5 | -101.8 | -101.8 | -0.3 | 5.1 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.07634 | 1.8852 | -110.0 | -110.4 | -109.0 | +1.0 | 5.5 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 1.5741 | 2.5074 | -132.8 | -133.2 | -131.6 | +1.2 | 6.6 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186 | 0.70302 | -34.4 | -34.9 | -33.9 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0381 | 0.0186 | 80.4 | 80.1 | 80.4 | +0.0 | 4.0 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0966 | 1.07634 | -32.2 | -32.7 | -31.2 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1818 | 0.70302 | 24.1 | 23.6 | 25.6 | +1.5 | 2.0 | 1.00 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 0.70302 | 77.9 | 77.4 | 79.4 | +1.5 | 3.9 | 0.51 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 1.5741 | 20.5 | 20.0 | 21.5 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.263 | 94.8 | 94.5 | 93.1 | -1.7 | 4.7 | 0.37 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.8852 | 61.8 | 61.4 | 59.9 | -1.9 | 3.1 | 0.61 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.88968 | 1.5741 | 105.6 | 105.3 | 106.6 | +1.0 | 5.3 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.07634 | 1.8852 | 115.3 | 114.9 | 114.2 | -1.1 | 5.8 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 1.5741 | 2.5074 | 146.0 | 145.6 | 144.2 | -1.8 | 7.3 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186 | 0.70302 | 17.2 | 16.7 | 17.7 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0381 | 0.0186 | 87.1 | 86.8 | 87.1 | +0.0 | 4.4 | 0.06 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0966 | 1.07634 | 27.6 | 27.1 | 28.1 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1818 | 0.70302 | 66.1 | 65.7 | 66.9 | +0.8 | 3.3 | 0.38 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 0.70302 | 105.6 | 105.3 | 106.3 | +0.7 | 5.3 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 1.5741 | 71.8 | 71.3 | 72.7 | +0.9 | 3.6 | 0.38 | within | 7 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.263 | 121.4 | 121.0 | 119.9 | -1.5 | 6.1 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.8852 | 102.2 | 101.9 | 100.9 | -1.3 | 5.1 | 0.25 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.88968 | 1.5741 | 130.4 | 130.0 | 131.2 | +0.8 | 6.5 | 0.19 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.07634 | 1.8852 | 138.6 | 138.2 | 137.8 | -0.9 | 6.9 | 0.12 | within | 8 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 1.5741 | 2.5074 | 161.6 | 161.4 | 160.4 | -1.3 | 8.1 | 0.16 | within | 9 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0186 | 0.70302 | 72.9 | 72.5 | 72.0 | -0.9 | 3.6 | 0.25 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0381 | 0.0186 | -23.1 | -23.6 | -23.1 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0966 | 1.07634 | 68.9 | 68.5 | 68.1 | -0.9 | 3.4 | 0.25 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1818 | 0.70302 | 19.1 | 18.6 | 18.1 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 0.70302 | -25.2 | -25.7 | -26.2 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 1.5741 | 26.3 | 25.8 | 25.3 | -1.0 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.263 | -38.9 | -39.4 | -37.4 | +1.5 | 2.0 | 1.00 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.8852 | -8.7 | -9.2 | -7.2 | +1.5 | 2.0 | 1.00 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.88968 | 1.5741 | -47.9 | -48.2 | -48.5 | -0.6 | 2.4 | 0.25 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.07634 | 1.8852 | -56.3 | -56.6 | -55.3 | +1.0 | 2.8 | 0.49 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.5741 | 2.5074 | -84.6 | -84.8 | -82.8 | +1.8 | 4.2 | 0.49 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0186 | 0.70302 | 4.4 | 3.9 | 3.9 | -0.5 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0381 | 0.0186 | -41.7 | -42.0 | -42.0 | -0.3 | 2.1 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0966 | 1.07634 | -8.9 | -9.4 | -8.9 | +0.0 | 2.0 | 0.25 | within | 6 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1818 | 0.70302 | -42.2 | -42.5 | -42.5 | -0.3 | 2.1 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 0.70302 | -76.8 | -77.3 | -77.3 | -0.5 | 3.8 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 1.5741 | -51.8 | -52.1 | -52.1 | -0.3 | 2.6 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.263 | -95.7 | -96.0 | -94.3 | +1.5 | 4.8 | 0.37 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.8852 | -80.8 | -81.3 | -79.3 | +1.5 | 4.0 | 0.49 | within | 7 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.88968 | 1.5741 | -105.3 | -105.6 | -105.6 | -0.3 | 5.3 | 0.06 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.07634 | 1.8852 | -113.7 | -114.1 | -113.0 | +0.7 | 5.7 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.5741 | 2.5074 | -136.8 | -137.2 | -135.5 | +1.3 | 6.8 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0186 | 0.70302 | -37.2 | -37.7 | -36.2 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0381 | 0.0186 | 77.4 | 77.0 | 77.4 | +0.0 | 3.9 | 0.13 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0966 | 1.07634 | -34.4 | -34.9 | -33.9 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1818 | 0.70302 | 21.3 | 20.8 | 22.8 | +1.5 | 2.0 | 1.00 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 0.70302 | 75.1 | 74.6 | 76.6 | +1.4 | 3.8 | 0.51 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 1.5741 | 17.4 | 16.9 | 18.4 | +1.0 | 2.0 | 0.75 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.263 | 92.1 | 91.8 | 90.1 | -2.0 | 4.6 | 0.43 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.8852 | 58.8 | 58.5 | 56.7 | -2.1 | 2.9 | 0.72 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.88968 | 1.5741 | 102.3 | 102.0 | 103.3 | +1.0 | 5.1 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.07634 | 1.8852 | 111.8 | 111.4 | 110.7 | -1.0 | 5.6 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.5741 | 2.5074 | 142.4 | 141.9 | 140.6 | -1.8 | 7.1 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186 | 0.70302 | 16.1 | 15.6 | 16.6 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0381 | 0.0186 | 85.4 | 85.1 | 85.6 | +0.3 | 4.3 | 0.13 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0966 | 1.07634 | 26.6 | 26.1 | 27.1 | +0.5 | 2.0 | 0.50 | within | 6 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1818 | 0.70302 | 64.9 | 64.5 | 65.7 | +0.8 | 3.2 | 0.38 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 0.70302 | 104.5 | 104.1 | 105.4 | +1.0 | 5.2 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 1.5741 | 70.7 | 70.3 | 71.6 | +0.9 | 3.5 | 0.38 | within | 7 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.263 | 120.5 | 120.1 | 119.0 | -1.5 | 6.0 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.8852 | 101.2 | 100.9 | 99.9 | -1.2 | 5.1 | 0.25 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.88968 | 1.5741 | 129.4 | 129.0 | 130.2 | +0.8 | 6.5 | 0.19 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.07634 | 1.8852 | 137.5 | 137.1 | 136.6 | -0.9 | 6.9 | 0.12 | within | 8 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.5741 | 2.5074 | 160.8 | 160.3 | 159.4 | -1.5 | 8.0 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0186 | 0.70302 | 97.1 | 96.8 | 95.9 | -1.2 | 4.9 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0381 | 0.0186 | -29.4 | -29.9 | -29.4 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0966 | 1.07634 | 96.3 | 96.0 | 95.4 | -0.9 | 4.8 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1818 | 0.70302 | 32.1 | 31.6 | 30.6 | -1.5 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 0.70302 | -30.4 | -30.9 | -31.9 | -1.5 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 1.5741 | 34.3 | 33.8 | 33.3 | -1.0 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.263 | -55.3 | -55.7 | -52.7 | +2.6 | 2.8 | 1.07 | miss | 9 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.8852 | -17.5 | -18.0 | -15.0 | +2.5 | 2.0 | 1.50 | miss | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.88968 | 1.5741 | -70.1 | -70.5 | -71.0 | -0.9 | 3.5 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.07634 | 1.8852 | -84.0 | -84.2 | -82.4 | +1.5 | 4.2 | 0.43 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.5741 | 2.5074 | -125.1 | -125.5 | -123.1 | +1.9 | 6.3 | 0.37 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0186 | 0.70302 | 9.5 | 9.0 | 9.0 | -0.5 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0381 | 0.0186 | -49.4 | -49.7 | -49.4 | +0.0 | 2.5 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0966 | 1.07634 | -4.2 | -4.7 | -4.2 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1818 | 0.70302 | -47.4 | -47.7 | -48.0 | -0.6 | 2.4 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 0.70302 | -98.1 | -98.4 | -98.4 | -0.3 | 4.9 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 1.5741 | -67.1 | -67.5 | -67.5 | -0.4 | 3.4 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.263 | -129.0 | -129.4 | -127.0 | +2.0 | 6.4 | 0.37 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.8852 | -110.0 | -110.3 | -107.9 | +2.0 | 5.5 | 0.43 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.88968 | 1.5741 | -144.1 | -144.6 | -144.6 | -0.5 | 7.2 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.07634 | 1.8852 | -156.9 | -157.4 | -156.0 | +1.0 | 7.8 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.5741 | 2.5074 | -191.1 | -191.4 | -189.3 | +1.8 | 9.6 | 0.22 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186 | 0.70302 | -30.9 | -31.4 | -29.4 | +1.5 | 2.0 | 1.00 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0381 | 0.0186 | 128.0 | 127.6 | 128.0 | +0.0 | 6.4 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0966 | 1.07634 | -36.9 | -37.4 | -35.9 | +1.0 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1818 | 0.70302 | 36.9 | 36.4 | 38.9 | +2.0 | 2.0 | 1.25 | miss | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 0.70302 | 111.2 | 110.9 | 113.3 | +2.1 | 5.6 | 0.45 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 1.5741 | 29.7 | 29.2 | 31.2 | +1.5 | 2.0 | 1.00 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.263 | 138.0 | 137.5 | 135.0 | -3.0 | 6.9 | 0.43 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.8852 | 90.8 | 90.5 | 88.0 | -2.8 | 4.5 | 0.61 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.88968 | 1.5741 | 154.2 | 153.7 | 155.6 | +1.5 | 7.7 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.07634 | 1.8852 | 168.7 | 168.5 | 167.4 | -1.3 | 8.4 | 0.16 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.5741 | 2.5074 | 215.5 | 215.2 | 212.9 | -2.7 | 10.8 | 0.25 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186 | 0.70302 | 34.3 | 33.8 | 34.8 | +0.5 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0381 | 0.0186 | 127.2 | 126.8 | 127.2 | +0.0 | 6.4 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0966 | 1.07634 | 42.9 | 42.7 | 43.2 | +0.3 | 2.1 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1818 | 0.70302 | 93.0 | 92.7 | 94.1 | +1.2 | 4.6 | 0.32 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 0.70302 | 151.2 | 150.7 | 152.6 | +1.4 | 7.6 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 1.5741 | 106.3 | 105.9 | 107.3 | +1.0 | 5.3 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.263 | 179.0 | 178.7 | 176.8 | -2.2 | 9.0 | 0.25 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.8852 | 152.6 | 152.1 | 150.3 | -2.3 | 7.6 | 0.31 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.88968 | 1.5741 | 193.0 | 192.7 | 194.2 | +1.2 | 9.7 | 0.16 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.07634 | 1.8852 | 205.6 | 205.2 | 204.3 | -1.3 | 10.3 | 0.12 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.5741 | 2.5074 | 239.7 | 239.3 | 237.9 | -1.9 | 12.0 | 0.16 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0186 | 0.70302 | 98.5 | 98.2 | 97.2 | -1.2 | 4.9 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0381 | 0.0186 | -27.9 | -28.4 | -27.9 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0966 | 1.07634 | 97.7 | 97.4 | 96.7 | -0.9 | 4.9 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1818 | 0.70302 | 33.5 | 33.0 | 32.0 | -1.5 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 0.70302 | -28.4 | -28.9 | -29.9 | -1.5 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 1.5741 | 36.0 | 35.5 | 35.0 | -1.0 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.263 | -52.8 | -53.2 | -50.3 | +2.5 | 2.6 | 1.07 | miss | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.8852 | -15.6 | -16.1 | -13.1 | +2.5 | 2.0 | 1.50 | miss | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.88968 | 1.5741 | -67.6 | -68.0 | -68.4 | -0.9 | 3.4 | 0.25 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.07634 | 1.8852 | -81.4 | -81.9 | -79.9 | +1.5 | 4.1 | 0.49 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.5741 | 2.5074 | -122.2 | -122.5 | -119.9 | +2.2 | 6.1 | 0.43 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0186 | 0.70302 | 11.1 | 10.6 | 11.1 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0381 | 0.0186 | -45.5 | -45.8 | -45.5 | +0.0 | 2.3 | 0.12 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0966 | 1.07634 | -2.2 | -2.7 | -2.7 | -0.5 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1818 | 0.70302 | -45.4 | -45.6 | -45.6 | -0.3 | 2.3 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 0.70302 | -95.8 | -96.1 | -96.1 | -0.3 | 4.8 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 1.5741 | -65.0 | -65.4 | -65.4 | -0.4 | 3.3 | 0.13 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.263 | -127.0 | -127.4 | -124.6 | +2.3 | 6.3 | 0.43 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.8852 | -108.3 | -108.6 | -106.0 | +2.3 | 5.4 | 0.49 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.88968 | 1.5741 | -141.9 | -142.3 | -142.3 | -0.4 | 7.1 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.07634 | 1.8852 | -155.3 | -155.8 | -153.9 | +1.4 | 7.8 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.5741 | 2.5074 | -189.1 | -189.4 | -187.0 | +2.0 | 9.5 | 0.25 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186 | 0.70302 | -29.7 | -30.2 | -28.2 | +1.5 | 2.0 | 1.00 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0381 | 0.0186 | 129.8 | 129.4 | 129.8 | +0.0 | 6.5 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0966 | 1.07634 | -36.0 | -36.5 | -35.0 | +1.0 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1818 | 0.70302 | 37.9 | 37.7 | 40.2 | +2.3 | 2.0 | 1.26 | miss | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 0.70302 | 112.4 | 112.0 | 114.5 | +2.1 | 5.6 | 0.45 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 1.5741 | 30.7 | 30.2 | 32.2 | +1.5 | 2.0 | 1.00 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.263 | 139.0 | 138.6 | 136.0 | -3.0 | 7.0 | 0.43 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.8852 | 91.9 | 91.6 | 89.4 | -2.5 | 4.6 | 0.55 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.88968 | 1.5741 | 155.4 | 154.9 | 156.9 | +1.5 | 7.8 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.07634 | 1.8852 | 170.1 | 169.8 | 168.7 | -1.3 | 8.5 | 0.16 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.5741 | 2.5074 | 216.7 | 216.4 | 214.4 | -2.3 | 10.8 | 0.22 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186 | 0.70302 | 35.6 | 35.1 | 36.1 | +0.5 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0381 | 0.0186 | 128.7 | 128.3 | 128.7 | +0.0 | 6.4 | 0.06 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0966 | 1.07634 | 44.1 | 43.9 | 44.7 | +0.6 | 2.2 | 0.38 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1818 | 0.70302 | 94.2 | 93.9 | 95.1 | +0.9 | 4.7 | 0.25 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 0.70302 | 152.9 | 152.5 | 153.9 | +1.0 | 7.6 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 1.5741 | 108.0 | 107.6 | 108.7 | +0.7 | 5.4 | 0.19 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.263 | 180.9 | 180.6 | 178.6 | -2.2 | 9.0 | 0.25 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.8852 | 154.3 | 153.9 | 152.0 | -2.4 | 7.7 | 0.31 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.88968 | 1.5741 | 194.9 | 194.6 | 196.1 | +1.2 | 9.7 | 0.16 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.07634 | 1.8852 | 207.2 | 206.9 | 206.3 | -1.0 | 10.4 | 0.09 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.5741 | 2.5074 | 241.8 | 241.4 | 239.9 | -1.9 | 12.1 | 0.16 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0186 | 0.70302 | 95.8 | 95.5 | 94.4 | -1.5 | 4.8 | 0.31 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0381 | 0.0186 | -30.8 | -31.3 | -31.3 | -0.5 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0966 | 1.07634 | 96.0 | 95.7 | 95.4 | -0.6 | 4.8 | 0.12 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1818 | 0.70302 | 30.5 | 30.0 | 29.0 | -1.5 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 0.70302 | -32.6 | -33.1 | -33.6 | -1.0 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 1.5741 | 35.9 | 35.4 | 34.9 | -1.0 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.263 | -54.8 | -55.1 | -52.2 | +2.6 | 2.7 | 1.07 | miss | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.8852 | -14.9 | -15.4 | -12.4 | +2.5 | 2.0 | 1.50 | miss | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.88968 | 1.5741 | -68.3 | -68.7 | -69.2 | -0.9 | 3.4 | 0.25 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.07634 | 1.8852 | -80.9 | -81.4 | -79.4 | +1.5 | 4.0 | 0.49 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.5741 | 2.5074 | -121.0 | -121.4 | -118.8 | +2.2 | 6.1 | 0.43 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0186 | 0.70302 | 5.3 | 4.8 | 4.8 | -0.5 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0381 | 0.0186 | -56.2 | -56.6 | -56.2 | +0.0 | 2.8 | 0.12 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0966 | 1.07634 | -8.0 | -8.5 | -8.0 | +0.0 | 2.0 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1818 | 0.70302 | -51.9 | -52.2 | -52.5 | -0.7 | 2.6 | 0.25 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 0.70302 | -103.1 | -103.4 | -103.7 | -0.6 | 5.2 | 0.13 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 1.5741 | -70.9 | -71.4 | -71.4 | -0.4 | 3.5 | 0.13 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.263 | -133.7 | -134.1 | -131.6 | +2.1 | 6.7 | 0.37 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.8852 | -114.7 | -115.0 | -112.2 | +2.5 | 5.7 | 0.49 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.88968 | 1.5741 | -148.8 | -149.3 | -149.3 | -0.5 | 7.4 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.07634 | 1.8852 | -162.1 | -162.4 | -160.9 | +1.3 | 8.1 | 0.19 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.5741 | 2.5074 | -196.2 | -196.5 | -194.3 | +1.8 | 9.8 | 0.22 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0186 | 0.70302 | -33.5 | -34.0 | -32.0 | +1.5 | 2.0 | 1.00 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0381 | 0.0186 | 125.1 | 124.7 | 125.1 | +0.0 | 6.3 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0966 | 1.07634 | -39.5 | -40.0 | -38.5 | +1.0 | 2.0 | 0.75 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1818 | 0.70302 | 34.4 | 33.9 | 36.4 | +2.0 | 2.0 | 1.25 | miss | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 0.70302 | 108.7 | 108.3 | 110.7 | +2.1 | 5.4 | 0.45 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 1.5741 | 26.9 | 26.4 | 28.4 | +1.5 | 2.0 | 1.00 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.263 | 134.6 | 134.2 | 131.8 | -2.9 | 6.7 | 0.43 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.8852 | 87.8 | 87.5 | 84.9 | -2.9 | 4.4 | 0.66 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.88968 | 1.5741 | 150.8 | 150.3 | 152.2 | +1.4 | 7.5 | 0.25 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.07634 | 1.8852 | 165.3 | 165.1 | 163.8 | -1.5 | 8.3 | 0.19 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.5741 | 2.5074 | 211.6 | 211.3 | 209.0 | -2.6 | 10.6 | 0.25 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186 | 0.70302 | 33.8 | 33.3 | 34.3 | +0.5 | 2.0 | 0.50 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0381 | 0.0186 | 127.4 | 127.1 | 127.1 | -0.4 | 6.4 | 0.06 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0966 | 1.07634 | 42.4 | 42.1 | 42.9 | +0.5 | 2.1 | 0.38 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1818 | 0.70302 | 92.3 | 92.0 | 93.4 | +1.2 | 4.6 | 0.32 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 0.70302 | 150.9 | 150.4 | 151.8 | +0.9 | 7.5 | 0.19 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 1.5741 | 105.6 | 105.2 | 106.6 | +1.0 | 5.3 | 0.25 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.263 | 178.6 | 178.3 | 176.7 | -1.9 | 8.9 | 0.22 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.8852 | 151.8 | 151.3 | 149.9 | -1.9 | 7.6 | 0.25 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.88968 | 1.5741 | 192.7 | 192.4 | 194.0 | +1.2 | 9.6 | 0.16 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.07634 | 1.8852 | 204.8 | 204.5 | 203.9 | -1.0 | 10.2 | 0.09 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.5741 | 2.5074 | 239.1 | 238.7 | 237.3 | -1.9 | 12.0 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0186 | 0.70302 | 204.2 | 203.8 | 201.3 | -2.8 | 10.2 | 0.28 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0381 | 0.0186 | -46.4 | -46.7 | -46.4 | +0.0 | 2.3 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0966 | 1.07634 | 251.6 | 251.2 | 249.6 | -2.0 | 12.6 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1818 | 0.70302 | 123.2 | 122.8 | 120.2 | -3.0 | 6.2 | 0.49 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 0.70302 | 24.9 | 24.4 | 21.9 | -3.0 | 2.0 | 1.50 | miss | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 1.5741 | 203.2 | 202.9 | 200.1 | -3.1 | 10.2 | 0.31 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.263 | 17.9 | 17.4 | 21.4 | +3.5 | 2.0 | 2.00 | miss | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.8852 | 121.7 | 121.3 | 125.2 | +3.5 | 6.1 | 0.65 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.88968 | 1.5741 | 4.0 | 3.5 | 1.0 | -3.0 | 2.0 | 1.50 | miss | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 1.07634 | 1.8852 | -11.4 | -11.9 | -9.4 | +2.0 | 2.0 | 1.25 | miss | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 1.5741 | 2.5074 | -80.3 | -80.8 | -76.5 | +3.8 | 4.0 | 1.07 | miss | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0186 | 0.70302 | 33.3 | 32.8 | 32.3 | -1.0 | 2.0 | 0.50 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0381 | 0.0186 | -90.4 | -90.7 | -90.4 | +0.0 | 4.5 | 0.06 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0966 | 1.07634 | 32.8 | 32.3 | 32.3 | -0.5 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1818 | 0.70302 | -37.7 | -38.2 | -38.7 | -1.0 | 2.0 | 0.50 | within | 6 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 0.70302 | -127.2 | -127.6 | -128.0 | -0.8 | 6.4 | 0.13 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 1.5741 | -55.6 | -55.9 | -56.3 | -0.7 | 2.8 | 0.25 | within | 7 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.263 | -198.9 | -199.2 | -194.9 | +4.0 | 9.9 | 0.43 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.8852 | -153.6 | -154.0 | -149.8 | +3.7 | 7.7 | 0.55 | within | 8 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.88968 | 1.5741 | -237.4 | -237.8 | -237.8 | -0.4 | 11.9 | 0.03 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.07634 | 1.8852 | -272.1 | -272.5 | -270.0 | +2.1 | 13.6 | 0.19 | within | 9 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 1.5741 | 2.5074 | -365.0 | -365.3 | -361.6 | +3.4 | 18.3 | 0.20 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186 | 0.70302 | 29.8 | 29.3 | 33.8 | +4.0 | 2.0 | 2.25 | miss | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0381 | 0.0186 | 344.3 | 344.0 | 344.8 | +0.5 | 17.2 | 0.05 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0966 | 1.07634 | -36.0 | -36.5 | -34.0 | +2.0 | 2.0 | 1.25 | miss | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1818 | 0.70302 | 110.9 | 110.5 | 115.2 | +4.3 | 5.5 | 0.85 | within | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 0.70302 | 215.4 | 215.1 | 219.9 | +4.5 | 10.8 | 0.45 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 1.5741 | -4.2 | -4.7 | -0.2 | +4.0 | 2.0 | 2.25 | miss | 8 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.263 | 208.6 | 208.2 | 207.3 | -1.3 | 10.4 | 0.12 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.8852 | 77.9 | 77.4 | 76.5 | -1.4 | 3.9 | 0.37 | within | 7 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.88968 | 1.5741 | 221.2 | 220.9 | 225.1 | +3.9 | 11.1 | 0.38 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 1.07634 | 1.8852 | 237.7 | 237.3 | 235.9 | -1.8 | 11.9 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 1.5741 | 2.5074 | 318.1 | 317.6 | 313.7 | -4.4 | 15.9 | 0.28 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186 | 0.70302 | 178.0 | 177.7 | 179.6 | +1.7 | 8.9 | 0.22 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0381 | 0.0186 | 379.5 | 379.2 | 379.8 | +0.3 | 19.0 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0966 | 1.07634 | 163.6 | 163.3 | 164.4 | +0.8 | 8.2 | 0.13 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1818 | 0.70302 | 249.3 | 248.9 | 251.3 | +2.0 | 12.5 | 0.19 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 0.70302 | 341.9 | 341.7 | 344.4 | +2.4 | 17.1 | 0.16 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 1.5741 | 238.6 | 238.2 | 240.1 | +1.5 | 11.9 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.263 | 400.5 | 400.2 | 398.3 | -2.2 | 20.0 | 0.11 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.8852 | 335.6 | 335.3 | 333.0 | -2.6 | 16.8 | 0.16 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.88968 | 1.5741 | 437.2 | 436.8 | 438.5 | +1.4 | 21.9 | 0.08 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 1.07634 | 1.8852 | 470.7 | 470.3 | 468.5 | -2.2 | 23.5 | 0.09 | within | 10 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 1.5741 | 2.5074 | 565.9 | 565.4 | 561.9 | -4.0 | 28.3 | 0.14 | within | 10 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0186 | 0.70302 | 207.2 | 206.9 | 204.3 | -2.9 | 10.4 | 0.28 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0381 | 0.0186 | -43.9 | -44.2 | -43.9 | +0.0 | 2.2 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0966 | 1.07634 | 254.9 | 254.5 | 252.9 | -2.0 | 12.7 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1818 | 0.70302 | 126.5 | 126.1 | 123.4 | -3.1 | 6.3 | 0.49 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 0.70302 | 28.2 | 27.7 | 25.2 | -3.0 | 2.0 | 1.50 | miss | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 1.5741 | 207.0 | 206.7 | 204.5 | -2.6 | 10.4 | 0.25 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.263 | 22.2 | 21.7 | 25.7 | +3.5 | 2.0 | 2.00 | miss | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.8852 | 126.5 | 126.1 | 129.8 | +3.2 | 6.3 | 0.58 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.88968 | 1.5741 | 9.0 | 8.5 | 6.0 | -3.0 | 2.0 | 1.50 | miss | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 1.07634 | 1.8852 | -5.5 | -6.0 | -3.5 | +2.0 | 2.0 | 1.25 | miss | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 1.5741 | 2.5074 | -73.5 | -73.9 | -69.6 | +3.9 | 3.7 | 1.18 | miss | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0186 | 0.70302 | 45.1 | 44.8 | 44.6 | -0.6 | 2.3 | 0.25 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0381 | 0.0186 | -72.7 | -73.1 | -73.1 | -0.5 | 3.6 | 0.13 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0966 | 1.07634 | 41.9 | 41.6 | 41.6 | -0.3 | 2.1 | 0.12 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1818 | 0.70302 | -25.9 | -26.4 | -26.4 | -0.5 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 0.70302 | -114.4 | -114.7 | -114.0 | +0.4 | 5.7 | 0.12 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 1.5741 | -48.1 | -48.4 | -48.4 | -0.3 | 2.4 | 0.13 | within | 7 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.263 | -189.5 | -189.8 | -185.2 | +4.3 | 9.5 | 0.49 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.8852 | -146.2 | -146.6 | -142.6 | +3.6 | 7.3 | 0.55 | within | 8 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.88968 | 1.5741 | -228.9 | -229.2 | -228.9 | +0.0 | 11.4 | 0.03 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 1.07634 | 1.8852 | -264.3 | -264.8 | -262.3 | +2.0 | 13.2 | 0.19 | within | 9 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 1.5741 | 2.5074 | -358.0 | -358.3 | -354.4 | +3.6 | 17.9 | 0.22 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186 | 0.70302 | 32.8 | 32.3 | 36.8 | +4.0 | 2.0 | 2.25 | miss | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0381 | 0.0186 | 347.9 | 347.6 | 348.1 | +0.3 | 17.4 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0966 | 1.07634 | -33.3 | -33.8 | -31.3 | +2.0 | 2.0 | 1.25 | miss | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1818 | 0.70302 | 113.6 | 113.3 | 118.1 | +4.4 | 5.7 | 0.85 | within | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 0.70302 | 218.4 | 218.0 | 222.6 | +4.2 | 10.9 | 0.41 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 1.5741 | -1.4 | -1.9 | 2.1 | +3.5 | 2.0 | 2.00 | miss | 8 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.263 | 211.3 | 211.0 | 210.0 | -1.3 | 10.6 | 0.12 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.8852 | 80.1 | 79.6 | 78.6 | -1.5 | 4.0 | 0.37 | within | 7 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.88968 | 1.5741 | 223.7 | 223.3 | 227.6 | +3.9 | 11.2 | 0.38 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 1.07634 | 1.8852 | 240.1 | 239.7 | 238.2 | -1.9 | 12.0 | 0.16 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 1.5741 | 2.5074 | 320.7 | 320.2 | 316.3 | -4.4 | 16.0 | 0.28 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186 | 0.70302 | 180.6 | 180.3 | 182.3 | +1.7 | 9.0 | 0.22 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0381 | 0.0186 | 383.4 | 383.1 | 383.7 | +0.3 | 19.2 | 0.03 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0966 | 1.07634 | 166.3 | 166.1 | 167.1 | +0.8 | 8.3 | 0.13 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1818 | 0.70302 | 251.9 | 251.5 | 253.9 | +2.0 | 12.6 | 0.19 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 0.70302 | 344.8 | 344.5 | 347.0 | +2.2 | 17.2 | 0.14 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 1.5741 | 242.0 | 241.7 | 243.2 | +1.1 | 12.1 | 0.13 | within | 9 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.263 | 403.8 | 403.5 | 401.6 | -2.2 | 20.2 | 0.11 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.8852 | 339.2 | 338.9 | 336.8 | -2.4 | 17.0 | 0.14 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.88968 | 1.5741 | 440.5 | 440.2 | 442.2 | +1.7 | 22.0 | 0.09 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 1.07634 | 1.8852 | 474.6 | 474.2 | 472.4 | -2.2 | 23.7 | 0.09 | within | 10 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 1.5741 | 2.5074 | 570.5 | 570.1 | 567.0 | -3.5 | 28.5 | 0.12 | within | 10 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0186 | 0.70302 | 199.2 | 198.9 | 196.5 | -2.8 | 10.0 | 0.28 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0381 | 0.0186 | -48.8 | -49.1 | -48.8 | +0.0 | 2.4 | 0.12 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0966 | 1.07634 | 246.2 | 245.8 | 244.3 | -1.9 | 12.3 | 0.16 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1818 | 0.70302 | 118.4 | 118.0 | 115.5 | -2.9 | 5.9 | 0.49 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 0.70302 | 19.7 | 19.2 | 16.7 | -3.0 | 2.0 | 1.50 | miss | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 1.5741 | 197.6 | 197.3 | 194.9 | -2.7 | 9.9 | 0.28 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.263 | 11.2 | 10.7 | 14.7 | +3.5 | 2.0 | 2.00 | miss | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.8852 | 116.1 | 115.7 | 119.4 | +3.4 | 5.8 | 0.65 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.88968 | 1.5741 | -2.7 | -3.2 | -5.7 | -3.0 | 2.0 | 1.50 | miss | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.07634 | 1.8852 | -17.9 | -18.4 | -15.9 | +2.0 | 2.0 | 1.25 | miss | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.5741 | 2.5074 | -86.5 | -86.8 | -82.7 | +3.9 | 4.3 | 0.95 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0186 | 0.70302 | 11.2 | 10.7 | 10.2 | -1.0 | 2.0 | 0.50 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0381 | 0.0186 | -122.1 | -122.5 | -122.5 | -0.4 | 6.1 | 0.06 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0966 | 1.07634 | 15.0 | 14.5 | 14.5 | -0.5 | 2.0 | 0.25 | within | 6 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1818 | 0.70302 | -60.0 | -60.4 | -61.1 | -1.1 | 3.0 | 0.38 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 0.70302 | -150.6 | -151.0 | -151.5 | -0.9 | 7.5 | 0.13 | within | 8 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 1.5741 | -70.6 | -71.0 | -71.5 | -0.9 | 3.5 | 0.25 | within | 7 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.263 | -217.5 | -217.9 | -213.5 | +4.0 | 10.9 | 0.40 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.8852 | -168.3 | -168.6 | -164.5 | +3.9 | 8.4 | 0.49 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.88968 | 1.5741 | -254.6 | -255.0 | -255.4 | -0.8 | 12.7 | 0.06 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.07634 | 1.8852 | -288.4 | -288.9 | -286.2 | +2.2 | 14.4 | 0.19 | within | 9 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.5741 | 2.5074 | -380.7 | -381.0 | -377.1 | +3.5 | 19.0 | 0.20 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0186 | 0.70302 | 23.8 | 23.3 | 27.8 | +4.0 | 2.0 | 2.25 | miss | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0381 | 0.0186 | 338.2 | 337.9 | 338.5 | +0.3 | 16.9 | 0.03 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0966 | 1.07634 | -41.7 | -42.2 | -39.7 | +2.0 | 2.1 | 1.18 | miss | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1818 | 0.70302 | 104.8 | 104.5 | 108.9 | +4.1 | 5.2 | 0.85 | within | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 0.70302 | 209.4 | 209.0 | 213.7 | +4.3 | 10.5 | 0.45 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 1.5741 | -9.7 | -10.2 | -5.7 | +4.0 | 2.0 | 2.25 | miss | 8 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.263 | 203.0 | 202.7 | 201.4 | -1.6 | 10.2 | 0.16 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.8852 | 72.4 | 71.9 | 71.0 | -1.3 | 3.6 | 0.37 | within | 7 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.88968 | 1.5741 | 215.5 | 215.2 | 219.3 | +3.8 | 10.8 | 0.38 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.07634 | 1.8852 | 232.0 | 231.7 | 230.2 | -1.8 | 11.6 | 0.16 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.5741 | 2.5074 | 312.0 | 311.5 | 308.1 | -3.9 | 15.6 | 0.25 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186 | 0.70302 | 174.9 | 174.6 | 176.6 | +1.7 | 8.7 | 0.22 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0381 | 0.0186 | 378.2 | 377.9 | 378.8 | +0.6 | 18.9 | 0.05 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0966 | 1.07634 | 159.9 | 159.6 | 161.1 | +1.3 | 8.0 | 0.19 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1818 | 0.70302 | 246.3 | 245.9 | 248.2 | +1.9 | 12.3 | 0.19 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 0.70302 | 338.8 | 338.6 | 341.0 | +2.1 | 16.9 | 0.14 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 1.5741 | 234.8 | 234.5 | 236.3 | +1.5 | 11.7 | 0.16 | within | 9 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.263 | 397.1 | 396.8 | 394.6 | -2.5 | 19.9 | 0.12 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.8852 | 331.7 | 331.4 | 329.6 | -2.1 | 16.6 | 0.12 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.88968 | 1.5741 | 433.3 | 432.9 | 435.0 | +1.7 | 21.7 | 0.09 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.07634 | 1.8852 | 466.5 | 466.1 | 464.7 | -1.8 | 23.3 | 0.08 | within | 10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.5741 | 2.5074 | 561.5 | 561.1 | 558.0 | -3.5 | 28.1 | 0.12 | within | 10 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.8852 | +1.5 | 2.0 | 1.00 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/1.8852 | +1.4 | 3.9 | 0.49 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186/0.70302 | +1.0 | 2.0 | 0.75 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.70302 | +0.5 | 2.0 | 0.50 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302/1.8852 | +1.5 | 2.0 | 1.00 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/1.8852 | +1.4 | 3.9 | 0.49 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1818/0.70302 | +1.5 | 2.0 | 1.00 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/0.70302 | +0.5 | 2.0 | 0.50 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302/1.263 | +1.5 | 2.0 | 1.00 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302/1.8852 | +1.5 | 4.0 | 0.49 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1818/0.70302 | +1.5 | 2.0 | 1.00 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186/0.70302 | +0.5 | 2.0 | 0.50 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.8852 | +2.5 | 2.0 | 1.50 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/1.8852 | +2.0 | 5.5 | 0.43 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1818/0.70302 | +2.0 | 2.0 | 1.25 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.70302 | +0.5 | 2.0 | 0.50 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302/1.8852 | +2.5 | 2.0 | 1.50 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/1.8852 | +2.3 | 5.4 | 0.49 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1818/0.70302 | +2.3 | 2.0 | 1.26 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/0.70302 | +0.5 | 2.0 | 0.50 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302/1.8852 | +2.5 | 2.0 | 1.50 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302/1.8852 | +2.5 | 5.7 | 0.49 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1818/0.70302 | +2.0 | 2.0 | 1.25 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186/0.70302 | +0.5 | 2.0 | 0.50 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.263 | +3.5 | 2.0 | 2.00 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/1.8852 | +3.7 | 7.7 | 0.55 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186/0.70302 | +4.0 | 2.0 | 2.25 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.70302 | +1.7 | 8.9 | 0.22 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302/1.263 | +3.5 | 2.0 | 2.00 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/1.8852 | +3.6 | 7.3 | 0.55 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186/0.70302 | +4.0 | 2.0 | 2.25 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/0.70302 | +1.7 | 9.0 | 0.22 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302/1.263 | +3.5 | 2.0 | 2.00 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0186/0.70302 | -1.0 | 2.0 | 0.50 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168/1.5741 | +4.0 | 2.0 | 2.25 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186/0.70302 | +1.7 | 8.7 | 0.22 |

396 points, 32 missed, 0 could not be judged, 3068 transients.
