# How the libraries were made

Moved from the README, which names this report; each paragraph names the commands and commits of its runs. The fast and typical libraries were written first, the slow library last.

The fast and typical libraries now in `libs/` were characterised afresh on their grown grids, in a clone on cores 2 to 7, by `crimp run -corners fast,typ -jobs 6` at commit be616c7, which took 39 min for both corners and stopped when its matched typical capacitances of D and RESET_B failed their proofs, and then by `crimp characterise -corners typ -tables capacitance -jobs 6` and `crimp liberty -corners fast,typ` at commit eae9834, which balances delay and transition (README, Pin capacitance). `crimp judge -lib build/run-lib -jobs 6` at commit eae9834 judged them at the reference settings in 20 min on 6 workers: all 144 points at the specification's unseen points (worst 0.37 of the bound, hold of D rising of sg13g2_dfrbpq_1 at fast, 0.05/0.05 ns, -0.7 ps) and all 530 check points of `libs/verify-points.toml` (worst 0.47 of the bound, setup of D rising of sg13g2_dfrbpq_1 at typ, 0.0316/0.6408 ns, +0.5 ps) were within their bound, and no cell was left out (reports Setup and hold at unseen points, judged library, and its check points). `libs/verify-points.toml` was written for those two corners by `crimp points -lib libs -study` with the four round reports of fast and typ at commit d0a8dab (530 points), and written again with the three round reports of slow added at commit 44eaa23, with the slow library in `libs/` uncommitted: its 530 points at fast and typ are unchanged, and it holds 954 in all, 72 landing, 38 worst, 490 split, 282 corner and 72 middle points. Their constraint tables differ from those of the earlier libraries by at most a few hundredths of a ps, where the grown points were searched from other neighbours. The paragraphs below record how the grids were grown and judged before.

The fast grid per table was grown as follows. The cells of the earlier fast library were characterised by `crimp characterise -jobs 6` at commit b591419, every cell at every corner in 64 min 25 s on 6 cores while a CI run used the other two, with the crossing and the Newton steps. Round 1 of the constraint grid study at fast (report Constraint grid study, round 1, fast) judged 2,640 middles with 17,049 transients in 27 min on 6 workers and picked 13, all in the tables of D falling: two constrained points of the hold table of each cell and one or two of each axis of the setup table, worst the setup of D falling at 0.70302/2.5074 ns, 1.01 of its bound (-2.0 ps against 2.0 ps). `crimp grid` added them to `cells/`, and `crimp characterise -corners fast -grow setup:D,hold:D -jobs 2` at commit 30a9085 measured the 147 new points with 966 transients in 272 s on 2 cores. Round 2 at fast (report Constraint grid study, round 2, fast) judged the 302 middles of the halves of those intervals and picked none, worst 0.36 of the bound, so the rounds end there at fast. `crimp liberty -corners fast` wrote the library, and `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit e37d434, with the round's lines in `cells/` uncommitted, judged it at the reference settings in 22 min on 2 cores: all 72 points at the specification's unseen points, all 132 at the 11 grid middles and all 30 of the new check points were within their bound (reports Setup and hold at unseen points, fast library of the grid per table, with its middles and check points).

The typical grid was grown the same way. Round 1 at typ (report Constraint grid study, round 1, typ) judged 2,640 middles with 17,096 transients in 31 min on 6 workers and picked 24, in the tables of D falling and in the setup of D rising, worst the hold of D falling at 0.70302/1.8852 ns, 1.23 of its bound (+2.5 ps against 2.0 ps). `crimp characterise -corners typ -grow setup:D,hold:D -jobs 2` at commit 4381e6d measured the 281 new points with 1,889 transients in 652 s on 2 cores, and round 2 (report Constraint grid study, round 2, typ) judged the 596 middles of the halves of those intervals with 3,813 transients and picked none, worst 0.44 of the bound. `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit 4381e6d, with the rounds' lines in `cells/` uncommitted, judged it at the reference settings in 26 min on 2 cores: all 72 points at the specification's unseen points, all 132 at the 11 grid middles and all 32 check points were within their bound (reports Setup and hold at unseen points, typical library of the grid per table, with its middles and check points). The kit median by cell of both libraries (report Kit median by cell, committed library, from the CI run of commit 897cbe6) is 2.36 % on delays and slews and 7.23 % on setup and hold at typ, and 2.55 % and 7.97 % at fast, for all cells.

