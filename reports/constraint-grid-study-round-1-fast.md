# Constraint grid study, round 1

Written by `crimp study -lib build/lib -corners fast -jobs 6 -out build/study/round-1-fast.md` at commit f614ea7 from sg13g2_crimp_fast_1p32V_m40C.lib (results commit b591419), with points from the middle of every interval of each axis, at every index value of the other. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take characterisation's transient settings (setup fine20, hold plain5), because the study judges interpolation alone. The error is the table's against the crossing of the margin inside the fresh bracket, or against both ends of the bracket where an end has no margin.

The fresh runs took 17049 transients in 1638 s with 6 workers.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | 0.70302/1.8852 | +1.7 | 2.0 | 0.86 |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | 0.1392/0.51636 | +0.9 | 2.0 | 0.46 |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | 0.70302/2.5074 | -2.0 | 2.0 | 1.01 |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | 0.1392/1.263 | -0.8 | 2.0 | 0.39 |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | 0.70302/1.8852 | +1.7 | 2.0 | 0.86 |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | 0.1392/0.39168 | +1.0 | 2.1 | 0.47 |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | 0.70302/2.5074 | -2.0 | 2.0 | 1.01 |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/0.70302 | +0.8 | 2.0 | 0.40 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.70302/1.263 | +1.7 | 2.0 | 0.86 |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | 0.1392/0.51636 | +0.9 | 2.0 | 0.45 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.70302/2.5074 | -1.8 | 2.0 | 0.91 |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | 0.1392/1.263 | -0.8 | 2.0 | 0.40 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0576/0.0381 | -0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.3 | 0.16 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.0576/0.1392 | -0.6 | 0.32 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0576/0.2244 | -0.3 | 0.15 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.0966/0.32934 | -0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.0576/0.45402 | -0.2 | 0.11 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -0.9 | 0.46 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | -0.5 | 0.23 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | -0.7 | 0.33 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | -0.4 | 0.21 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | +0.1 | 0.06 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.3 | 0.16 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.1818 | +1.1 | 0.54 | yes |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.1818 | +0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.39168 | +0.6 | 0.29 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.88968 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.8852 | +1.7 | 0.86 | yes |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.0 | 0.49 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +1.6 | 0.37 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +1.0 | 0.14 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0576/0.0381 | -0.7 | 0.33 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.2 | 0.08 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.88968/0.1392 | +0.9 | 0.13 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 1.263/0.2244 | +0.5 | 0.06 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 2.5074/0.32934 | +0.7 | 0.07 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | -0.1 | 0.03 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | -0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | -0.2 | 0.11 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | -0.4 | 0.20 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.1818/2.1963 | -0.2 | 0.12 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/2.5074 | +0.1 | 0.07 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.5 | 0.20 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.51636 | +0.9 | 0.46 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.263 | +0.5 | 0.25 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +0.5 | 0.26 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.3 | 0.14 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +1.3 | 0.41 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +0.8 | 0.15 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +1.3 | 0.19 | no |
| fast | sg13g2_dfrbp_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +0.8 | 0.10 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +0.7 | 0.23 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.7 | 0.35 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0576/0.2244 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0576/0.32934 | +0.5 | 0.23 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.3 | 0.16 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | +1.4 | 0.69 | yes |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | +0.6 | 0.32 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | +1.0 | 0.49 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.267/2.1963 | +0.5 | 0.27 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.267 | -0.1 | 0.06 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.39168 | -0.2 | 0.10 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.88968 | -0.7 | 0.34 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | -0.7 | 0.37 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.4 | 0.22 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.0 | 1.01 | yes |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.1 | 0.26 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.8 | 0.25 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.1 | 0.11 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +1.0 | 0.28 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0576/0.0771 | +0.5 | 0.13 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.7 | 0.28 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0576/0.2244 | +0.2 | 0.07 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0966/0.32934 | +0.3 | 0.09 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0576/0.45402 | +0.1 | 0.06 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0966/0.70302 | +0.7 | 0.35 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0966/1.07634 | +0.4 | 0.21 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.1818/1.5741 | +0.6 | 0.30 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0576/2.1963 | +0.4 | 0.19 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.88968 | -0.1 | 0.07 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/1.263 | -0.2 | 0.11 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.8 | 0.39 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.8852 | -0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.5 | 0.26 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.3 | 0.10 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.4 | 0.31 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -0.8 | 0.13 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.3 | 0.16 | no |
| fast | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/1.263 | -1.0 | 0.08 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0966/0.0381 | -0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.3 | 0.17 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.0576/0.1392 | -0.6 | 0.30 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | -0.3 | 0.16 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.0966/0.32934 | -0.4 | 0.19 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.0966/0.45402 | -0.2 | 0.11 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -0.9 | 0.46 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | -0.4 | 0.22 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | -0.6 | 0.32 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | -0.4 | 0.20 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | +0.2 | 0.08 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.4 | 0.19 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.1818 | +1.1 | 0.54 | yes |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.51636 | +0.6 | 0.29 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/0.88968 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.8852 | +1.7 | 0.86 | yes |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.0 | 0.49 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +1.6 | 0.37 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +1.0 | 0.14 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0576/0.0381 | -0.7 | 0.35 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.1 | 0.07 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.51636/0.1392 | +0.8 | 0.15 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.1818 to 0.267 | 1.263/0.2244 | +0.7 | 0.08 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.267 to 0.39168 | 1.8852/0.32934 | +0.9 | 0.09 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.39168 to 0.51636 | 2.5074/0.45402 | +0.5 | 0.05 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | -0.3 | 0.17 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0576/1.07634 | -0.2 | 0.11 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.0576/1.5741 | -0.4 | 0.19 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.0966/2.1963 | -0.2 | 0.12 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/2.5074 | +0.1 | 0.07 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.39168 | +1.0 | 0.47 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.8852 | +0.5 | 0.26 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +0.5 | 0.26 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.3 | 0.15 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +1.3 | 0.41 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +0.8 | 0.16 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +1.3 | 0.20 | no |
| fast | sg13g2_dfrbp_2 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.39168 | +1.0 | 0.10 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +0.6 | 0.19 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.5 | 0.19 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.7 | 0.35 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.0966/0.32934 | +0.5 | 0.26 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.1818/0.45402 | +0.4 | 0.17 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | +1.4 | 0.71 | yes |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | +0.7 | 0.36 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.267/1.5741 | +1.0 | 0.50 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.39168/2.1963 | +0.5 | 0.27 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.39168 | -0.2 | 0.08 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.39168 | -0.2 | 0.12 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.88968 | -0.7 | 0.36 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/1.263 | -0.7 | 0.36 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.4 | 0.22 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -2.0 | 1.01 | yes |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.1 | 0.26 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.9 | 0.25 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.2 | 0.11 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +1.2 | 0.32 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | +0.5 | 0.15 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.8 | 0.29 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.3 | 0.13 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0576/0.32934 | +0.3 | 0.10 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0186/0.45402 | +0.3 | 0.13 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0186/0.70302 | +0.8 | 0.40 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0186/1.07634 | +0.5 | 0.24 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | +0.6 | 0.31 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0576/2.1963 | +0.3 | 0.17 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.0576 | -0.2 | 0.07 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | -0.7 | 0.13 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.8852 | -0.8 | 0.39 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/2.5074 | -0.5 | 0.23 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.5 | 0.27 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.3 | 0.09 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.4 | 0.31 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -0.8 | 0.12 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.3 | 0.16 | no |
| fast | sg13g2_dfrbp_2 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.1818 | -1.5 | 0.09 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0186 to 0.0576 | 0.0576/0.0381 | -0.5 | 0.27 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0576 to 0.0966 | 0.0576/0.0771 | -0.3 | 0.15 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.0966 to 0.1818 | 0.0966/0.1392 | -0.6 | 0.32 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.1818 to 0.267 | 0.0966/0.2244 | -0.3 | 0.16 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.267 to 0.39168 | 0.0576/0.32934 | -0.4 | 0.20 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.39168 to 0.51636 | 0.267/0.45402 | -0.2 | 0.11 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.51636 to 0.88968 | 0.1818/0.70302 | -1.0 | 0.48 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.88968 to 1.263 | 0.267/1.07634 | -0.5 | 0.26 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.263 to 1.8852 | 0.39168/1.5741 | -0.8 | 0.40 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.8852 to 2.5074 | 0.51636/2.1963 | -0.5 | 0.24 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.39168 | +0.1 | 0.05 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.51636 | +0.2 | 0.10 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.1818 | +1.1 | 0.54 | yes |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/0.267 | +0.5 | 0.24 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/0.39168 | +0.6 | 0.29 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.263 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/1.263 | +1.7 | 0.86 | yes |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +1.0 | 0.48 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +1.7 | 0.40 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +1.0 | 0.15 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0186 to 0.0576 | 0.0186/0.0381 | -0.5 | 0.27 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0576 to 0.0966 | 0.0186/0.0771 | -0.1 | 0.07 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.0966 to 0.1818 | 0.0576/0.1392 | -0.2 | 0.11 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.1818 to 0.267 | 0.0966/0.2244 | -0.1 | 0.05 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.267 to 0.39168 | 0.0966/0.32934 | -0.1 | 0.07 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.39168 to 0.51636 | 0.0966/0.45402 | -0.1 | 0.04 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.51636 to 0.88968 | 0.0966/0.70302 | -0.4 | 0.20 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 0.88968 to 1.263 | 0.0966/1.07634 | -0.2 | 0.12 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | -0.4 | 0.20 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | related | 1.8852 to 2.5074 | 0.0966/2.1963 | -0.2 | 0.12 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/2.5074 | +0.1 | 0.06 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | +0.3 | 0.12 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/0.51636 | +0.9 | 0.45 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.263 | +0.5 | 0.25 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | +0.5 | 0.27 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | +0.3 | 0.15 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | +1.4 | 0.39 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | +0.8 | 0.15 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | +1.3 | 0.19 | no |
| fast | sg13g2_dfrbpq_1 | hold_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | +0.8 | 0.10 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0186 to 0.0576 | 0.0186/0.0381 | +0.7 | 0.22 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0576 to 0.0966 | 0.0966/0.0771 | +0.5 | 0.14 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +1.0 | 0.49 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.5 | 0.25 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.267 to 0.39168 | 0.1818/0.32934 | +0.6 | 0.20 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.39168 to 0.51636 | 0.0576/0.45402 | +0.4 | 0.19 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.51636 to 0.88968 | 0.267/0.70302 | +1.5 | 0.65 | yes |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.88968 to 1.263 | 0.1818/1.07634 | +0.7 | 0.35 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.263 to 1.8852 | 0.1818/1.5741 | +1.0 | 0.52 | yes |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.8852 to 2.5074 | 0.267/2.1963 | +0.7 | 0.36 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0186 to 0.0576 | 0.0381/0.267 | -0.3 | 0.17 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0576 to 0.0966 | 0.0771/0.88968 | -0.3 | 0.17 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.0966 to 0.1818 | 0.1392/0.39168 | -0.6 | 0.31 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.1818 to 0.267 | 0.2244/1.263 | -0.8 | 0.42 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.8 | 0.39 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.39168 to 0.51636 | 0.45402/1.8852 | -0.5 | 0.24 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.8 | 0.91 | yes |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.88968 to 1.263 | 1.07634/2.5074 | -1.1 | 0.26 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.8 | 0.25 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 1.8852 to 2.5074 | 2.1963/2.5074 | -1.2 | 0.12 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0186 to 0.0576 | 0.0576/0.0381 | +1.1 | 0.27 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0576 to 0.0966 | 0.0966/0.0771 | +0.6 | 0.13 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.0966 to 0.1818 | 0.0186/0.1392 | +0.8 | 0.32 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.1818 to 0.267 | 0.0186/0.2244 | +0.2 | 0.09 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.267 to 0.39168 | 0.0576/0.32934 | +0.4 | 0.18 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.39168 to 0.51636 | 0.0966/0.45402 | +0.3 | 0.10 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.51636 to 0.88968 | 0.0966/0.70302 | +0.7 | 0.32 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.88968 to 1.263 | 0.0966/1.07634 | +0.4 | 0.20 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 1.263 to 1.8852 | 0.0966/1.5741 | +0.6 | 0.29 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 1.8852 to 2.5074 | 0.0576/2.1963 | +0.4 | 0.22 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0186 to 0.0576 | 0.0381/0.0186 | +0.5 | 0.12 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0576 to 0.0966 | 0.0771/0.0186 | -0.4 | 0.09 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.0966 to 0.1818 | 0.1392/1.263 | -0.8 | 0.40 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.1818 to 0.267 | 0.2244/1.8852 | -0.5 | 0.27 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.267 to 0.39168 | 0.32934/2.5074 | -0.5 | 0.27 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.39168 to 0.51636 | 0.45402/2.5074 | -0.3 | 0.10 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.51636 to 0.88968 | 0.70302/2.5074 | -1.4 | 0.32 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.88968 to 1.263 | 1.07634/0.88968 | -1.3 | 0.15 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 1.263 to 1.8852 | 1.5741/2.5074 | -1.3 | 0.16 | no |
| fast | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 1.8852 to 2.5074 | 2.1963/0.0186 | -2.3 | 0.12 | no |

2640 points, 2 missed, 0 could not be judged, 17049 transients.
