# CI runs

Each run below was made in a fresh clone with an empty HOME, under `taskset -c 0,1 bash .ci/run` unless the text names other cores. The README gives the latest run's time and split; each run's paragraph is here, the latest first, the earlier ones moved from the README as they stood.

The run of commit 55e6087 on 2026-12-24, in a fresh clone with an empty HOME under `taskset -c 0,1 bash .ci/run`, took 42 min 26 s (2546 s), while the other six cores were idle. Against f1fdb86 it changes only how `crimp sdfcheck` reads each library's time unit and the wording of one pending row. Its outcomes were those of the run of f1fdb86 below: both sign-offs at SIGNOFF OPEN on the same items with all six faults caught, `crimp sdfcheck` passing on both SDF files with the same counts, `crimp verify` at 24 of 24, 8 of 8 and 72 of 72 points, and 1206 tests passed, 0 failed, with three listed misses. The same transients took longer than in that run, characterisation 107 s longer and `crimp verify` at typ 47 s longer. The steps took:

| step | seconds |
|---|---|
| characterisation of sg13g2_dfrbp_1 at typ, the driver proofs of its pin capacitances included | 1509 |
| `crimp verify` at typ, 24 specification points, 161 transients | 192 |
| `crimp verify` at typ, 8 landing check points, 42 transients | 54 |
| `crimp sdf` and `crimp sdfcheck`, fresh sample and `libs/` | 2 |
| `signoff run signoff/crimp.toml`, of which its six planted faults took 220 | 239 |
| `crimp verify` of `libs/`, 72 landing points at three corners, 377 transients | 359 |
| `signoff run signoff/crimp-lib.toml` and the kit median | 75 |
| unit tests | 110 |

The commits after 55e6087 change only the README, `reports/` and the time-budget row of `signoff/pending`.

The run of commit f1fdb86 on 2026-12-24, in a fresh clone with an empty HOME under `taskset -c 0,1 bash .ci/run`, took 40 min 42 s (2442 s), while the other six cores were idle. It is the first run with the SDF steps. It ended with `signoff/crimp.toml` at SIGNOFF OPEN (the fast and slow corners, which it leaves to the committed library, and the driver-matched CLK capacitance; its six planted faults, four of them the SDF faults, were caught), `signoff/crimp-lib.toml` at SIGNOFF OPEN (the same capacitance item at each cell and corner), `crimp sdfcheck` passing on the SDF of the fresh sample (30 fields, 15 INTERCONNECT fields, 16 round-trip values) and on `libs/cells.sdf` (81, 42 and 48), which `crimp sdf` wrote again identically from `libs/`, `crimp verify` at 24 of 24 specification points and 8 of 8 landing check points within their bound on the fresh typical build and 72 of 72 landing check points on the committed library at three corners, and `tclsh tests/all.tcl` at 1206 passed, 0 failed, with three listed misses. Its triplet reports are in `reports/` (SDF triplets of cells, SDF triplets of sample). The steps of that run took:

| step | seconds |
|---|---|
| characterisation of sg13g2_dfrbp_1 at typ, the driver proofs of its pin capacitances included | 1402 |
| `crimp verify` at typ, 24 specification points, 161 transients | 145 |
| `crimp verify` at typ, 8 landing check points, 42 transients | 40 |
| `crimp sdf` and `crimp sdfcheck`, fresh sample and `libs/` | 2 |
| `signoff run signoff/crimp.toml`, of which its six planted faults took 218 | 234 |
| `crimp verify` of `libs/`, 72 landing points at three corners, 377 transients | 395 |
| `signoff run signoff/crimp-lib.toml` and the kit median | 84 |
| unit tests | 137 |

The run of commit 7fb3d5a, the SDF writer before the probe's repairs (design review, SDF writer, first probe), also took 2442 s, its characterisation 1344 s. The commits after f1fdb86 up to 55e6087 changed the README, `reports/` and `signoff/pending`, and how `crimp sdfcheck` reads each library's time unit.

The run of commit 28eb739 on 2026-12-24, in a fresh clone with an empty HOME under `taskset -c 0,1 bash .ci/run`, took 41 min 50 s (2510 s), while the other six cores were idle. It ended with `signoff/crimp.toml` at SIGNOFF OPEN (its open items are the fast and slow corners, which it leaves to the committed library, and the driver-matched CLK capacitance, which its arcs check compares with the charge over the swing; its two planted faults were caught), `signoff/crimp-lib.toml` at SIGNOFF OPEN (the same capacitance item at each cell and corner), `crimp corners` holding sg13g2_dfrbp_1 at every corner, `crimp verify` at 24 of 24 specification points and 8 of 8 landing check points within their bound on the fresh typical build and 72 of 72 landing check points on the committed library at three corners, and `tclsh tests/all.tcl` at 1110 passed, 0 failed, with three listed misses. The steps of that run took:

