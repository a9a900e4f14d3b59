# Constraint grid study, round 2

Made-up report of the round after tests/cases/check_points_round_1.md, which studies the halves of the interval that round 1 split.

| corner | cell | check | edge | axis | interval (ns) | point (ns) | error (ps) | share | picked |
|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.1 to 0.2 | 0.15/0.2 | +0.3 | 0.15 | no |
| typ | sg13g2_dfrbp_1 | setup_rising D | rise | constrained | 0.2 to 0.3 | 0.25/0.02 | -0.5 | 0.25 | no |
