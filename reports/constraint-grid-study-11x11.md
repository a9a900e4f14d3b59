# Constraint grid study

Written by `crimp study -jobs 6 -out build/study11/report.md` at commit 69aa85c from sg13g2_crimp_slow_0p90V_125C.lib (results commit 2201ee9, 3ef23dd), sg13g2_crimp_typ_1p20V_25C.lib (results commit 2201ee9, 3ef23dd), with points from the middle of every interval of each axis, at every index value of the other. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.8852 | +2.5 | 2.0 | 1.50 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0381/0.0186 | +1.7 | 2.4 | 0.84 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.1818/0.70302 | +2.0 | 2.0 | 1.25 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.70302 | +1.0 | 2.0 | 0.75 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.263 | +3.5 | 2.0 | 2.00 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0381/0.0186 | +4.0 | 4.8 | 0.90 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186/0.70302 | +4.5 | 2.0 | 2.50 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/2.1963 | +1.0 | 2.0 | 0.75 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0576/0.0381 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.5 | 0.50 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 2.5074/0.1392 | +9.8 | 0.59 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.0576/0.32934 | +0.0 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.0966/0.45402 | +0.0 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -1.5 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | -1.0 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | -1.0 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | -1.0 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0966 | +0.5 | 0.50 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0966 | +1.5 | 1.00 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0966 | +1.1 | 0.61 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +1.5 | 1.00 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.8852 | +2.5 | 1.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.6 | 0.72 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +2.3 | 0.43 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/0.0186 | +4.3 | 0.31 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.0 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.0966/0.45402 | +0.0 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -0.6 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.39168/1.5741 | -0.9 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.0966/2.1963 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | +1.7 | 0.84 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/1.263 | +0.5 | 0.50 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.263 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.7 | 0.37 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +2.3 | 0.55 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/0.0576 | +2.5 | 0.28 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/0.0186 | +2.1 | 0.22 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.0186 | +2.4 | 0.22 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.267/0.0381 | +0.3 | 0.06 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.6 | 0.19 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +2.2 | 0.78 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.6 | 0.38 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0576/0.32934 | +0.8 | 0.51 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0966/0.45402 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | +2.0 | 1.25 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.0966/1.07634 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | +1.5 | 1.00 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.39168/2.1963 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.39168 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.39168 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.88968 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.6 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.5 | 0.95 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.6 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -2.7 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.4 | 0.09 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +0.0 | 0.06 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0576/0.0771 | +1.4 | 0.32 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.1 | 0.32 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.4 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.4 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.3 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0576/1.5741 | +1.0 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0186/2.1963 | +0.5 | 0.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | +0.0 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/1.263 | +0.0 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/2.5074 | -1.0 | 0.50 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.7 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/0.88968 | -1.0 | 0.12 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/1.8852 | -2.3 | 0.31 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/1.8852 | -1.3 | 0.12 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.9 | 0.16 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -0.9 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +1.5 | 1.00 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | -0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | -1.0 | 0.50 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | -1.0 | 0.37 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.1818/0.32934 | -1.0 | 0.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.39168/0.45402 | -0.6 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.39168/0.70302 | -3.0 | 1.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.51636/1.07634 | -2.0 | 0.72 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.88968/1.5741 | -3.0 | 1.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 1.263/2.1963 | -1.5 | 0.75 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | +2.2 | 1.07 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0966 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +1.5 | 0.37 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +0.5 | 0.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.39168 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.88968 | +0.5 | 0.38 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.263 | +3.5 | 2.00 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/1.8852 | +2.0 | 1.25 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +3.9 | 1.07 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +2.7 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0966/0.0381 | +3.1 | 0.61 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +2.1 | 0.72 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | -1.2 | 0.51 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | -1.0 | 0.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 0.0186/0.32934 | +0.5 | 0.50 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.5 | 0.50 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | -1.0 | 0.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0966/1.07634 | -0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.1818/1.5741 | -1.0 | 0.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.39168/2.1963 | -0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | +4.0 | 0.90 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | -2.3 | 0.45 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.0186 | +3.3 | 0.55 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/0.0186 | +3.7 | 0.46 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/0.267 | +1.8 | 0.31 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.5 | 0.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +3.7 | 0.72 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +2.2 | 0.22 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/0.0186 | +8.1 | 0.34 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.88968 | +3.2 | 0.12 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0966/0.0381 | +0.6 | 0.05 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.0 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.0 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.7 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0186/0.32934 | +1.3 | 0.19 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +1.1 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +4.5 | 2.50 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.0966/1.07634 | +2.5 | 1.50 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | +3.5 | 2.00 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | +2.2 | 0.84 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | -0.5 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.88968 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.88968 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/1.263 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.0 | 0.50 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.6 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -3.9 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -2.8 | 0.11 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.267/0.0381 | +0.7 | 0.05 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.1818/0.0771 | +0.3 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.4 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0576/0.2244 | +1.4 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0966/0.32934 | +0.9 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0966/0.45402 | +0.8 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +1.9 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | +1.2 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0186/1.5741 | +1.4 | 0.51 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0186/2.1963 | +1.0 | 0.75 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/2.5074 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/2.5074 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/2.5074 | +0.0 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.8852 | +0.0 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +0.0 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/1.263 | +0.0 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.6 | 0.19 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -2.2 | 0.11 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -3.5 | 0.12 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -2.3 | 0.06 | no |

1760 points, 25 missed, 0 could not be judged, 15073 transients.
