# Constraint grid study, round 1

Written by `crimp study -lib build/lib -corners typ -jobs 6 -out build/study/round-1-typ.md` at commit e37d434 (with uncommitted changes) from sg13g2_crimp_typ_1p20V_25C.lib (results commit b591419), with points from the middle of every interval of each axis, at every index value of the other. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take characterisation's transient settings (setup fine20, hold plain5), because the study judges interpolation alone. The error is the table's against the crossing of the margin inside the fresh bracket, or against both ends of the bracket where an end has no margin.

The fresh runs took 17096 transients in 1847 s with 6 workers.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.8852 | +2.5 | 2.0 | 1.23 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.70302/2.5074 | +2.1 | 4.7 | 0.44 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302/2.5074 | -2.8 | 2.7 | 1.07 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.70302 | +1.0 | 2.0 | 0.50 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302/1.8852 | +2.4 | 2.0 | 1.22 |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | 0.70302/2.5074 | +2.1 | 4.6 | 0.45 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302/2.5074 | -2.9 | 2.7 | 1.06 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/0.70302 | +1.1 | 2.0 | 0.53 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302/1.8852 | +2.4 | 2.0 | 1.21 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.70302/2.5074 | +2.1 | 4.9 | 0.43 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302/2.5074 | -2.8 | 2.5 | 1.13 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.0186/0.70302 | +0.9 | 2.0 | 0.44 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.2 | 0.11 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0966/0.0771 | -0.2 | 0.12 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.0966/0.1392 | -0.8 | 0.42 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0966/0.2244 | -0.4 | 0.21 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.0966/0.32934 | -0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.0966/0.45402 | -0.3 | 0.16 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -1.5 | 0.73 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | -0.7 | 0.34 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | -1.0 | 0.49 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | -0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | -0.1 | 0.06 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.2 | 0.06 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0966 | +0.8 | 0.37 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +0.7 | 0.33 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | +0.8 | 0.38 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.88968 | +0.5 | 0.26 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.8852 | +2.5 | 1.23 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.3 | 0.51 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +2.2 | 0.35 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +1.4 | 0.14 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.3 | 0.14 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | -0.4 | 0.19 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0576/0.1392 | -0.4 | 0.18 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 1.263/0.2244 | +1.0 | 0.09 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 1.8852/0.32934 | +1.5 | 0.11 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 2.5074/0.45402 | +0.8 | 0.05 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0576/0.70302 | -0.5 | 0.23 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0966/1.07634 | -0.3 | 0.14 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | -0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.0966/2.1963 | -0.3 | 0.16 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.1818 | +0.0 | 0.02 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/1.8852 | +0.1 | 0.04 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.0966 | +1.0 | 0.29 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.263 | +0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +0.8 | 0.40 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.5 | 0.18 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +2.1 | 0.44 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.1 | 0.15 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/0.267 | +2.3 | 0.18 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.39168 | +1.4 | 0.10 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.1 | 0.02 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.4 | 0.10 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.5 | 0.42 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.5 | 0.22 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.7 | 0.36 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | +2.0 | 0.98 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | +1.0 | 0.52 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.267/1.5741 | +1.5 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | +0.9 | 0.45 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.51636 | +0.1 | 0.04 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0966 | -0.1 | 0.02 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.5 | 0.23 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.88968 | -0.3 | 0.15 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | -0.7 | 0.37 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | -0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.8 | 1.07 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.6 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -2.6 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.7 | 0.11 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +0.7 | 0.12 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.8 | 0.17 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.9 | 0.22 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.4 | 0.12 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.5 | 0.16 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.3 | 0.10 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +1.0 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0966/1.07634 | +0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | +0.8 | 0.42 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0966/2.1963 | +0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/1.263 | -0.1 | 0.04 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | -0.3 | 0.04 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.8852 | -0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.7 | 0.24 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.5 | 0.11 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.1 | 0.32 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.1 | 0.12 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.8 | 0.15 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.1 | 0.08 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0576/0.0381 | -0.2 | 0.11 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0966/0.0771 | -0.3 | 0.13 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.0966/0.1392 | -0.8 | 0.42 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0966/0.2244 | -0.4 | 0.20 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.0966/0.32934 | -0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.0966/0.45402 | -0.3 | 0.16 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -1.5 | 0.73 | yes |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | -0.7 | 0.34 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | -1.0 | 0.48 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | -0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | -0.1 | 0.07 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.2 | 0.07 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0966 | +0.9 | 0.40 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +0.7 | 0.33 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.51636 | +0.8 | 0.38 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.88968 | +0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.8852 | +2.4 | 1.22 | yes |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.3 | 0.53 | yes |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +2.2 | 0.36 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +1.4 | 0.14 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0576/0.0381 | -0.3 | 0.13 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.4 | 0.22 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0576/0.1392 | -0.3 | 0.17 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.88968/0.2244 | +1.1 | 0.12 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.267 to 0.39168 | 1.8852/0.32934 | +1.8 | 0.14 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.39168 to 0.51636 | 2.5074/0.45402 | +1.2 | 0.08 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | -0.4 | 0.21 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0576/1.07634 | -0.3 | 0.13 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | -0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.0966/2.1963 | -0.3 | 0.16 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | +0.0 | 0.02 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/2.5074 | +0.1 | 0.03 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +1.4 | 0.34 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.263 | +0.6 | 0.29 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +0.8 | 0.40 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.5 | 0.18 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +2.1 | 0.45 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.1 | 0.16 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/0.39168 | +2.2 | 0.18 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.39168 | +1.4 | 0.10 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.1 | 0.02 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.5 | 0.11 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.4 | 0.39 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.5 | 0.23 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.7 | 0.35 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.5 | 0.26 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | +1.9 | 0.97 | yes |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | +1.0 | 0.52 | yes |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | +1.5 | 0.75 | yes |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | +0.9 | 0.45 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.51636 | +0.1 | 0.03 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/1.263 | -0.1 | 0.02 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.5 | 0.24 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.88968 | -0.3 | 0.15 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | -0.7 | 0.36 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.9 | 1.06 | yes |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.6 | 0.24 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -2.6 | 0.24 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.7 | 0.11 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +0.7 | 0.13 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.9 | 0.19 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.2 | 0.27 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.4 | 0.12 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.4 | 0.11 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.3 | 0.10 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +1.1 | 0.53 | yes |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0576/1.07634 | +0.4 | 0.22 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0576/1.5741 | +0.8 | 0.40 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0576/2.1963 | +0.5 | 0.26 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.0576 | +0.3 | 0.05 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/2.5074 | -0.1 | 0.04 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.8852 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.5 | 0.23 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.8 | 0.25 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.5 | 0.11 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.1 | 0.32 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.1 | 0.12 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.8 | 0.15 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.1818 | -2.0 | 0.08 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.3 | 0.14 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0966/0.0771 | -0.3 | 0.13 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.0966/0.1392 | -0.8 | 0.41 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0966/0.2244 | -0.4 | 0.19 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.0966/0.32934 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.0966/0.45402 | -0.3 | 0.16 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -1.4 | 0.71 | yes |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | -0.7 | 0.36 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.51636/1.5741 | -1.1 | 0.53 | yes |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | -0.6 | 0.30 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | -0.2 | 0.08 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.1 | 0.06 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0966 | +0.8 | 0.32 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +0.7 | 0.33 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.88968 | +0.8 | 0.38 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | +0.5 | 0.24 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.8852 | +2.4 | 1.21 | yes |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.3 | 0.55 | yes |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +2.2 | 0.36 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +1.4 | 0.14 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.5 | 0.21 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | -0.3 | 0.17 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | -0.3 | 0.17 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | -0.1 | 0.07 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 0.0576/0.32934 | -0.2 | 0.09 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.0576/0.45402 | -0.1 | 0.05 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0576/0.70302 | -0.5 | 0.27 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.1818/1.07634 | -0.3 | 0.15 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.1818/2.1963 | -0.3 | 0.16 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/1.8852 | +0.0 | 0.02 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/2.5074 | +0.1 | 0.04 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.88968 | +0.6 | 0.28 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.8852 | +0.5 | 0.27 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +0.8 | 0.40 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.5 | 0.17 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +2.1 | 0.43 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.1 | 0.15 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +1.7 | 0.18 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +1.1 | 0.09 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0576/0.0381 | -0.1 | 0.02 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.5 | 0.12 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.2 | 0.36 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.5 | 0.25 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.8 | 0.39 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0576/0.45402 | +0.5 | 0.24 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | +2.0 | 0.98 | yes |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | +1.0 | 0.52 | yes |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.267/1.5741 | +1.5 | 0.76 | yes |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | +0.9 | 0.44 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.267 | +0.1 | 0.06 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.88968 | -0.1 | 0.03 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.5 | 0.24 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.88968 | -0.2 | 0.12 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.8852 | -0.8 | 0.38 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | -0.5 | 0.27 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.8 | 1.13 | yes |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.6 | 0.24 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -2.7 | 0.25 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.7 | 0.11 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.0966/0.0381 | +0.8 | 0.11 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.7 | 0.14 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.2 | 0.28 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.5 | 0.13 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0576/0.32934 | +0.5 | 0.12 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.2 | 0.08 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +0.9 | 0.44 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0576/1.07634 | +0.5 | 0.27 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | +0.8 | 0.42 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0576/2.1963 | +0.5 | 0.27 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | -0.3 | 0.05 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0966 | -0.3 | 0.06 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.8852 | -0.5 | 0.26 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.5 | 0.26 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.8 | 0.26 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.5 | 0.12 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.2 | 0.33 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.1 | 0.12 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.8 | 0.15 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.2 | 0.08 | no |

2640 points, 9 missed, 0 could not be judged, 17096 transients.
