# Kit median by cell

Written by `crimp median -signoff build/signoff/crimp-lib -corners fast -out build/median-lib.md` at commit f369295 from build/signoff/crimp-lib/report.json and the reference tables beside it (verdict OPEN). Each figure is the median of |own - kit| / kit over the cell's delay and slew entries (plain) or setup and hold entries (constraints), as signoff's reference check takes them.

| corner | cell | plain median (%) | plain entries | constraint median (%) | constraint entries |
|---|---|---|---|---|---|
| fast | sg13g2_dfrbp_1 | 2.01 | 840 | 7.99 | 484 |
| fast | sg13g2_dfrbp_2 | 2.84 | 840 | 8.97 | 484 |
| fast | sg13g2_dfrbpq_1 | 1.92 | 378 | 7.10 | 484 |
| fast | all cells | 2.55 | 2058 | 7.89 | 1452 |