| step | seconds |
|---|---|
| characterisation of sg13g2_dfrbp_1 at typ, the driver proofs of its pin capacitances included | 1338 |
| `crimp verify` at typ, 24 specification points, 161 transients | 173 |
| `crimp verify` at typ, 8 landing check points, 42 transients | 44 |
| `signoff run signoff/crimp.toml`, of which its two planted faults took 256 | 274 |
| `crimp verify` of `libs/`, 72 landing points at three corners, 377 transients | 435 |
| `signoff run signoff/crimp-lib.toml` and the kit median | 100 |
| unit tests | 144 |

A run of the same files in another clone, a clone of commit 44eaa23 with the changes of 28eb739 applied, took 43 min 56 s (2636 s) while score runs used cores 2 to 7, its characterisation 1470 s. The commits after 28eb739 change only the README, `reports/` and the time-budget row of `signoff/pending`.

The run of commit 0e353d7 on 2026-12-24, in a fresh clone with an empty HOME under `taskset -c 0,1 bash .ci/run`, took 40 min 14 s (2414 s), while the other six cores were idle. It ended with `signoff/crimp.toml` at SIGNOFF OPEN (its open items are the fast and typical corners, which it leaves to the committed library, and the driver-matched CLK capacitance, which its arcs check compares with the charge over the swing), `signoff/crimp-lib.toml` at SIGNOFF OPEN (the slow corner, which `libs/` leaves out, and the same capacitance item), `crimp corners` holding sg13g2_dfrbp_1 at every corner, `crimp verify` at 24 of 24 points within their bound on the fresh slow build and 48 of 48 landing check points on the committed library at fast and typ, and `tclsh tests/all.tcl` at 1099 passed, 0 failed, with three listed misses. The steps of that run took:

| step | seconds |
|---|---|
| characterisation of sg13g2_dfrbp_1 at slow, the driver proofs of its pin capacitances included | 1609 |
| `crimp verify` at slow, 24 points, 161 transients | 201 |
| `signoff run signoff/crimp.toml`, of which its two planted faults took 270 | 284 |
| `crimp verify` of `libs/`, 48 landing points at fast and typ, 254 transients | 181 |
| `signoff run signoff/crimp-lib.toml` and the kit median | 44 |
| unit tests | 92 |

The commits after 0e353d7 up to 08e73f6 changed only the README. The run of commit b591419 failed at the master-latch fault, whose rebuild was void (design review S3).

The run of commit f369295 on 2026-12-24, in a fresh clone with an empty HOME under `taskset -c 0,1 bash .ci/run`, took 47 min 30 s (2850 s), over the 45 minutes, while round 1 of the constraint grid study used cores 2 to 7. It ended with `signoff/crimp.toml` at SIGNOFF OPEN (its open items are the fast and typical corners, which it leaves to the committed library), `signoff/crimp-lib.toml` at SIGNOFF OPEN (its open items are the typical and slow corners, which `libs/` leaves out), `crimp verify` at 24 of 24 points within their bound on the fresh slow build and 24 of 24 on the committed library, which holds the fast corner alone, and `tclsh tests/all.tcl` at 808 passed, 0 failed, with one listed miss. The steps of that run took:

| step | seconds |
|---|---|
| characterisation of sg13g2_dfrbp_1 at slow | 1951 |
| `crimp verify` at slow, 24 points, 161 transients | 225 |
| `signoff run signoff/crimp.toml`, of which its two planted faults took 356 | 372 |
| `crimp verify` of `libs/`, 24 points at fast, 181 transients | 179 |
| `signoff run signoff/crimp-lib.toml` and the kit median | 27 |
| unit tests | 93 |

The run of commit b591419 on 2026-12-24 stopped after 2112 s at `signoff run signoff/crimp.toml` with SIGNOFF FAIL: the master-latch fault's rebuild, `characterise -near`, was void at the setup of D rising at 0.0186/1.8852 ns ("no pushout bracket of 0.0005 ns after 22 Newton steps"), so the fault was not caught. Its characterisation of sg13g2_dfrbp_1 at slow took 1702 s while a characterisation of every cell used cores 2 to 7.

