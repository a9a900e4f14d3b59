# Constraint grid study

Written by `crimp study -lib /tmp/trial/build/lib -jobs 6 -out build/study6/report.md` at commit 69aa85c from sg13g2_crimp_slow_0p90V_125C.lib (results commit 4242e0f), sg13g2_crimp_typ_1p20V_25C.lib (results commit 4242e0f), with points from the middle of every interval of each axis, at every index value of the other. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.88968/2.5074 | +7.0 | 2.0 | 3.75 |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1818/1.263 | +3.0 | 2.0 | 1.75 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0966/0.88968 | +5.5 | 2.0 | 3.00 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.88968 | +2.5 | 2.0 | 1.50 |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.51636/0.88968 | -9.5 | 2.0 | 4.75 |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | 0.0186/0.1818 | -3.0 | 2.0 | 1.50 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0966/0.88968 | +12.5 | 2.0 | 6.50 |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/1.8852 | +4.8 | 2.2 | 2.38 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0186 to 0.0966 | 0.0186/0.0576 | -2.0 | 1.00 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0966 to 0.267 | 0.0186/0.1818 | -3.0 | 1.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.267 to 0.51636 | 0.0966/0.39168 | -1.5 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 1.263 | 0.267/0.88968 | -4.5 | 2.25 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 2.5074 | 0.51636/1.8852 | -3.0 | 1.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0186 to 0.0966 | 0.0576/0.267 | +0.5 | 0.50 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.267 | 0.1818/0.267 | +3.5 | 2.00 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.267 to 0.51636 | 0.39168/1.263 | +2.5 | 1.50 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 1.263 | 0.88968/2.5074 | +7.0 | 3.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | +6.9 | 0.90 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0186 to 0.0966 | 0.0186/0.0576 | +1.5 | 1.00 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0966 to 0.267 | 1.263/0.1818 | +4.2 | 0.40 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.267 to 0.51636 | 2.5074/0.39168 | +4.3 | 0.31 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.51636 to 1.263 | 0.0186/0.88968 | -1.5 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.263 to 2.5074 | 0.267/1.8852 | -1.5 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0186 to 0.0966 | 0.0576/0.0186 | -2.1 | 0.78 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0966 to 0.267 | 0.1818/1.263 | +3.0 | 1.75 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.267 to 0.51636 | 0.39168/2.5074 | +2.5 | 1.41 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 1.263 | 0.88968/2.5074 | +6.4 | 1.12 | yes |
| typ | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | +5.6 | 0.55 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0186 to 0.0966 | 0.0186/0.0576 | +2.2 | 0.51 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0966 to 0.267 | 0.0186/0.1818 | +4.5 | 1.77 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.267 to 0.51636 | 0.0186/0.39168 | +2.0 | 1.25 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 1.263 | 0.0966/0.88968 | +5.5 | 3.00 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 2.5074 | 0.267/1.8852 | +4.5 | 2.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0966 | 0.0576/0.51636 | +0.0 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0966 to 0.267 | 0.1818/1.263 | -1.5 | 0.75 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.267 to 0.51636 | 0.39168/2.5074 | -3.0 | 1.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 1.263 | 0.88968/2.5074 | -8.6 | 1.82 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | -8.3 | 0.64 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0186 to 0.0966 | 0.0186/0.0576 | +2.0 | 0.45 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0966 to 0.267 | 0.0186/0.1818 | +3.5 | 1.05 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.267 to 0.51636 | 0.0186/0.39168 | +1.0 | 0.51 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 1.263 | 0.0186/0.88968 | +2.5 | 1.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.263 to 2.5074 | 0.0186/1.8852 | +2.5 | 1.50 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0186 to 0.0966 | 0.0576/1.263 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0966 to 0.267 | 0.1818/2.5074 | -2.5 | 1.25 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.267 to 0.51636 | 0.39168/2.5074 | -2.3 | 0.61 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.51636 to 1.263 | 0.88968/2.5074 | -6.2 | 0.78 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | -5.8 | 0.43 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0186 to 0.0966 | 0.0186/0.0576 | +0.5 | 0.50 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0966 to 0.267 | 0.0966/0.1818 | -1.5 | 0.75 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.267 to 0.51636 | 0.267/0.39168 | -3.0 | 1.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 1.263 | 0.51636/0.88968 | -9.5 | 4.75 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 2.5074 | 1.263/1.8852 | -8.5 | 2.38 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0186 to 0.0966 | 0.0576/0.267 | +0.6 | 0.38 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.267 | 0.1818/0.0186 | +4.4 | 0.78 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.267 to 0.51636 | 0.39168/0.51636 | +1.0 | 0.75 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 1.263 | 0.88968/1.263 | +11.0 | 4.51 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | +12.5 | 1.56 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0186 to 0.0966 | 0.0966/0.0576 | +3.3 | 0.66 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0966 to 0.267 | 0.0186/0.1818 | -3.0 | 1.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.267 to 0.51636 | 0.0966/0.39168 | -2.0 | 1.00 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.51636 to 1.263 | 0.0966/0.88968 | -3.0 | 1.50 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.263 to 2.5074 | 0.267/1.8852 | -2.5 | 1.25 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0186 to 0.0966 | 0.0576/0.0186 | +3.1 | 0.66 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0966 to 0.267 | 0.1818/0.267 | +1.1 | 0.31 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.267 to 0.51636 | 0.39168/2.5074 | +1.0 | 0.75 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 1.263 | 0.88968/2.5074 | +11.8 | 1.37 | yes |
| slow | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | +11.7 | 0.55 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0186 to 0.0966 | 0.0186/0.0576 | +0.0 | 0.03 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0966 to 0.267 | 0.0966/0.1818 | +0.9 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.267 to 0.51636 | 0.0186/0.39168 | +4.6 | 0.71 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 1.263 | 0.0966/0.88968 | +12.5 | 6.50 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 2.5074 | 0.51636/1.8852 | +12.0 | 6.25 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0966 | 0.0576/1.263 | -0.3 | 0.06 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0966 to 0.267 | 0.1818/1.263 | +0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.267 to 0.51636 | 0.39168/1.263 | -1.2 | 0.37 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 1.263 | 0.88968/2.5074 | -6.0 | 2.32 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | -14.4 | 0.68 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0186 to 0.0966 | 0.0186/0.0576 | +1.4 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0966 to 0.267 | 0.0186/0.1818 | +5.9 | 0.45 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.267 to 0.51636 | 0.0186/0.39168 | +3.3 | 0.32 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 1.263 | 0.0186/0.88968 | +5.4 | 0.78 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.263 to 2.5074 | 0.0186/1.8852 | +4.8 | 2.38 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0186 to 0.0966 | 0.0576/2.5074 | -0.0 | 0.25 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0966 to 0.267 | 0.1818/2.5074 | +0.0 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.267 to 0.51636 | 0.39168/2.5074 | -1.0 | 0.12 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.51636 to 1.263 | 0.88968/2.5074 | -9.3 | 0.53 | yes |
| slow | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.263 to 2.5074 | 1.8852/2.5074 | -11.5 | 0.35 | no |

480 points, 65 missed, 0 could not be judged, 4228 transients.
