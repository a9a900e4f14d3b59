# Kit median by cell

Written by `crimp median -signoff build/signoff/crimp-lib -corners typ,fast -out build/median-lib.md` at commit 897cbe6 from build/signoff/crimp-lib/report.json and the reference tables beside it (verdict OPEN). Each figure is the median of |own - kit| / kit over the cell's delay and slew entries (plain) or setup and hold entries (constraints), as signoff's reference check takes them.

| corner | cell | plain median (%) | plain entries | constraint median (%) | constraint entries |
|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_1 | 2.03 | 840 | 7.26 | 577 |
| typ | sg13g2_dfrbp_2 | 2.67 | 840 | 8.37 | 577 |
| typ | sg13g2_dfrbpq_1 | 2.19 | 378 | 6.32 | 579 |
| typ | all cells | 2.36 | 2058 | 7.23 | 1733 |
| fast | sg13g2_dfrbp_1 | 2.01 | 840 | 7.85 | 529 |
| fast | sg13g2_dfrbp_2 | 2.84 | 840 | 8.85 | 529 |
| fast | sg13g2_dfrbpq_1 | 1.92 | 378 | 7.09 | 541 |
| fast | all cells | 2.55 | 2058 | 7.97 | 1599 |
