# Kit median by cell

Written by `crimp median -signoff build/signoff/crimp-lib -out build/median-lib.md` at commit 08f09fa from build/signoff/crimp-lib/report.json and the reference tables beside it (verdict OPEN). Each figure is the median of |own - kit| / kit over the cell's delay and slew entries (plain) or setup and hold entries (constraints), as signoff's reference check takes them.

| corner | cell | plain median (%) | plain entries | constraint median (%) | constraint entries |
|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | 2.01 | 840 | 7.07 | 484 |
| typ | sg13g2_dfrbp_2 | 2.58 | 840 | 8.26 | 484 |
| typ | sg13g2_dfrbpq_1 | 2.15 | 378 | 6.29 | 484 |
| typ | all cells | 2.31 | 2058 | 7.00 | 1452 |
| fast | sg13g2_dfrbp_1 | 1.99 | 840 | 7.85 | 484 |
| fast | sg13g2_dfrbpq_1 | 1.91 | 378 | 6.87 | 484 |
| fast | all cells | 1.98 | 1218 | 7.56 | 968 |
