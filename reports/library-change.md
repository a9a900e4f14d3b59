# Library change, libs/ of commit 51d8c80 against libs/ of commit 4b284a6

Written by `tclsh reports/library_change.tcl build/old/libs-4b284a6 libs libs/ of commit 51d8c80 against libs/ of commit 4b284a6 reports/library-change.md` at commit 3f46f8d (with uncommitted changes). Each table of the new library is compared, at each of its own index points, with the old table interpolated bilinearly there, and the largest change is given with its point (ns, or ns and pF). A table that only one library has is named.

| corner | cell | table | largest change (ps) | point |
|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | CLK to Q cell_rise | -0.20 | 2.5074/0.0648 |
| fast | sg13g2_dfrbp_1 | CLK to Q rise_transition | -0.90 | 2.5074/0.0234 |
| fast | sg13g2_dfrbp_1 | CLK to Q cell_fall | -0.13 | 1.263/0.0648 |
| fast | sg13g2_dfrbp_1 | CLK to Q fall_transition | -0.91 | 2.5074/0.0234 |
| fast | sg13g2_dfrbp_1 | RESET_B to Q cell_fall | +0.28 | 2.5074/0.001 |
| fast | sg13g2_dfrbp_1 | RESET_B to Q fall_transition | -0.95 | 0.3294/0.039 |
| fast | sg13g2_dfrbp_1 | CLK to Q_N cell_rise | -0.18 | 0.0186/0.0648 |
| fast | sg13g2_dfrbp_1 | CLK to Q_N rise_transition | -0.83 | 0.3294/0.0234 |
| fast | sg13g2_dfrbp_1 | CLK to Q_N cell_fall | +0.17 | 0.3294/0.001 |
| fast | sg13g2_dfrbp_1 | CLK to Q_N fall_transition | -0.95 | 2.5074/0.039 |
| fast | sg13g2_dfrbp_1 | RESET_B to Q_N cell_rise | +0.26 | 2.5074/0.001 |
| fast | sg13g2_dfrbp_1 | RESET_B to Q_N rise_transition | -0.94 | 0.3294/0.0234 |
| fast | sg13g2_dfrbp_1 | setup_rising D rise | +2.62 | 2.5074/0.1818 |
| fast | sg13g2_dfrbp_1 | setup_rising D fall | +2.99 | 2.5074/0.0966 |
| fast | sg13g2_dfrbp_1 | hold_rising D rise | +17.91 | 2.5074/0.0576 |
| fast | sg13g2_dfrbp_1 | hold_rising D fall | +7.23 | 2.5074/0.0966 |
| fast | sg13g2_dfrbp_2 | only in the new library | - | - |
| fast | sg13g2_dfrbpq_1 | CLK to Q cell_rise | -0.17 | 0.0966/0.0648 |
| fast | sg13g2_dfrbpq_1 | CLK to Q rise_transition | -0.99 | 0.0966/0.0234 |
| fast | sg13g2_dfrbpq_1 | CLK to Q cell_fall | -0.13 | 2.5074/0.0648 |
| fast | sg13g2_dfrbpq_1 | CLK to Q fall_transition | -0.87 | 0.6408/0.039 |
| fast | sg13g2_dfrbpq_1 | RESET_B to Q cell_fall | +0.24 | 2.5074/0.0122 |
| fast | sg13g2_dfrbpq_1 | RESET_B to Q fall_transition | -0.87 | 0.174/0.039 |
| fast | sg13g2_dfrbpq_1 | setup_rising D rise | +2.66 | 1.8852/0.267 |
| fast | sg13g2_dfrbpq_1 | setup_rising D fall | +3.58 | 2.5074/0.0186 |
| fast | sg13g2_dfrbpq_1 | hold_rising D rise | +20.12 | 2.5074/0.0576 |
| fast | sg13g2_dfrbpq_1 | hold_rising D fall | +12.50 | 2.5074/0.0186 |
| typ | sg13g2_dfrbp_1 | CLK to Q cell_rise | -0.18 | 2.5074/0.039 |
| typ | sg13g2_dfrbp_1 | CLK to Q rise_transition | -0.50 | 1.263/0.0234 |
| typ | sg13g2_dfrbp_1 | CLK to Q cell_fall | -0.11 | 1.263/0.039 |
| typ | sg13g2_dfrbp_1 | CLK to Q fall_transition | -0.92 | 1.263/0.0234 |
| typ | sg13g2_dfrbp_1 | RESET_B to Q cell_fall | +0.20 | 2.5074/0.001 |
| typ | sg13g2_dfrbp_1 | RESET_B to Q fall_transition | -0.74 | 0.6408/0.0234 |
| typ | sg13g2_dfrbp_1 | CLK to Q_N cell_rise | -0.16 | 2.5074/0.039 |
| typ | sg13g2_dfrbp_1 | CLK to Q_N rise_transition | -0.66 | 0.3294/0.0234 |
| typ | sg13g2_dfrbp_1 | CLK to Q_N cell_fall | -0.15 | 2.5074/0.0648 |
| typ | sg13g2_dfrbp_1 | CLK to Q_N fall_transition | -0.80 | 0.6408/0.0234 |
| typ | sg13g2_dfrbp_1 | RESET_B to Q_N cell_rise | +0.23 | 2.5074/0.0234 |
| typ | sg13g2_dfrbp_1 | RESET_B to Q_N rise_transition | -0.73 | 2.5074/0.0234 |
| typ | sg13g2_dfrbp_1 | setup_rising D rise | -2.82 | 0.88968/0.0576 |
| typ | sg13g2_dfrbp_1 | setup_rising D fall | +2.15 | 0.0186/0.0576 |
| typ | sg13g2_dfrbp_1 | hold_rising D rise | +12.62 | 2.5074/0.1818 |
| typ | sg13g2_dfrbp_1 | hold_rising D fall | +7.34 | 0.51636/0.0186 |
| typ | sg13g2_dfrbp_2 | CLK to Q cell_rise | -0.22 | 0.0186/0.0468 |
| typ | sg13g2_dfrbp_2 | CLK to Q rise_transition | -0.89 | 1.263/0.0239 |
| typ | sg13g2_dfrbp_2 | CLK to Q cell_fall | -0.11 | 0.0186/0.078 |
| typ | sg13g2_dfrbp_2 | CLK to Q fall_transition | -0.90 | 0.6408/0.0468 |
| typ | sg13g2_dfrbp_2 | RESET_B to Q cell_fall | +0.27 | 2.5074/0.001 |
| typ | sg13g2_dfrbp_2 | RESET_B to Q fall_transition | -0.98 | 0.0966/0.0468 |
| typ | sg13g2_dfrbp_2 | CLK to Q_N cell_rise | -0.18 | 2.5074/0.1296 |
| typ | sg13g2_dfrbp_2 | CLK to Q_N rise_transition | -0.50 | 0.6408/0.0468 |
| typ | sg13g2_dfrbp_2 | CLK to Q_N cell_fall | -0.15 | 2.5074/0.006725 |
| typ | sg13g2_dfrbp_2 | CLK to Q_N fall_transition | -0.71 | 2.5074/0.001 |
| typ | sg13g2_dfrbp_2 | RESET_B to Q_N cell_rise | +0.30 | 2.5074/0.001 |
| typ | sg13g2_dfrbp_2 | RESET_B to Q_N rise_transition | -0.97 | 0.3294/0.006725 |
| typ | sg13g2_dfrbp_2 | setup_rising D rise | -2.82 | 0.51636/0.0576 |
| typ | sg13g2_dfrbp_2 | setup_rising D fall | +2.20 | 0.0186/0.1818 |
| typ | sg13g2_dfrbp_2 | hold_rising D rise | +13.93 | 2.5074/0.1818 |
| typ | sg13g2_dfrbp_2 | hold_rising D fall | +7.13 | 0.51636/0.0186 |
| typ | sg13g2_dfrbpq_1 | CLK to Q cell_rise | -0.20 | 0.0186/0.039 |
| typ | sg13g2_dfrbpq_1 | CLK to Q rise_transition | -0.72 | 0.0186/0.0234 |
| typ | sg13g2_dfrbpq_1 | CLK to Q cell_fall | -0.14 | 1.263/0.039 |
| typ | sg13g2_dfrbpq_1 | CLK to Q fall_transition | -0.95 | 0.6408/0.0234 |
| typ | sg13g2_dfrbpq_1 | RESET_B to Q cell_fall | +0.20 | 2.5074/0.3 |
| typ | sg13g2_dfrbpq_1 | RESET_B to Q fall_transition | -0.91 | 1.263/0.0234 |
| typ | sg13g2_dfrbpq_1 | setup_rising D rise | -2.34 | 0.88968/0.0576 |
| typ | sg13g2_dfrbpq_1 | setup_rising D fall | +2.34 | 0.0186/1.263 |
| typ | sg13g2_dfrbpq_1 | hold_rising D rise | +12.33 | 2.5074/0.0966 |
| typ | sg13g2_dfrbpq_1 | hold_rising D fall | +9.28 | 2.5074/0.0186 |
| slow | sg13g2_dfrbp_1 | CLK to Q cell_rise | -0.48 | 2.5074/0.003 |
| slow | sg13g2_dfrbp_1 | CLK to Q rise_transition | -1.42 | 2.5074/0.001 |
| slow | sg13g2_dfrbp_1 | CLK to Q cell_fall | -0.45 | 2.5074/0.0122 |
| slow | sg13g2_dfrbp_1 | CLK to Q fall_transition | -0.87 | 0.3294/0.0066 |
| slow | sg13g2_dfrbp_1 | RESET_B to Q cell_fall | -0.48 | 0.6408/0.0066 |
| slow | sg13g2_dfrbp_1 | RESET_B to Q fall_transition | -1.56 | 2.5074/0.0066 |
| slow | sg13g2_dfrbp_1 | CLK to Q_N cell_rise | -0.47 | 2.5074/0.003 |
| slow | sg13g2_dfrbp_1 | CLK to Q_N rise_transition | -1.02 | 0.6408/0.001 |
| slow | sg13g2_dfrbp_1 | CLK to Q_N cell_fall | -0.31 | 2.5074/0.001 |
| slow | sg13g2_dfrbp_1 | CLK to Q_N fall_transition | -0.68 | 0.3294/0.001 |
| slow | sg13g2_dfrbp_1 | RESET_B to Q_N cell_rise | +0.46 | 0.0966/0.001 |
| slow | sg13g2_dfrbp_1 | RESET_B to Q_N rise_transition | -1.10 | 1.263/0.001 |
| slow | sg13g2_dfrbp_1 | setup_rising D rise | -2.69 | 0.88968/0.0186 |
| slow | sg13g2_dfrbp_1 | setup_rising D fall | -2.68 | 2.5074/0.0186 |
| slow | sg13g2_dfrbp_1 | hold_rising D rise | +5.74 | 0.39168/0.0186 |
| slow | sg13g2_dfrbp_1 | hold_rising D fall | +3.60 | 0.1818/0.0186 |
| slow | sg13g2_dfrbp_2 | CLK to Q cell_rise | -0.34 | 2.5074/0.0239 |
| slow | sg13g2_dfrbp_2 | CLK to Q rise_transition | -0.97 | 0.3294/0.01245 |
| slow | sg13g2_dfrbp_2 | CLK to Q cell_fall | -0.36 | 2.5074/0.0239 |
| slow | sg13g2_dfrbp_2 | CLK to Q fall_transition | -1.07 | 0.3294/0.01245 |
| slow | sg13g2_dfrbp_2 | RESET_B to Q cell_fall | -0.47 | 2.5074/0.0239 |
| slow | sg13g2_dfrbp_2 | RESET_B to Q fall_transition | -1.16 | 0.6408/0.006725 |
| slow | sg13g2_dfrbp_2 | CLK to Q_N cell_rise | -0.41 | 2.5074/0.006725 |
| slow | sg13g2_dfrbp_2 | CLK to Q_N rise_transition | -1.34 | 0.3294/0.001 |
| slow | sg13g2_dfrbp_2 | CLK to Q_N cell_fall | +0.33 | 0.174/0.6 |
| slow | sg13g2_dfrbp_2 | CLK to Q_N fall_transition | -1.38 | 0.174/0.001 |
| slow | sg13g2_dfrbp_2 | RESET_B to Q_N cell_rise | +0.46 | 0.0966/0.1296 |
| slow | sg13g2_dfrbp_2 | RESET_B to Q_N rise_transition | -1.30 | 0.174/0.001 |
| slow | sg13g2_dfrbp_2 | setup_rising D rise | -2.50 | 1.8852/0.0186 |
| slow | sg13g2_dfrbp_2 | setup_rising D fall | -2.81 | 0.51636/0.0186 |
| slow | sg13g2_dfrbp_2 | hold_rising D rise | +4.75 | 0.1818/0.0186 |
| slow | sg13g2_dfrbp_2 | hold_rising D fall | +3.71 | 0.1818/0.0186 |
| slow | sg13g2_dfrbpq_1 | CLK to Q cell_rise | -0.39 | 1.263/0.0234 |
| slow | sg13g2_dfrbpq_1 | CLK to Q rise_transition | -0.65 | 0.6408/0.001 |
| slow | sg13g2_dfrbpq_1 | CLK to Q cell_fall | -0.45 | 1.263/0.001 |
| slow | sg13g2_dfrbpq_1 | CLK to Q fall_transition | -0.79 | 0.174/0.0066 |
| slow | sg13g2_dfrbpq_1 | RESET_B to Q cell_fall | -0.51 | 1.263/0.0066 |
| slow | sg13g2_dfrbpq_1 | RESET_B to Q fall_transition | -1.08 | 1.263/0.0066 |
| slow | sg13g2_dfrbpq_1 | setup_rising D rise | -2.72 | 0.88968/0.0186 |
| slow | sg13g2_dfrbpq_1 | setup_rising D fall | +2.56 | 0.0186/1.263 |
| slow | sg13g2_dfrbpq_1 | hold_rising D rise | +5.69 | 0.51636/0.0186 |
| slow | sg13g2_dfrbpq_1 | hold_rising D fall | +4.08 | 0.1818/0.0186 |
