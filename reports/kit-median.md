# Kit median by cell

Written by `crimp median` at commit 08f09fa from build/signoff/crimp/report.json and the reference tables beside it (verdict PASS). Each figure is the median of |own - kit| / kit over the cell's delay and slew entries (plain) or setup and hold entries (constraints), as signoff's reference check takes them.

| corner | cell | plain median (%) | plain entries | constraint median (%) | constraint entries |
|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | 2.01 | 840 | 7.07 | 484 |
| typ | all cells | 2.01 | 840 | 7.07 | 484 |
| fast | sg13g2_dfrbp_1 | 1.99 | 840 | 7.85 | 484 |
| fast | all cells | 1.99 | 840 | 7.85 | 484 |
