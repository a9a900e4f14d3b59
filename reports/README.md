# Reports

Each report here is written by a command or script of this project and names the run that made it in its first paragraph. None is edited by hand, except Step study, first run, and Step study, second run, whose first paragraphs were added when they were committed and say so, CI runs and How the libraries were made, which hold records of runs written as text, and the check points of the judged library, whose one path was shortened as its row says.

| report | written by |
|---|---|
| Load points for sg13g2_dfrbp_1 | `tclsh reports/grid_load_points.tcl` |
| Session timing | `tclsh reports/session_timing.tcl` |
| Constraint grid study (6 x 6 library) | `crimp study -lib DIR` on the library of results commit 4242e0f |
| Constraint grid study (11 x 11 library) | `crimp study` on the library of results commits 2201ee9 and 3ef23dd |
| Setup and hold at unseen points (6 x 6 library) | `crimp verify -lib DIR` on the library of results commit 4242e0f |
| Setup and hold at unseen points (CI) | `crimp verify -corners slow` in the CI run of commit 897cbe6 (report CI runs) |
| Kit median by cell | `crimp median` in the CI run of commit 08f09fa (report CI runs) |
| Delay grid study (first round) | `crimp study -kind delay` on sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, library of results commit ee9f712 |
| Delay grid study (second round) | the same, once the first round's load points were added (results commit f810048 for the delay tables) |
| Delay grid study (third round) | the same, with the second round's points (results commit 9cbe41a) |
| Delay grid study (fourth round) | `crimp study -kind delay` on sg13g2_dfrbp_2 with the third round's point (results commit 4b284a6); it picks no interval |
| Delay grid study (committed library) | `crimp study -kind delay -lib libs` on the library then committed, of results commit 4b284a6; it picks no interval, worst 0.48 of the bound |
| Setup and hold at unseen points (committed library) | `crimp judge -jobs 8` at commit 74e672a, on the library that `crimp run -jobs 6` wrote at commit 51d8c80 (the first of its two verify runs, at the specification's six points) |
| Kit median by cell (committed library) | `crimp median -signoff build/signoff/crimp-lib -corners fast` in the CI run of commit 897cbe6 (report CI runs) |
| Step study | `crimp study -kind step -jobs 8` at commit 63d7453; the uncommitted changes that its first paragraph names were to `.ci/run`, `signoff/crimp.toml` and `tests/`, which the study does not read |
| Step study, first run | `crimp study -kind step -jobs 6` at commit 7a23079 |
| Step study, second run | `crimp study -kind step -jobs 8` on commit cfe80bf with changes that the next commit adds, uncommitted; its added first paragraph names them |
| Setup and hold at unseen points (grid middles) | the second verify run of the same `crimp judge`, at the 11 middles of `libs/grid-middles.toml`; the cells that missed were then left out of `libs/` |
| Library change | `tclsh reports/library_change.tcl OLD NEW LABEL OUT`, between `libs/` of commit 4b284a6 and the library of `crimp run` at commit 51d8c80, on a tree whose uncommitted changes were that library and the README |
| Search side by side | `tclsh reports/search_side_by_side.tcl`, on the results of `crimp characterise -corners typ -cells sg13g2_dfrbp_1 -jobs 6` at commit e3837b5 and at the commit of the crossing and the Newton steps, run one after the other on cores 2 to 7 |
| CI runs | no command: the record of each CI run, the latest first, the earlier ones as the README gave them |
| How the libraries were made | no command: the README's paragraphs on how each library in `libs/` was characterised, grown and judged, moved here as they stood |
| Constraint grid study, round 1, fast | `crimp study -lib build/lib -corners fast -jobs 6` at commit f614ea7, on the library of `crimp characterise -jobs 6` at commit b591419 |
| Constraint grid study, round 2, fast | `crimp study -lib build/lib -corners fast -round 2 -jobs 2` at commit e37d434 with round 1's lines in `cells/` uncommitted, on the fast library grown by `crimp characterise -corners fast -grow setup:D,hold:D` at commit 30a9085 |
| Constraint grid study, round 1, typ | `crimp study -lib build/lib -corners typ -jobs 6`, started at commit f614ea7 on the library of results commit b591419. Its first paragraph and its results file name commit e37d434 with uncommitted changes, the tree's commit when the report was written, because a command then took its commit at its end; the commits differ in the report's wording and in the results file of a round that picks nothing, not in what is measured. The reasons of the typical points in `cells/` name that commit too |
| Setup and hold at unseen points, fast library of the grid per table | the first verify run of `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit e37d434, on the fast library now in `libs/` |
| the same, middles | its second run, at the 11 middles of `libs/grid-middles.toml` |
| the same, check points | its third run, at the 30 points of `crimp points`, now `libs/verify-points.toml` |
| Constraint grid study, round 2, typ | `crimp study -lib build/lib -corners typ -round 2 -jobs 2` at commit 4381e6d with the round 1 lines of fast and typ in `cells/` uncommitted, on the typical library grown by `crimp characterise -corners typ -grow setup:D,hold:D` at the same commit |
| Constraint grid study, round 1, slow | `crimp study -lib build/lib -corners slow -jobs 6` at commit e37d434 with round 1's fast lines in `cells/` uncommitted, on the library of results commit b591419 |
| Setup and hold at unseen points, typical library of the grid per table | the first verify run of `crimp judge -lib build/newlibs -points libs/grid-middles.toml,build/newlibs/verify-points.toml -jobs 2` at commit 4381e6d, on the typical library now in `libs/` |
| the same, middles and check points | its second and third runs |
| Score run, seed 1224 | `crimp verify -lib DIR -seed 1224 -jobs 6` at commit 4381e6d, on a folder holding the fast and typical libraries now in `libs/` |
| Score run, seed 1225 | the same with `-seed 1225` |
| Setup and hold at unseen points, judged library (`verify-libs-judged-unseen.md`) | the first verify run of `crimp judge -lib build/run-lib -jobs 6` at commit eae9834 in a clone, on the fast and typical libraries now in `libs/`, at the specification's six points |
| the same, check points (`verify-libs-judged-check-points.md`) | its second run, at the 530 check points of `libs/verify-points.toml`; the clone's absolute path of that file in the first paragraph was cut to its path in the repository, which `crimp verify` now writes itself |
| Constraint grid study, round 2, slow | `crimp study -lib build/lib -corners slow -round 2 -jobs 6` at commit f85932d with the move of the CI sample uncommitted (in `.ci/run`, `signoff/`, `tests/` and the README, which the study does not read), on the slow library grown by round 1 with `crimp characterise -corners slow -grow setup:D,hold:D` at the same commit |
| Constraint grid study, round 3, slow | the same with `-round 3` at commit 44eaa23, on the library grown by round 2 at that commit; it picks no interval |
| Setup and hold at unseen points, judged slow library (`verify-slow-judged-unseen.md`) | the first verify run of `crimp judge -lib build/judge-slow -jobs 6` at commit 44eaa23 with the slow round reports, the new `libs/verify-points.toml` and the move of the CI sample uncommitted, on a folder holding the slow library now in `libs/` alone, at the specification's six points |
| the same, check points (`verify-slow-judged-check-points.md`) | its second run, at the 424 slow check points of `libs/verify-points.toml` |
| Score run, seed 1226 | `crimp verify -lib libs -seed 1226 -jobs 6` at commit 44eaa23, with the slow library in `libs/` and the move of the CI sample uncommitted, on the three corners now in `libs/` |
| Score run, seed 1227 | the same with `-seed 1227` |
| SDF triplets of cells | `crimp sdf -lib libs -design designs/cells.v` in the CI run of commit f1fdb86 (report CI runs), on the libraries in `libs/`, whose SDF is `libs/cells.sdf` |
| SDF triplets of sample | `crimp sdf -fresh build/lib -design designs/sample.v` in the same CI run, with the typical field from that run's fresh library |