Two score runs, `crimp verify -lib DIR -seed 1224` and `-seed 1225` on the fast and typical libraries now in `libs/`, drew six points a table each at the reference settings (reports Score run, seed 1224, and Score run, seed 1225). All 144 points of each were within their bound, in 247 s and 272 s on 6 workers. Two more, `crimp verify -lib libs -seed 1226` and `-seed 1227` at commit 44eaa23, with the slow library in `libs/` uncommitted, drew six points a table at all three corners (reports Score run, seed 1226, and Score run, seed 1227): all 216 points of each were within their bound, worst 0.52 of the bound (seed 1226, setup of D falling of sg13g2_dfrbp_1 at slow, 0.1641/0.9612 ns) and 0.43 (seed 1227, hold of D rising of sg13g2_dfrbp_2 at slow, 0.0348/0.2125 ns), in 387 s and 492 s on 6 workers. A score run is for review and never a gate.

The slow library now in `libs/` was grown in three rounds. `crimp characterise -corners slow -jobs 7` at commit 08e73f6 characterised the three flip-flops on the 11 x 11 grid in 38 min on 7 workers. Round 1 at slow (report Constraint grid study, round 1, slow) had judged that grid on the library of results commit b591419: 2,640 middles with 17,274 transients in 41 min on 6 workers, 44 picked, worst the setup of D falling at 0.0186/0.70302 ns, 2.18 of its bound on sg13g2_dfrbp_2 (+4.4 ps against 2.0 ps). Its JSON file is gone, so `crimp grid -study reports/constraint-grid-study-round-1-slow.md` added its middles from the report, and `crimp characterise -corners slow -grow setup:D,hold:D -jobs 6` at commit f85932d measured the 535 new points with 4,055 transients in 18 min on 6 workers. Round 2 (report Constraint grid study, round 2, slow) judged the 1,172 middles of the halves of those intervals with 7,270 transients in 23 min on 6 workers and picked 11, in the hold and setup tables of D falling, worst 0.58 of the bound (hold of D falling at 0.60969/0.88968 ns, +1.2 ps against 2.0 ps); `crimp grid` added them, and `-grow` at commit 44eaa23 measured the 150 new points with 1,051 transients in 10 min. Round 3 (report Constraint grid study, round 3, slow) judged the 300 middles of the halves of round 2's intervals with 1,851 transients in 317 s on 6 workers and picked none, worst 0.16 of the bound, so the rounds end there at slow. `crimp liberty -corners slow` wrote the library, and `crimp judge -lib build/judge-slow -jobs 6` at commit 44eaa23, on a folder holding that library alone and with the slow round reports, the new `libs/verify-points.toml` and the move of the CI sample uncommitted, judged it at the reference settings in 25 min on 6 workers: all 72 points at the specification's unseen points (worst 0.71 of the bound, taken over both ends of the bracket: setup of D rising of sg13g2_dfrbpq_1 at 0.03/2.2 ns, +0.9 ps at the passing end) and all 424 slow check points of `libs/verify-points.toml` (worst 0.66 of the bound, setup of D rising of sg13g2_dfrbpq_1 at 0.0316/2.0926 ns, +0.8 ps) were within their bound, and no cell was left out (reports Setup and hold at unseen points, judged slow library, and its check points). The judged file went to `libs/slow/` unchanged. The library that `crimp run -jobs 6` wrote at commit 51d8c80 had been left out at slow by `crimp judge -jobs 8` at commit 74e672a, because 7 or 8 points of each cell at the 11 grid middles missed (report Setup and hold at unseen points, grid middles; worst the setup of D falling at 0.0186/0.70302 ns, +4.0 ps against 2.0 ps), the interpolation error between grid points that the grid per table removes (design review, finding S2). Each table's largest change of the library of commit 51d8c80 against the library of commit 4b284a6, made at the 20 ps step, is in `reports/` (Library change): within 0.5 ps on delays, 1.6 ps on transitions and 3.6 ps on setup tables, and up to +20.1 ps on hold tables (fast, sg13g2_dfrbpq_1, hold of D rising at 2.5074/0.0576 ns), where the step study's points, which pair the smallest, middle and largest index of both axes, do not reach.
