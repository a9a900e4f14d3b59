# Setup and hold at unseen points

Written by `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit 4381e6d (with uncommitted changes) from sg13g2_crimp_typ_1p20V_25C.lib (results commit 4381e6d (with uncommitted changes), b591419), with points from libs/grid-middles.toml. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take the reference transient settings (setup plain2, hold fine5), not characterisation's (setup fine20, hold plain5), so that the step error of the tables shows in what is judged.

The fresh runs took 801 transients in 800 s with 2 workers.

The fresh value passes and the bracket's low end fails. A point is within its bound only where both ends are, so the share is taken over both. The crossing is where the margin interpolated between the two ends is zero (the passing end where an end has no margin, marked *), and the error is the table's against the passing end. The place is the point's share of its interval on each axis, above 1 beyond the last index.

| corner | cell | check | edge | data slew (ns) | clock slew (ns) | place | fresh (ps) | low (ps) | crossing (ps) | table (ps) | error (ps) | bound (ps) | share | verdict | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | 97.2 | 96.7 | 96.90 | 97.0 | -0.2 | 4.9 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | -29.5 | -30.0 | -29.58 | -29.7 | -0.2 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | 96.4 | 95.9 | 96.04 | 95.3 | -1.0 | 4.8 | 0.22 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 31.8 | 31.3 | 31.64 | 31.6 | -0.2 | 2.0 | 0.15 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | -30.7 | -31.2 | -30.81 | -30.9 | -0.2 | 2.0 | 0.17 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168 | 1.5741 | 0.00/0.50 | 34.3 | 33.8 | 34.20 | 33.1 | -1.2 | 2.0 | 0.60 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | -55.2 | -55.5 | -55.43 | -55.5 | -0.3 | 2.8 | 0.11 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | -17.6 | -18.1 | -17.77 | -17.9 | -0.3 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.88968 | 1.5741 | 0.00/0.50 | -69.9 | -70.4 | -70.34 | -71.2 | -1.3 | 3.5 | 0.37 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.07634 | 1.8852 | 0.00/0.00 | -83.6 | -84.1 | -84.00 | -84.1 | -0.4 | 4.2 | 0.11 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | -125.3 | -125.8 | -125.36 | -123.2 | +2.1 | 6.3 | 0.41 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 9.4 | 8.9 | 9.18 | 8.8 | -0.5 | 2.0 | 0.26 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | -49.3 | -49.5 | -49.53 | -49.7 | -0.4 | 2.5 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | -4.1 | -4.6 | -4.28 | -4.5 | -0.4 | 2.0 | 0.22 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | -47.4 | -47.6 | -47.63 | -48.1 | -0.7 | 2.4 | 0.31 | within | 5 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | -97.9 | -98.4 | -98.23 | -98.7 | -0.8 | 4.9 | 0.16 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | -66.6 | -67.1 | -67.08 | -67.5 | -0.9 | 3.3 | 0.27 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | -129.1 | -129.5 | -129.12 | -127.0 | +2.1 | 6.5 | 0.38 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | -110.0 | -110.5 | -110.23 | -108.1 | +1.8 | 5.5 | 0.42 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | -144.2 | -144.6 | -144.19 | -144.7 | -0.5 | 7.2 | 0.07 | within | 6 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | -157.3 | -157.8 | -157.31 | -156.2 | +1.0 | 7.9 | 0.20 | within | 7 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | -191.1 | -191.6 | -191.17 | -189.5 | +1.6 | 9.6 | 0.22 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | -31.1 | -31.6 | -31.26 | -31.3 | -0.2 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | 128.0 | 127.5 | 127.85 | 127.9 | -0.1 | 6.4 | 0.07 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0966 | 1.07634 | 0.00/0.00 | -37.0 | -37.5 | -37.15 | -37.1 | -0.1 | 2.0 | 0.19 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 36.9 | 36.4 | 36.71 | 36.8 | -0.1 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | 111.2 | 110.9 | 111.16 | 111.3 | +0.1 | 5.6 | 0.07 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.39168 | 1.5741 | 0.00/0.00 | 29.5 | 29.0 | 29.33 | 29.4 | -0.0 | 2.0 | 0.23 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | 137.6 | 137.2 | 137.56 | 137.6 | +0.0 | 6.9 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | 91.1 | 90.6 | 90.69 | 90.7 | -0.4 | 4.6 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.88968 | 1.5741 | 0.00/0.00 | 153.8 | 153.4 | 153.80 | 153.9 | +0.0 | 7.7 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | 168.7 | 168.4 | 168.73 | 167.1 | -1.6 | 8.4 | 0.19 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | 215.3 | 214.8 | 215.26 | 212.7 | -2.6 | 10.8 | 0.24 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186 | 0.70302 | 0.00/0.00 | 34.4 | 33.9 | 34.17 | 33.8 | -0.6 | 2.0 | 0.30 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | 127.5 | 127.0 | 127.19 | 127.1 | -0.4 | 6.4 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | 43.2 | 42.7 | 42.79 | 43.2 | +0.0 | 2.2 | 0.22 | within | 5 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1818 | 0.70302 | 0.00/0.00 | 93.0 | 92.6 | 92.94 | 92.9 | -0.0 | 4.6 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 0.70302 | 0.00/0.00 | 151.3 | 150.8 | 151.17 | 151.1 | -0.2 | 7.6 | 0.05 | within | 7 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | 106.3 | 105.8 | 106.14 | 107.0 | +0.8 | 5.3 | 0.24 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | 179.1 | 178.6 | 178.94 | 176.7 | -2.4 | 9.0 | 0.27 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | 152.4 | 152.0 | 152.26 | 150.1 | -2.3 | 7.6 | 0.31 | within | 8 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | 193.0 | 192.5 | 192.96 | 194.1 | +1.1 | 9.6 | 0.16 | within | 10 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | 205.4 | 205.0 | 205.26 | 204.1 | -1.3 | 10.3 | 0.12 | within | 9 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | 239.5 | 239.1 | 239.48 | 237.7 | -1.9 | 12.0 | 0.16 | within | 9 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | 98.7 | 98.2 | 98.42 | 98.5 | -0.2 | 4.9 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | -28.0 | -28.5 | -28.12 | -28.2 | -0.2 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | 97.7 | 97.2 | 97.40 | 96.7 | -1.0 | 4.9 | 0.21 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 33.5 | 33.0 | 33.32 | 33.2 | -0.2 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | -28.5 | -29.0 | -28.61 | -28.7 | -0.2 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168 | 1.5741 | 0.00/0.50 | 36.0 | 35.5 | 35.82 | 34.8 | -1.2 | 2.0 | 0.59 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | -52.8 | -53.1 | -53.08 | -53.2 | -0.3 | 2.6 | 0.12 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | -15.6 | -16.1 | -15.76 | -15.8 | -0.3 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.88968 | 1.5741 | 0.00/0.50 | -67.5 | -68.0 | -67.91 | -68.7 | -1.3 | 3.4 | 0.38 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.07634 | 1.8852 | 0.00/0.00 | -81.1 | -81.6 | -81.46 | -81.5 | -0.4 | 4.1 | 0.10 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | -122.3 | -122.8 | -122.41 | -120.3 | +2.1 | 6.1 | 0.42 | within | 7 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 11.2 | 10.7 | 11.06 | 10.8 | -0.5 | 2.0 | 0.24 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | -45.3 | -45.8 | -45.53 | -45.6 | -0.3 | 2.3 | 0.13 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | -2.5 | -3.0 | -2.65 | -2.9 | -0.4 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | -45.4 | -45.9 | -45.63 | -46.1 | -0.7 | 2.3 | 0.29 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | -95.5 | -96.0 | -95.89 | -96.3 | -0.7 | 4.8 | 0.16 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | -65.0 | -65.5 | -65.41 | -65.8 | -0.9 | 3.2 | 0.27 | within | 5 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | -127.0 | -127.3 | -127.06 | -125.0 | +2.1 | 6.4 | 0.37 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | -108.1 | -108.6 | -108.43 | -106.4 | +1.8 | 5.4 | 0.42 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | -142.1 | -142.5 | -142.17 | -142.6 | -0.5 | 7.1 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | -155.3 | -155.7 | -155.30 | -154.2 | +1.0 | 7.8 | 0.19 | within | 6 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | -189.1 | -189.6 | -189.11 | -187.4 | +1.6 | 9.5 | 0.23 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | -29.9 | -30.4 | -30.10 | -30.2 | -0.2 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | 129.6 | 129.1 | 129.48 | 129.6 | -0.1 | 6.5 | 0.07 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0966 | 1.07634 | 0.00/0.00 | -35.9 | -36.4 | -36.09 | -36.0 | -0.1 | 2.0 | 0.20 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 38.1 | 37.6 | 37.88 | 38.0 | -0.1 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | 112.4 | 112.1 | 112.37 | 112.4 | +0.0 | 5.6 | 0.07 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.39168 | 1.5741 | 0.00/0.00 | 30.5 | 30.0 | 30.39 | 30.5 | -0.1 | 2.0 | 0.21 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | 138.8 | 138.4 | 138.76 | 138.8 | +0.0 | 6.9 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | 92.3 | 91.8 | 91.84 | 91.9 | -0.4 | 4.6 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.88968 | 1.5741 | 0.00/0.00 | 155.0 | 154.6 | 155.02 | 155.1 | +0.0 | 7.8 | 0.06 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | 170.0 | 169.7 | 169.98 | 168.4 | -1.6 | 8.5 | 0.19 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | 216.6 | 216.2 | 216.61 | 214.0 | -2.6 | 10.8 | 0.24 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186 | 0.70302 | 0.00/0.00 | 35.6 | 35.3 | 35.31 | 34.9 | -0.6 | 2.0 | 0.30 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | 128.8 | 128.3 | 128.54 | 128.5 | -0.3 | 6.4 | 0.05 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | 44.5 | 44.0 | 44.08 | 44.4 | -0.0 | 2.2 | 0.20 | within | 5 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.1818 | 0.70302 | 0.00/0.00 | 94.1 | 93.8 | 94.11 | 94.1 | -0.0 | 4.7 | 0.08 | within | 6 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 0.70302 | 0.00/0.00 | 152.6 | 152.1 | 152.50 | 152.5 | -0.2 | 7.6 | 0.04 | within | 7 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | 107.8 | 107.3 | 107.66 | 108.6 | +0.7 | 5.4 | 0.23 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | 180.8 | 180.6 | 180.63 | 178.3 | -2.5 | 9.0 | 0.28 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | 154.2 | 153.7 | 154.00 | 151.8 | -2.4 | 7.7 | 0.31 | within | 8 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | 194.8 | 194.3 | 194.79 | 195.9 | +1.1 | 9.7 | 0.16 | within | 10 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | 207.3 | 207.0 | 207.22 | 206.0 | -1.3 | 10.4 | 0.12 | within | 9 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | 241.7 | 241.3 | 241.64 | 239.8 | -1.9 | 12.1 | 0.16 | within | 9 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | 95.9 | 95.4 | 95.55 | 95.7 | -0.3 | 4.8 | 0.05 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | -31.2 | -31.7 | -31.30 | -31.4 | -0.2 | 2.0 | 0.14 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.0966 | 1.07634 | 0.00/0.50 | 96.3 | 95.8 | 95.86 | 95.1 | -1.1 | 4.8 | 0.23 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 30.3 | 29.8 | 30.17 | 30.1 | -0.2 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | -32.6 | -33.1 | -32.66 | -32.7 | -0.1 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.39168 | 1.5741 | 0.00/0.00 | 35.9 | 35.4 | 35.76 | 35.7 | -0.2 | 2.0 | 0.16 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | -54.7 | -55.2 | -54.86 | -54.9 | -0.2 | 2.7 | 0.11 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | -14.8 | -15.3 | -14.91 | -15.0 | -0.2 | 2.0 | 0.17 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.88968 | 1.5741 | 0.00/0.00 | -68.2 | -68.4 | -68.43 | -68.5 | -0.3 | 3.4 | 0.09 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.07634 | 1.8852 | 0.00/0.00 | -80.6 | -81.0 | -81.00 | -81.0 | -0.5 | 4.0 | 0.11 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | -120.8 | -121.3 | -121.09 | -119.0 | +1.8 | 6.0 | 0.37 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 5.2 | 4.7 | 5.04 | 4.6 | -0.6 | 2.0 | 0.32 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | -56.0 | -56.4 | -56.33 | -56.5 | -0.5 | 2.8 | 0.19 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | -7.8 | -8.1 | -8.07 | -8.4 | -0.5 | 2.0 | 0.26 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | -51.7 | -52.0 | -52.01 | -52.6 | -0.9 | 2.6 | 0.36 | within | 5 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | -103.3 | -103.6 | -103.33 | -103.9 | -0.6 | 5.2 | 0.12 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | -70.8 | -71.3 | -71.15 | -71.6 | -0.9 | 3.5 | 0.25 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | -134.0 | -134.5 | -134.02 | -131.9 | +2.0 | 6.7 | 0.38 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | -114.6 | -115.1 | -114.68 | -112.6 | +2.1 | 5.7 | 0.44 | within | 6 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | -149.1 | -149.6 | -149.13 | -149.7 | -0.6 | 7.5 | 0.08 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | -162.2 | -162.7 | -162.30 | -161.2 | +1.0 | 8.1 | 0.18 | within | 7 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | -196.1 | -196.6 | -196.38 | -194.7 | +1.5 | 9.8 | 0.20 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0186 | 0.70302 | 0.00/0.00 | -33.7 | -34.2 | -33.87 | -34.0 | -0.3 | 2.0 | 0.13 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0381 | 0.0186 | 0.50/0.00 | 124.9 | 124.4 | 124.80 | 124.9 | -0.0 | 6.2 | 0.08 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0966 | 1.07634 | 0.00/0.00 | -39.5 | -40.0 | -39.70 | -39.6 | -0.1 | 2.0 | 0.19 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.1818 | 0.70302 | 0.00/0.00 | 34.2 | 33.7 | 34.04 | 34.1 | -0.1 | 2.0 | 0.18 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 0.70302 | 0.00/0.00 | 108.4 | 108.1 | 108.34 | 108.4 | +0.1 | 5.4 | 0.07 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168 | 1.5741 | 0.00/0.00 | 26.7 | 26.2 | 26.58 | 26.7 | -0.0 | 2.0 | 0.24 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.263 | 0.00/0.00 | 134.5 | 134.2 | 134.49 | 134.5 | -0.0 | 6.7 | 0.05 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302 | 1.8852 | 0.00/0.00 | 88.0 | 87.5 | 87.55 | 87.6 | -0.4 | 4.4 | 0.09 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.88968 | 1.5741 | 0.00/0.00 | 150.6 | 150.2 | 150.53 | 150.6 | +0.0 | 7.5 | 0.06 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.07634 | 1.8852 | 0.50/0.00 | 165.3 | 165.0 | 165.27 | 163.7 | -1.6 | 8.3 | 0.19 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.5741 | 2.5074 | 0.50/1.00 | 211.9 | 211.4 | 211.44 | 208.8 | -3.1 | 10.6 | 0.29 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186 | 0.70302 | 0.00/0.50 | 33.6 | 33.1 | 33.46 | 34.1 | +0.5 | 2.0 | 0.50 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0381 | 0.0186 | 0.50/0.00 | 127.4 | 126.9 | 127.07 | 126.9 | -0.5 | 6.4 | 0.07 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0966 | 1.07634 | 0.00/0.50 | 42.4 | 42.1 | 42.15 | 42.6 | +0.1 | 2.1 | 0.22 | within | 5 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1818 | 0.70302 | 0.00/0.50 | 92.6 | 92.1 | 92.26 | 93.1 | +0.6 | 4.6 | 0.23 | within | 6 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 0.70302 | 0.00/0.50 | 150.5 | 150.0 | 150.47 | 151.5 | +1.0 | 7.5 | 0.20 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.39168 | 1.5741 | 0.00/0.50 | 105.8 | 105.3 | 105.55 | 106.4 | +0.6 | 5.3 | 0.21 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.263 | 0.50/0.00 | 178.8 | 178.3 | 178.52 | 176.3 | -2.5 | 8.9 | 0.28 | within | 7 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.70302 | 1.8852 | 0.50/0.00 | 151.8 | 151.4 | 151.68 | 149.5 | -2.3 | 7.6 | 0.31 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.88968 | 1.5741 | 0.00/0.50 | 192.8 | 192.5 | 192.54 | 193.6 | +0.8 | 9.6 | 0.12 | within | 8 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.07634 | 1.8852 | 0.50/0.00 | 204.9 | 204.6 | 204.81 | 203.6 | -1.3 | 10.2 | 0.12 | within | 9 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 1.5741 | 2.5074 | 0.50/1.00 | 239.0 | 238.6 | 238.98 | 237.2 | -1.9 | 12.0 | 0.16 | within | 9 |

Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.39168/1.5741 | -1.2 | 2.0 | 0.60 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/1.8852 | +1.8 | 5.5 | 0.42 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 1.5741/2.5074 | -2.6 | 10.8 | 0.24 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.70302/1.8852 | -2.3 | 7.6 | 0.31 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.39168/1.5741 | -1.2 | 2.0 | 0.59 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/1.8852 | +1.8 | 5.4 | 0.42 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 1.5741/2.5074 | -2.6 | 10.8 | 0.24 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.70302/1.8852 | -2.4 | 7.7 | 0.31 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 1.5741/2.5074 | +1.8 | 6.0 | 0.37 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302/1.8852 | +2.1 | 5.7 | 0.44 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 1.5741/2.5074 | -3.1 | 10.6 | 0.29 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186/0.70302 | +0.5 | 2.0 | 0.50 |

132 points, 0 missed, 0 could not be judged, 801 transients.