The run of commit e3837b5 on 2026-12-24, in a fresh clone with an empty HOME under `taskset -c 0,1 bash .ci/run`, took 52 min 44 s (3164 s), over the 45 minutes, while characterisation runs of the side-by-side report used cores 2 to 7. It ended with `signoff/crimp.toml` at SIGNOFF OPEN (its open items are the fast and typical corners, which it leaves to the committed library), `signoff/crimp-lib.toml` at SIGNOFF OPEN (its open items are the typical and slow corners, which `libs/` leaves out), `crimp verify` at 24 of 24 points within their bound on the fresh slow build and 24 of 24 on the committed library, which holds the fast corner alone, and `tclsh tests/all.tcl` at 688 passed, 0 failed. The steps of that run took:

| step | seconds |
|---|---|
| characterisation of sg13g2_dfrbp_1 at slow | 1974 |
| `crimp verify` at slow, 24 points, 219 transients | 267 |
| `signoff run signoff/crimp.toml`, of which its two planted faults took 589 | 604 |
| `crimp verify` of `libs/`, 24 points at fast, 207 transients | 187 |
| `signoff run signoff/crimp-lib.toml` and the kit median | 26 |
| unit tests | 102 |

The run of commit 86ff308 under `taskset -c 2,3` took 67 min 7 s (4027 s), when `libs/` still held three corners and its check took 716 s.

The slow corner alone at the settings of the step study takes about as long as the three corners took at the 20 ps step, and no narrowing is left, so the budget waits for fewer runs a point (`brief:ci:time_budget`). The run of commit 08f09fa, at the 20 ps step and three corners, took 44 min 42 s on an otherwise idle machine.

In that run of commit 08f09fa the tables took these transients, the same in every run of the same commit:

| table | fast | typ | slow |
|---|---|---|---|
| CLK to Q | 70 | 70 | 70 |
| CLK to Q_N | 70 | 70 | 70 |
| RESET_B to Q | 70 | 70 | 70 |
| RESET_B to Q_N | 70 | 70 | 70 |
| capacitance | 6 | 6 | 6 |
| setup D rise | 1,096 | 1,158 | 1,236 |
| setup D fall | 1,055 | 1,086 | 1,118 |
| hold D rise | 1,146 | 1,158 | 1,255 |
| hold D fall | 1,210 | 1,253 | 1,276 |
| total | 4,793 | 4,941 | 5,171 |

A constraint table of 121 points took 8.7 to 10.5 transients a point for both criteria, including one reference run a point, with the search of the passing end by walks and halvings. The 6 x 6 tables of the earlier search took 16 to 22 a point. The delay tables are 7 slews by 10 loads, one ngspice session a load.

The next run, of commit 792e4a4, which differs from 08f09fa only in README, `reports/` and pending text, took 38 min 31 s (2311 s) with the same outcome. Its characterisation took 1866 s, its planted faults 177 s and its two checks of `libs/` 126 s. The same transients have taken from 1866 s (commit 792e4a4) to 2402 s (commit cfde15b) of characterisation on this machine, so the margin of the run of 08f09fa, 18 s, does not hold on a slower run. Earlier runs took 42 min 23 s (cb61fe1), 46 min 56 s (a5b4891, with a pool that left a table to run alone, since mended) and 48 min 17 s (cfde15b). Since then the master-latch fault's rebuild searches the pushout criterion alone (its faults took 216 s against 312 s), each delay load runs in one session, and the constraint decks save only their measured nodes. The two checks of the committed library took 139 s. The budget is still not met reliably, and `brief:ci:time_budget` stands on the pending list.

The run of commit 897cbe6 on 2026-12-24, in a fresh clone with an empty HOME under `taskset -c 0,1 bash .ci/run`, took 52 min 36 s (3156 s), over the 45 minutes, while round 2 of the constraint grid study at slow used cores 2 to 5. It ended with `signoff/crimp.toml` at SIGNOFF OPEN (its open items are the fast and typical corners, which it leaves to the committed library), `signoff/crimp-lib.toml` at SIGNOFF OPEN (its open item is the slow corner, which `libs/` leaves out), `crimp verify` at 24 of 24 points within their bound on the fresh slow build and 62 of 62 on the committed library at fast and typ, and `tclsh tests/all.tcl` at 815 passed, 0 failed, with one listed miss. The steps of that run took:

| step | seconds |
|---|---|
| characterisation of sg13g2_dfrbp_1 at slow | 2076 |
| `crimp verify` at slow, 24 points, 161 transients | 232 |
| `signoff run signoff/crimp.toml`, of which its two planted faults took 308 | 322 |
| `crimp verify` of `libs/`, 62 points at fast and typ, 436 transients | 390 |
| `signoff run signoff/crimp-lib.toml` and the kit median | 51 |
| unit tests | 81 |
