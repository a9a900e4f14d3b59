# Constraint grid study, round 3

Written by `crimp study -lib build/lib -corners slow -round 3 -jobs 6 -out build/study/round-3-slow.md` at commit 44eaa23 (with uncommitted changes) from sg13g2_crimp_slow_0p90V_125C.lib (results commit 08e73f6, 44eaa23 (with uncommitted changes), f85932d (with uncommitted changes)), with points from the middle of each half of every interval that round 2 split, at every index value of the other axis. Each point is a fresh pushout bisection on the kit's own SPICE netlist, against the table interpolated bilinearly at that point. The bound is the larger of arc_error_pct of the fresh value and arc_error_ps or constraint_floor_ps.

The fresh runs take characterisation's transient settings (setup fine20, hold plain5), because the study judges interpolation alone. The error is the table's against the crossing of the margin inside the fresh bracket, or against both ends of the bracket where an end has no margin.

The fresh runs took 1851 transients in 317 s with 6 workers.

Each point's figures were written to a JSON file beside the report where the study ran.


Worst point of each table, as a share of its bound:

| corner | cell | check | edge | point (ns) | error (ps) | bound (ps) | share |
|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | 0.563025/0.88968 | +0.3 | 2.0 | 0.16 |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | 0.267/1.34077 | +0.3 | 2.0 | 0.13 |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | 0.563025/0.88968 | +0.3 | 2.0 | 0.16 |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | 0.267/1.34077 | +0.3 | 2.0 | 0.14 |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | 0.563025/0.88968 | +0.3 | 2.0 | 0.15 |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | 0.39168/1.34077 | +0.3 | 2.0 | 0.14 |

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.51636 to 0.60969 | 0.563025/0.88968 | +0.3 | 0.16 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 0.60969 to 0.70302 | 0.656355/1.263 | +0.3 | 0.14 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.263 to 1.41855 | 1.34077/2.5074 | +0.3 | 0.16 | no |
| slow | sg13g2_dfrbp_1 | hold_rising D | fall | constrained | 1.41855 to 1.5741 | 1.49633/2.5074 | +0.3 | 0.10 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.51636 to 0.60969 | 0.0186/0.563025 | +0.3 | 0.08 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.60969 to 0.70302 | 0.0576/0.656355 | +0.3 | 0.09 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.263 to 1.41855 | 0.267/1.34077 | +0.3 | 0.13 | no |
| slow | sg13g2_dfrbp_1 | setup_rising D | fall | related | 1.41855 to 1.5741 | 0.39168/1.49633 | +0.2 | 0.12 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.51636 to 0.60969 | 0.563025/0.88968 | +0.3 | 0.16 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 0.60969 to 0.70302 | 0.656355/1.263 | +0.3 | 0.13 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.263 to 1.41855 | 1.34077/2.5074 | +0.3 | 0.16 | no |
| slow | sg13g2_dfrbp_2 | hold_rising D | fall | constrained | 1.41855 to 1.5741 | 1.49633/2.5074 | +0.3 | 0.10 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.51636 to 0.60969 | 0.0576/0.563025 | +0.4 | 0.08 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 0.60969 to 0.70302 | 0.0576/0.656355 | +0.3 | 0.09 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.263 to 1.41855 | 0.267/1.34077 | +0.3 | 0.14 | no |
| slow | sg13g2_dfrbp_2 | setup_rising D | fall | related | 1.41855 to 1.5741 | 0.39168/1.49633 | +0.2 | 0.12 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.51636 to 0.60969 | 0.563025/0.88968 | +0.3 | 0.15 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 0.60969 to 0.70302 | 0.656355/1.263 | +0.3 | 0.14 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.263 to 1.41855 | 1.34077/2.5074 | +0.3 | 0.15 | no |
| slow | sg13g2_dfrbpq_1 | hold_rising D | fall | constrained | 1.41855 to 1.5741 | 1.49633/2.5074 | +0.3 | 0.08 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.263 to 1.41855 | 0.39168/1.34077 | +0.3 | 0.14 | no |
| slow | sg13g2_dfrbpq_1 | setup_rising D | fall | related | 1.41855 to 1.5741 | 0.39168/1.49633 | +0.2 | 0.12 | no |

300 points, 0 missed, 0 could not be judged, 1851 transients.
