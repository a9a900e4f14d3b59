# Constraint grid study, round 2

Written by `crimp study -lib build/lib -corners typ -round 2 -jobs 2 -out build/study/round-2-typ.md` at commit 4381e6d (with uncommitted changes) from sg13g2_crimp_typ_1p20V_25C.lib (results commit 4381e6d (with uncommitted changes), b591419), with points from the middle of each half of every interval that round 1 split, at every index value of the other axis. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take characterisation's transient settings (setup fine20, hold plain5), because the study judges interpolation alone. The error is the table's against the crossing of the margin inside the fresh bracket, or against both ends of the bracket where an end has no margin.

The fresh runs took 3813 transients in 1152 s with 2 workers.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | 0.60969/1.263 | +0.7 | 2.0 | 0.37 |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | 0.0186/0.60969 | +0.9 | 2.0 | 0.44 |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | 0.0186/0.60969 | +0.4 | 2.0 | 0.19 |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | 0.60969/1.263 | +0.7 | 2.0 | 0.37 |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | 0.60969/2.5074 | -0.8 | 2.0 | 0.42 |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | 0.0186/0.60969 | +0.3 | 2.0 | 0.14 |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.60969/1.5741 | +0.7 | 2.0 | 0.37 |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.60969/2.5074 | -0.9 | 2.0 | 0.43 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.51636 to 0.70302 | 0.1818/0.60969 | -0.5 | 0.23 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | related | 0.70302 to 0.88968 | 0.1818/0.79635 | -0.3 | 0.14 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.263 | +0.7 | 0.37 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.8852 | +0.5 | 0.26 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.88968 to 1.07634 | 0.98301/2.5074 | +0.4 | 0.19 | no |
| typ | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.07634 to 1.263 | 1.16967/2.5074 | +0.3 | 0.08 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +0.9 | 0.44 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0186/0.79635 | +0.6 | 0.28 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.88968 to 1.07634 | 0.1818/0.98301 | +0.3 | 0.16 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.07634 to 1.263 | 0.1818/1.16967 | +0.2 | 0.12 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.5741 | 0.267/1.41855 | +0.4 | 0.22 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.5741 to 1.8852 | 0.267/1.72965 | +0.3 | 0.17 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | -0.9 | 0.43 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.6 | 0.16 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +0.4 | 0.19 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.70302 to 0.88968 | 0.0576/0.79635 | +0.2 | 0.08 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.51636 to 0.70302 | 0.1818/0.60969 | -0.5 | 0.23 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | related | 0.70302 to 0.88968 | 0.267/0.79635 | -0.3 | 0.14 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.263 | +0.7 | 0.37 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | +0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.88968 to 1.07634 | 0.98301/2.5074 | +0.4 | 0.19 | no |
| typ | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.07634 to 1.263 | 1.16967/2.5074 | +0.3 | 0.09 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +0.8 | 0.40 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0186/0.79635 | +0.5 | 0.25 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.88968 to 1.07634 | 0.1818/0.98301 | +0.3 | 0.16 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.07634 to 1.263 | 0.1818/1.16967 | +0.2 | 0.11 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.263 to 1.5741 | 0.267/1.41855 | +0.5 | 0.23 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.5741 to 1.8852 | 0.267/1.72965 | +0.3 | 0.15 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | -0.8 | 0.42 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.6 | 0.16 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +0.3 | 0.14 | no |
| typ | sg13g2_dfrbp_2 | setup_rising D | rise | related | 0.70302 to 0.88968 | 0.0186/0.79635 | +0.1 | 0.07 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.51636 to 0.70302 | 0.1818/0.60969 | -0.4 | 0.21 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 0.70302 to 0.88968 | 0.1818/0.79635 | -0.3 | 0.14 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.263 to 1.5741 | 0.39168/1.41855 | -0.3 | 0.15 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | related | 1.5741 to 1.8852 | 0.51636/1.72965 | -0.2 | 0.12 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/1.5741 | +0.7 | 0.37 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/1.8852 | +0.5 | 0.25 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.88968 to 1.07634 | 0.98301/2.5074 | +0.4 | 0.18 | no |
| typ | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.07634 to 1.263 | 1.16967/2.5074 | +0.3 | 0.09 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.51636 to 0.70302 | 0.0186/0.60969 | +0.7 | 0.35 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.70302 to 0.88968 | 0.0186/0.79635 | +0.6 | 0.27 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 0.88968 to 1.07634 | 0.1818/0.98301 | +0.3 | 0.16 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.07634 to 1.263 | 0.267/1.16967 | +0.2 | 0.10 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.263 to 1.5741 | 0.267/1.41855 | +0.5 | 0.25 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.5741 to 1.8852 | 0.39168/1.72965 | +0.3 | 0.16 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.51636 to 0.70302 | 0.60969/2.5074 | -0.9 | 0.43 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | fall | constrained | 0.70302 to 0.88968 | 0.79635/2.5074 | -0.6 | 0.18 | no |

596 points, 0 missed, 0 could not be judged, 3813 transients.
