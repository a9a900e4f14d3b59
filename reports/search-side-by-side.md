# Search side by side, sg13g2_dfrbp_1 at typ

Written by `tclsh reports/search_side_by_side.tcl /tmp/sbsres/old/sg13g2_dfrbp_1.json 841 /tmp/sbsres/new/sg13g2_dfrbp_1.json 643 sg13g2_dfrbp_1 at typ reports/search-side-by-side.md` at commit 7a44f9c, from the results of sg13g2_dfrbp_1 at typ of commit e3837b5 (old) and 671d0dc (new). Transients are the counts that each run kept in its results; a constraint table's count includes the reference run of each point. The change is the largest difference between the two tables at any of their points, new less old, with its point (row and column from 0).

| run | transients | seconds | seconds a transient |
|---|---|---|---|
| old (e3837b5) | 4903 | 841 | 0.172 |
| new (671d0dc) | 4020 | 643 | 0.160 |

| table | old transients | new transients | old a point | new a point | largest change (ps) | point |
|---|---|---|---|---|---|---|
| CLK to Q cell_rise | - | - | - | - | +0.000 | 0,0 |
| CLK to Q rise_transition | - | - | - | - | +0.000 | 0,0 |
| CLK to Q cell_fall | - | - | - | - | +0.000 | 0,0 |
| CLK to Q fall_transition | - | - | - | - | +0.000 | 0,0 |
| CLK to Q_N cell_fall | - | - | - | - | +0.000 | 0,0 |
| CLK to Q_N fall_transition | - | - | - | - | +0.000 | 0,0 |
| CLK to Q_N cell_rise | - | - | - | - | +0.000 | 0,0 |
| CLK to Q_N rise_transition | - | - | - | - | +0.000 | 0,0 |
| RESET_B to Q cell_fall | - | - | - | - | +0.000 | 0,0 |
| RESET_B to Q fall_transition | - | - | - | - | +0.000 | 0,0 |
| RESET_B to Q_N cell_rise | - | - | - | - | +0.000 | 0,0 |
| RESET_B to Q_N rise_transition | - | - | - | - | +0.000 | 0,0 |
| setup_rising D rise | 1171 | 914 | 9.68 | 7.55 | -0.55 | 10,3 |
| setup_rising D fall | 1074 | 865 | 8.88 | 7.15 | -0.54 | 1,5 |
| hold_rising D rise | 1142 | 935 | 9.44 | 7.73 | -0.50 | 3,1 |
| hold_rising D fall | 1230 | 1020 | 10.17 | 8.43 | -0.49 | 7,10 |
