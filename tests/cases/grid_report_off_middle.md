# Constraint grid study, round 1

Written by `crimp study -corners slow -round 1` at commit 51d8c80 from sg13g2_crimp_slow_0p90V_125C.lib (results commit 51d8c80), with points from the middle of every interval of each axis, at every index value of the other. Made-up report for the tests of crimp grid, in the form that crimp study writes, whose second pick does not lie at the middle of its interval.

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +3.2 | 1.62 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.0186/1.07634 | +0.8 | 0.40 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0391/0.70302 | +4.1 | 2.03 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0576 to 0.2208 | 0.1392/0.70302 | +1.5 | 0.74 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.2208/1.07634 | -1.2 | 0.58 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.2208/1.5741 | -0.6 | 0.30 | no |
