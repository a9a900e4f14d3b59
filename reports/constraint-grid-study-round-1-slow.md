# Constraint grid study, round 1

Written by `crimp study -lib build/lib -corners slow -jobs 6 -out build/study/round-1-slow.md` at commit e37d434 (with uncommitted changes) from sg13g2_crimp_slow_0p90V_125C.lib (results commit b591419), with points from the middle of every interval of each axis, at every index value of the other. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take characterisation's transient settings (setup fine20, hold plain5), because the study judges interpolation alone. The error is the table's against the crossing of the margin inside the fresh bracket, or against both ends of the bracket where an end has no margin.

The fresh runs took 17274 transients in 2483 s with 6 workers.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.263 | +3.7 | 2.0 | 1.87 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/2.5074 | +3.6 | 5.6 | 0.64 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186/0.70302 | +4.1 | 2.0 | 2.03 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/2.1963 | +1.1 | 2.0 | 0.54 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302/1.263 | +3.8 | 2.0 | 1.88 |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | 0.0186/0.2244 | -1.6 | 2.0 | 0.78 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.0186/0.70302 | +4.4 | 2.0 | 2.18 |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/2.1963 | +1.0 | 2.0 | 0.52 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302/1.263 | +3.7 | 2.0 | 1.87 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.0576/0.70302 | -1.2 | 2.0 | 0.62 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.0186/0.70302 | +4.2 | 2.0 | 2.10 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0576/2.1963 | +1.0 | 2.0 | 0.49 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.3 | 0.16 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.1 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.1818/0.1392 | -0.2 | 0.07 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.1818/0.2244 | -0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.267/0.32934 | -0.9 | 0.43 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.267/0.45402 | -0.6 | 0.30 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.39168/0.70302 | -3.1 | 1.53 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.51636/1.07634 | -1.8 | 0.66 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.88968/1.5741 | -2.8 | 1.41 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 1.263/2.1963 | -1.5 | 0.76 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0576 | -0.1 | 0.05 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0966 | -0.0 | 0.02 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +0.3 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.0576 | +0.2 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.51636 | +0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.51636 | +0.6 | 0.21 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.263 | +3.7 | 1.87 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/1.8852 | +2.2 | 1.08 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +3.9 | 0.96 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +2.7 | 0.22 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.3 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0966/0.1392 | +0.1 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | -1.2 | 0.60 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | -0.9 | 0.43 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.0576/0.45402 | -0.2 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0966/0.70302 | -1.0 | 0.48 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0966/1.07634 | -0.4 | 0.20 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.1818/1.5741 | -0.8 | 0.39 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.267/2.1963 | -0.5 | 0.26 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | -0.2 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.88968 | -0.1 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +0.4 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/0.1818 | +0.3 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/0.267 | +0.8 | 0.11 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.4 | 0.19 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +3.6 | 0.64 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +2.2 | 0.19 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +3.5 | 0.19 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.88968 | +3.0 | 0.10 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.39168/0.0381 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | -0.0 | 0.00 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | -0.4 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.5 | 0.04 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0186/0.32934 | +1.2 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +1.0 | 0.17 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +4.1 | 2.03 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.0966/1.07634 | +2.2 | 1.08 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | +3.7 | 1.83 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | +2.3 | 0.75 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | -0.2 | 0.12 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | -0.3 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/1.263 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | -0.1 | 0.07 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | -0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.4 | 0.69 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.9 | 0.30 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -4.3 | 0.27 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -3.0 | 0.11 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.39168/0.0381 | +0.5 | 0.02 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0966/0.0771 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.6 | 0.10 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +1.1 | 0.08 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +1.4 | 0.11 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0576/0.45402 | +0.6 | 0.05 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +2.0 | 0.23 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | +1.0 | 0.15 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0576/1.5741 | +1.3 | 0.28 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0186/2.1963 | +1.1 | 0.54 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/2.5074 | +0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/2.5074 | +0.0 | 0.02 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.1 | 0.02 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.3 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.6 | 0.19 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -2.1 | 0.10 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -3.5 | 0.12 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -2.3 | 0.06 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0966/0.0771 | -0.1 | 0.05 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.1818/0.1392 | -0.2 | 0.07 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.1818/0.2244 | -0.3 | 0.15 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.267/0.32934 | -0.8 | 0.42 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.267/0.45402 | -0.6 | 0.30 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.39168/0.70302 | -3.0 | 1.52 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.51636/1.07634 | -1.8 | 0.62 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.88968/1.5741 | -2.8 | 1.42 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.8852 to 2.5074 | 1.263/2.1963 | -1.6 | 0.79 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0576 | -0.1 | 0.05 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | -0.1 | 0.03 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +0.3 | 0.05 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.51636 | +0.1 | 0.03 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.39168 | +0.3 | 0.16 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.51636 | +0.6 | 0.23 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.263 | +3.8 | 1.88 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/1.8852 | +2.2 | 1.08 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +3.9 | 1.05 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +2.6 | 0.22 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0576/0.0381 | +0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.1 | 0.06 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | -0.1 | 0.03 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | -1.6 | 0.78 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.267 to 0.39168 | 0.0576/0.32934 | -0.9 | 0.47 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.39168/0.45402 | +0.5 | 0.07 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.88968/0.70302 | +5.3 | 0.38 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.88968 to 1.263 | 2.5074/1.07634 | +6.9 | 0.22 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.267/1.5741 | -0.6 | 0.28 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.39168/2.1963 | -0.5 | 0.23 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.51636 | -0.2 | 0.09 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.88968 | -0.1 | 0.03 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.267 | +0.3 | 0.12 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +0.4 | 0.09 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/0.39168 | +0.7 | 0.13 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.3 | 0.16 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +3.6 | 0.68 | yes |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +2.2 | 0.20 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +3.5 | 0.20 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.88968 | +3.0 | 0.11 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.39168/0.0381 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.267/0.0771 | -0.1 | 0.00 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0576/0.1392 | -0.4 | 0.03 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0576/0.2244 | +0.5 | 0.04 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0186/0.32934 | +1.2 | 0.13 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.9 | 0.15 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +4.4 | 2.18 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.1818/1.07634 | +2.2 | 1.09 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | +3.7 | 1.85 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | +2.3 | 0.78 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | -0.2 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.0186 | -0.2 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | -0.1 | 0.06 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | -0.3 | 0.14 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.4 | 0.69 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.9 | 0.28 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -4.3 | 0.27 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -2.9 | 0.11 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.39168/0.0381 | +0.6 | 0.02 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0576/0.0771 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.7 | 0.11 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0576/0.2244 | +1.2 | 0.08 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +1.4 | 0.11 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0576/0.45402 | +0.6 | 0.05 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +2.2 | 0.24 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | +0.9 | 0.13 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0186/1.5741 | +1.6 | 0.41 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0186/2.1963 | +1.0 | 0.52 | yes |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/2.5074 | +0.2 | 0.12 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/2.5074 | +0.0 | 0.02 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +0.4 | 0.02 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.1 | 0.01 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.3 | 0.03 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.6 | 0.18 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -2.1 | 0.10 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -3.6 | 0.13 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -2.3 | 0.06 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.3 | 0.16 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.1 | 0.06 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.1818/0.1392 | -0.2 | 0.07 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.1818/0.2244 | -0.3 | 0.15 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.267/0.32934 | -0.8 | 0.42 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.267/0.45402 | -0.6 | 0.29 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.39168/0.70302 | -3.0 | 1.51 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.51636/1.07634 | -1.7 | 0.70 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.88968/1.5741 | -2.7 | 1.36 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 1.263/2.1963 | -1.5 | 0.75 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0576 | -0.1 | 0.05 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0966 | -0.1 | 0.03 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.39168 | +0.1 | 0.05 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.0576 | +0.2 | 0.03 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.51636 | +0.3 | 0.14 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.88968 | +0.4 | 0.20 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.263 | +3.7 | 1.87 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/1.8852 | +2.2 | 1.08 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +3.9 | 0.89 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +2.6 | 0.20 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.1 | 0.01 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.51636/0.0771 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | -0.2 | 0.05 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | -0.8 | 0.28 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | -0.8 | 0.39 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | -0.3 | 0.13 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0576/0.70302 | -1.2 | 0.62 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0576/1.07634 | -0.6 | 0.30 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.1818/1.5741 | -0.9 | 0.47 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.267/2.1963 | -0.6 | 0.32 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | -0.2 | 0.10 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/1.263 | -0.1 | 0.03 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | +0.1 | 0.05 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.8852 | +0.1 | 0.05 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/0.0186 | +1.2 | 0.10 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.3 | 0.17 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +3.5 | 0.56 | yes |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +2.2 | 0.18 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +3.5 | 0.18 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.51636 | +3.1 | 0.10 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0966/0.0381 | +0.1 | 0.00 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.1818/0.0771 | -0.1 | 0.00 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0966/0.1392 | -0.4 | 0.03 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0576/0.2244 | +0.5 | 0.04 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0576/0.32934 | +1.2 | 0.13 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +1.3 | 0.23 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +4.2 | 2.10 | yes |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.1818/1.07634 | +2.1 | 1.07 | yes |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | +3.7 | 1.83 | yes |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | +2.3 | 0.69 | yes |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | -0.1 | 0.03 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.51636 | +0.0 | 0.00 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/1.263 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | -0.1 | 0.06 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | -0.3 | 0.14 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.4 | 0.68 | yes |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.9 | 0.31 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -4.3 | 0.27 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -3.0 | 0.12 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.39168/0.0381 | +0.5 | 0.02 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.2 | 0.01 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.7 | 0.11 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +1.2 | 0.09 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +1.3 | 0.11 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.5 | 0.05 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +2.1 | 0.24 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | +1.0 | 0.15 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0576/1.5741 | +1.3 | 0.30 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0576/2.1963 | +1.0 | 0.49 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/2.5074 | +0.3 | 0.13 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/2.5074 | +0.0 | 0.02 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +0.3 | 0.01 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.0 | 0.01 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.1 | 0.02 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.3 | 0.04 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.6 | 0.19 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -2.1 | 0.10 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -3.6 | 0.13 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -2.3 | 0.06 | no |

2640 points, 44 missed, 0 could not be judged, 17274 transients.
