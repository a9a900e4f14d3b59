# SDF triplets of sample

Written by `crimp sdf -fresh build/lib -design designs/sample.v` at commit f1fdb86 into `build/sdf/sample.sdf`, from the design `designs/sample.v` with `designs/sample.sdc` and the Liberty files `libs/fast/sg13g2_crimp_fast_1p32V_m40C.lib` (fast), `build/lib/typ/sg13g2_crimp_typ_1p20V_25C.lib` (typ), `libs/slow/sg13g2_crimp_slow_0p90V_125C.lib` (slow). The min field holds the fast corner, typ the typical corner and max the slow corner, each its own corner's number; no triplet is sorted. Values are in the SDF's TIMESCALE, 1ns.

The SDF holds 4 IOPATH, 2 SETUP and 2 HOLD entries.

## Triplets not ordered min <= typ <= max

1 values are not ordered. For an IOPATH the edge is the output's; for a check it is the data edge.

| instance | cell | entry | edge | min (fast) | typ | max (slow) |
|---|---|---|---|---|---|---|
| u_dfrbp_1 | sg13g2_dfrbp_1 | HOLD posedge D posedge CLK | rise | -0.0485 | -0.0581 | -0.0698 |

## Slow setup and hold against the typical value scaled by clock-to-Q

For each SETUP and HOLD entry: the typical value times the slow-to-typical ratio of the same instance's clock-to-Q (its IOPATH from the clock to Q, at Q's edge that the data edge makes: a rising D gives a rising Q), against the slow value that the slow corner's own tables give. The difference is slow less scaled, in ps: what scaling the typical values by hand would get wrong.

| instance | cell | check | data edge | typ | max (slow) | clock-to-Q ratio | typ scaled | slow less scaled (ps) |
|---|---|---|---|---|---|---|---|---|
| u_dfrbp_1 | sg13g2_dfrbp_1 | HOLD | posedge D | -0.0581 | -0.0698 | 2.1938 | -0.1275 | +57.7 |
| u_dfrbp_1 | sg13g2_dfrbp_1 | HOLD | negedge D | -0.0060 | 0.0148 | 2.2352 | -0.0134 | +28.2 |
| u_dfrbp_1 | sg13g2_dfrbp_1 | SETUP | posedge D | 0.1131 | 0.3092 | 2.1938 | 0.2481 | +61.1 |
| u_dfrbp_1 | sg13g2_dfrbp_1 | SETUP | negedge D | 0.0863 | 0.2522 | 2.2352 | 0.1929 | +59.3 |

The largest difference is +61.1 ps.
