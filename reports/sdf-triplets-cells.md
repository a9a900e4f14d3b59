# SDF triplets of cells

Written by `crimp sdf -lib libs -design designs/cells.v` at commit f1fdb86 into `build/sdf/cells.sdf`, from the design `designs/cells.v` with `designs/cells.sdc` and the Liberty files `libs/fast/sg13g2_crimp_fast_1p32V_m40C.lib` (fast), `libs/typ/sg13g2_crimp_typ_1p20V_25C.lib` (typ), `libs/slow/sg13g2_crimp_slow_0p90V_125C.lib` (slow). The min field holds the fast corner, typ the typical corner and max the slow corner, each its own corner's number; no triplet is sorted. Values are in the SDF's TIMESCALE, 1ns.

The SDF holds 10 IOPATH, 6 SETUP and 6 HOLD entries.

## Triplets not ordered min <= typ <= max

5 values are not ordered. For an IOPATH the edge is the output's; for a check it is the data edge.

| instance | cell | entry | edge | min (fast) | typ | max (slow) |
|---|---|---|---|---|---|---|
| u_dfrbp_1 | sg13g2_dfrbp_1 | HOLD posedge D posedge CLK | rise | -0.0485 | -0.0581 | -0.0698 |
| u_dfrbp_2 | sg13g2_dfrbp_2 | HOLD posedge D posedge CLK | rise | -0.1289 | -0.1729 | -0.2574 |
| u_dfrbp_2 | sg13g2_dfrbp_2 | HOLD negedge D posedge CLK | fall | -0.1111 | -0.1530 | -0.2503 |
| u_dfrbpq_1 | sg13g2_dfrbpq_1 | HOLD posedge D posedge CLK | rise | -0.2145 | -0.3081 | -0.6272 |
| u_dfrbpq_1 | sg13g2_dfrbpq_1 | HOLD negedge D posedge CLK | fall | -0.2266 | -0.3182 | -0.5880 |

## Slow setup and hold against the typical value scaled by clock-to-Q

For each SETUP and HOLD entry: the typical value times the slow-to-typical ratio of the same instance's clock-to-Q (its IOPATH from the clock to Q, at Q's edge that the data edge makes: a rising D gives a rising Q), against the slow value that the slow corner's own tables give. The difference is slow less scaled, in ps: what scaling the typical values by hand would get wrong.

| instance | cell | check | data edge | typ | max (slow) | clock-to-Q ratio | typ scaled | slow less scaled (ps) |
|---|---|---|---|---|---|---|---|---|
| u_dfrbp_1 | sg13g2_dfrbp_1 | HOLD | posedge D | -0.0581 | -0.0698 | 2.1938 | -0.1275 | +57.7 |
| u_dfrbp_1 | sg13g2_dfrbp_1 | HOLD | negedge D | -0.0060 | 0.0148 | 2.2352 | -0.0134 | +28.2 |
| u_dfrbp_1 | sg13g2_dfrbp_1 | SETUP | posedge D | 0.1131 | 0.3092 | 2.1938 | 0.2481 | +61.1 |
| u_dfrbp_1 | sg13g2_dfrbp_1 | SETUP | negedge D | 0.0863 | 0.2522 | 2.2352 | 0.1929 | +59.3 |
| u_dfrbp_2 | sg13g2_dfrbp_2 | HOLD | posedge D | -0.1729 | -0.2574 | 2.2973 | -0.3972 | +139.8 |
| u_dfrbp_2 | sg13g2_dfrbp_2 | HOLD | negedge D | -0.1530 | -0.2503 | 2.4036 | -0.3677 | +117.4 |
| u_dfrbp_2 | sg13g2_dfrbp_2 | SETUP | posedge D | 0.2716 | 0.5968 | 2.2973 | 0.6240 | -27.2 |
| u_dfrbp_2 | sg13g2_dfrbp_2 | SETUP | negedge D | 0.2800 | 0.5663 | 2.4036 | 0.6730 | -106.7 |
| u_dfrbpq_1 | sg13g2_dfrbpq_1 | HOLD | posedge D | -0.3081 | -0.6272 | 2.2503 | -0.6933 | +66.1 |
| u_dfrbpq_1 | sg13g2_dfrbpq_1 | HOLD | negedge D | -0.3182 | -0.5880 | 2.3506 | -0.7480 | +160.0 |
| u_dfrbpq_1 | sg13g2_dfrbpq_1 | SETUP | posedge D | 0.4448 | 1.0663 | 2.2503 | 1.0009 | +65.4 |
| u_dfrbpq_1 | sg13g2_dfrbpq_1 | SETUP | negedge D | 0.4915 | 1.0664 | 2.3506 | 1.1553 | -88.9 |

The largest difference is +160.0 ps.
