# Constraint grid study, round 2

Written by `crimp study -lib build/lib -corners slow -round 2 -jobs 6 -out build/study/round-2-slow.md` at commit f85932d (with uncommitted changes) from sg13g2_crimp_slow_0p90V_125C.lib (results commit 08e73f6, f85932d (with uncommitted changes)), with points from the middle of each half of every interval that round 1 split, at every index value of the other axis. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take characterisation's transient settings (setup fine20, hold plain5), because the study judges interpolation alone. The error is the table's against the crossing of the margin inside the fresh bracket, or against both ends of the bracket where an end has no margin.

The fresh runs took 7270 transients in 1399 s with 6 workers.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.60969/0.88968 | +1.2 | 2.0 | 0.58 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.60969/2.5074 | +1.0 | 3.9 | 0.24 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186/0.60969 | +1.6 | 3.0 | 0.54 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0966/2.35185 | +0.2 | 2.0 | 0.12 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.60969/0.88968 | +1.2 | 2.0 | 0.58 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.60969/2.5074 | +1.0 | 3.6 | 0.27 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186/0.60969 | +1.7 | 3.1 | 0.56 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/2.04075 | +0.5 | 2.0 | 0.24 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.60969/0.88968 | +1.2 | 2.0 | 0.58 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.60969/2.5074 | +0.9 | 4.5 | 0.21 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168/1.41855 | +1.0 | 2.0 | 0.52 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 0.70302 | 0.39168/0.60969 | -0.9 | 0.45 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.70302 to 0.88968 | 0.51636/0.79635 | -0.6 | 0.32 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.88968 to 1.07634 | 0.51636/0.98301 | -0.5 | 0.26 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.07634 to 1.263 | 0.70302/1.16967 | -0.4 | 0.20 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 1.5741 | 0.88968/1.41855 | -0.8 | 0.41 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.5741 to 1.8852 | 0.88968/1.72965 | -0.6 | 0.30 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.8852 to 2.1963 | 1.07634/2.04075 | -0.5 | 0.23 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 2.1963 to 2.5074 | 1.263/2.35185 | -0.3 | 0.17 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/0.88968 | +1.2 | 0.58 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.5741 | +0.8 | 0.40 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.88968 to 1.07634 | 0.98301/1.5741 | +0.6 | 0.30 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.07634 to 1.263 | 1.16967/1.8852 | +0.5 | 0.23 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 1.5741 | 1.41855/2.5074 | +1.1 | 0.53 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.5741 to 1.8852 | 1.72965/2.5074 | +0.8 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.1818 to 0.2244 | 0.0186/0.2031 | -0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.2244 to 0.267 | 0.0576/0.2457 | -0.3 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | +1.0 | 0.24 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | +0.9 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +1.6 | 0.54 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0966/0.79635 | +0.9 | 0.44 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.07634 | 0.1818/0.98301 | +0.6 | 0.32 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.07634 to 1.263 | 0.1818/1.16967 | +0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.5741 | 0.267/1.41855 | +1.0 | 0.52 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.5741 to 1.8852 | 0.51636/1.72965 | +0.8 | 0.41 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.8852 to 2.1963 | 0.51636/2.04075 | +0.6 | 0.31 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 2.1963 to 2.5074 | 0.70302/2.35185 | +0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.8852 | -0.4 | 0.22 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.3 | 0.14 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.8852 to 2.1963 | 0.0576/2.04075 | +0.3 | 0.11 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 2.1963 to 2.5074 | 0.0966/2.35185 | +0.2 | 0.12 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.51636 to 0.70302 | 0.39168/0.60969 | -0.9 | 0.45 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.70302 to 0.88968 | 0.51636/0.79635 | -0.6 | 0.32 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.88968 to 1.07634 | 0.51636/0.98301 | -0.5 | 0.26 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.07634 to 1.263 | 0.70302/1.16967 | -0.4 | 0.20 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.263 to 1.5741 | 0.88968/1.41855 | -0.8 | 0.41 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.5741 to 1.8852 | 0.88968/1.72965 | -0.6 | 0.31 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.8852 to 2.1963 | 1.07634/2.04075 | -0.5 | 0.23 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 2.1963 to 2.5074 | 1.263/2.35185 | -0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/0.88968 | +1.2 | 0.58 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.263 | +0.8 | 0.39 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.88968 to 1.07634 | 0.98301/1.5741 | +0.6 | 0.31 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.07634 to 1.263 | 1.16967/1.8852 | +0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.263 to 1.5741 | 1.41855/2.5074 | +1.0 | 0.52 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.5741 to 1.8852 | 1.72965/2.5074 | +0.8 | 0.13 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.1818 to 0.2244 | 0.0186/0.2031 | -0.4 | 0.18 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.2244 to 0.267 | 0.0186/0.2457 | -0.4 | 0.18 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | +1.0 | 0.27 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | +0.9 | 0.14 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +1.7 | 0.56 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0576/0.79635 | +0.9 | 0.43 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.88968 to 1.07634 | 0.0186/0.98301 | +0.9 | 0.35 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.07634 to 1.263 | 0.267/1.16967 | +0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.263 to 1.5741 | 0.39168/1.41855 | +1.1 | 0.53 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.5741 to 1.8852 | 0.51636/1.72965 | +0.8 | 0.41 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.8852 to 2.1963 | 0.51636/2.04075 | +0.6 | 0.31 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 2.1963 to 2.5074 | 0.70302/2.35185 | +0.5 | 0.26 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.8852 | -0.4 | 0.22 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.2 | 0.12 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 1.8852 to 2.1963 | 0.0186/2.04075 | +0.5 | 0.24 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 2.1963 to 2.5074 | 0.0576/2.35185 | +0.3 | 0.13 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.51636 to 0.70302 | 0.39168/0.60969 | -0.9 | 0.44 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.70302 to 0.88968 | 0.51636/0.79635 | -0.7 | 0.33 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.88968 to 1.07634 | 0.51636/0.98301 | -0.5 | 0.24 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.07634 to 1.263 | 0.70302/1.16967 | -0.4 | 0.19 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.263 to 1.5741 | 0.70302/1.41855 | -0.8 | 0.40 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.5741 to 1.8852 | 0.88968/1.72965 | -0.6 | 0.29 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.8852 to 2.1963 | 1.07634/2.04075 | -0.4 | 0.22 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 2.1963 to 2.5074 | 1.07634/2.35185 | -0.4 | 0.16 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/0.88968 | +1.2 | 0.58 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.5741 | +0.8 | 0.39 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.88968 to 1.07634 | 0.98301/1.8852 | +0.6 | 0.30 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.07634 to 1.263 | 1.16967/2.1963 | +0.5 | 0.24 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.263 to 1.5741 | 1.41855/2.5074 | +1.1 | 0.52 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.5741 to 1.8852 | 1.72965/2.5074 | +0.8 | 0.12 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.51636 to 0.70302 | 0.0576/0.60969 | -0.4 | 0.20 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.70302 to 0.88968 | 0.0186/0.79635 | -0.3 | 0.13 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | +0.9 | 0.21 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | +0.9 | 0.11 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +1.2 | 0.46 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0186/0.79635 | +0.9 | 0.46 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.88968 to 1.07634 | 0.1818/0.98301 | +0.7 | 0.33 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.07634 to 1.263 | 0.1818/1.16967 | +0.5 | 0.25 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.263 to 1.5741 | 0.39168/1.41855 | +1.0 | 0.52 | yes |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.5741 to 1.8852 | 0.51636/1.72965 | +0.8 | 0.40 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.8852 to 2.1963 | 0.51636/2.04075 | +0.6 | 0.30 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 2.1963 to 2.5074 | 0.70302/2.35185 | +0.5 | 0.25 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/2.1963 | -0.4 | 0.21 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.3 | 0.13 | no |

1172 points, 0 missed, 0 could not be judged, 7270 transients.
