# Constraint grid study, round 1

Made-up report of one round for the check point tests, in the form that crimp study writes.

Worst point of each interval, as a share of its bound; an interval is picked for a new point where the share exceeds 0.5:

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.02 to 0.1 | 0.06/0.2 | +0.4 | 0.20 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.1 to 0.3 | 0.2/1.0 | +1.4 | 0.70 | yes |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.3 to 0.9 | 0.6/0.02 | -0.8 | 0.40 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.02 to 0.2 | 0.9/0.11 | +0.9 | 0.45 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | related | 0.2 to 1.0 | 0.1/0.6 | +0.6 | 0.30 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | constrained | 0.02 to 0.1 | 0.06/0.02 | +0.2 | 0.10 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | fall | related | 0.2 to 1.0 | 0.3/0.6 | -0.5 | 0.25 | no |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | constrained | 0.1 to 0.3 | 0.2/1.0 | +1.4 | 0.70 | yes |
| typ | sg13g2_dfrbpq_1 | setup_rising D | rise | related | 0.02 to 0.2 | 0.9/0.11 | +0.9 | 0.45 | no |

3 points, 0 missed, 0 could not be judged, 18 transients.
