# Constraint grid study, round 2

Written by `crimp study -lib build/lib -corners fast -round 2 -jobs 2 -out build/study/round-2-fast.md` at commit e37d434 (with uncommitted changes) from sg13g2_crimp_fast_1p32V_m40C.lib (results commit 30a9085 (with uncommitted changes), b591419), with points from the middle of each half of every interval that round 1 split, at every index value of the other axis. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take characterisation's transient settings (setup fine20, hold plain5), because the study judges interpolation alone. The error is the table's against the crossing of the margin inside the fresh bracket, or against both ends of the bracket where an end has no margin.

The fresh runs took 1946 transients in 531 s with 2 workers.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.60969/1.263 | +0.5 | 2.0 | 0.26 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.60969/2.5074 | -0.6 | 2.0 | 0.30 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.60969/1.263 | +0.5 | 2.0 | 0.27 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.60969/2.5074 | -0.6 | 2.0 | 0.30 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.60969/1.263 | +0.5 | 2.0 | 0.25 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.60969/2.5074 | -0.7 | 2.0 | 0.36 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.1392 | 0.1179/0.0576 | +0.4 | 0.19 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.1392 to 0.1818 | 0.1605/0.39168 | +0.2 | 0.11 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.263 | +0.5 | 0.26 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.8852 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +0.5 | 0.23 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0576/0.79635 | +0.3 | 0.16 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | -0.6 | 0.30 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.4 | 0.19 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0966 to 0.1392 | 0.1179/0.0576 | +0.4 | 0.20 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.1392 to 0.1818 | 0.1605/0.39168 | +0.2 | 0.11 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.263 | +0.5 | 0.27 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.8852 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.1818/0.60969 | +0.5 | 0.23 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0966/0.79635 | +0.3 | 0.15 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | -0.6 | 0.30 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.5 | 0.19 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0966 to 0.1392 | 0.1179/0.0576 | +0.4 | 0.20 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.1392 to 0.1818 | 0.1605/0.267 | +0.2 | 0.12 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.263 | +0.5 | 0.25 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.8852 | +0.3 | 0.17 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.1818/0.60969 | +0.7 | 0.33 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0966/0.79635 | +0.3 | 0.17 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.263 to 1.5741 | 0.39168/1.41855 | +0.3 | 0.17 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.5741 to 1.8852 | 0.267/1.72965 | +0.4 | 0.20 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | -0.7 | 0.36 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.8852 | -0.6 | 0.17 | no |

302 points, 0 missed, 0 could not be judged, 1946 transients.
