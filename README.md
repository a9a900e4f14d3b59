# Crimp

Crimp characterises standard cells of the IHP SG13G2 PDK with ngspice at the project's own corners and writes the timing models that gate-level simulation and static timing of the sensor back-end sign off with. The slow corner runs at the back-end's 0.90 V supply, below every corner that the kit ships, so its tables come only from Crimp's own transistor-level runs.

| corner | cornerMOSlv | VDD (V) | temp (°C) | Liberty library |
|---|---|---|---|---|
| fast | mos_ff | 1.32 | -40 | sg13g2_crimp_fast_1p32V_m40C |
| typ | mos_tt | 1.20 | 25 | sg13g2_crimp_typ_1p20V_25C |
| slow | mos_ss | 0.90 | 125 | sg13g2_crimp_slow_0p90V_125C |

The corners and limits are stated once in `signoff/crimp.limits.toml`, and the method's own limits (pushout, glitch, search resolution and doublings, constraint load) in `spec/crimp.toml`. Both files are locked copies of the project specification and are never edited here.

## What is built

| cell | arcs | characterised at | in `libs/` at |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q and Q_N, RESET_B to Q (clear) and Q_N (preset), setup and hold of D, pin capacitance | fast, typ, slow | fast, typ, slow |
| sg13g2_dfrbp_2 | as sg13g2_dfrbp_1, with the kit's load axis to 0.6 pF | fast, typ, slow | fast, typ, slow |
| sg13g2_dfrbpq_1 | CLK to Q, RESET_B to Q (clear), setup and hold of D, pin capacitance | fast, typ, slow | fast, typ, slow |

The library that you take is `libs/CORNER/sg13g2_crimp_CORNER_*.lib`, one file a corner, written by `crimp run`, or by `crimp liberty` from results that the study rounds have grown, and committed with the commit and command that wrote it in its comment. Every corner has one, with the grid per table, and `crimp judge` left no cell out of any (see Constraints between grid points). A cell that `crimp judge` leaves out of a corner stands on the pending list, `signoff/pending`, with its measured error. Its setup and hold tables are held at the specification's unseen points by `crimp verify`, which gates CI, and the kit median of each cell is written by `crimp median`. The SDF of the three corners is `libs/cells.sdf` (see SDF). Everything else that the design names stands on the pending list with its reason. The list is printed by every CI run.

## Method

Every ngspice run has the kit's `.spiceinit` beside the deck, one thread, and the corner's `cornerMOSlv.lib` section, and simulates the kit's SPICE netlist of the cell, which holds no layout parasitics, so the tables model that netlist and not a cell extracted from the kit's layout. A capacitance transient is its own ngspice process. A setup or hold table keeps one ngspice process for all of its runs, and so does each load of a delay table (`ngspice -p`, fed on its standard input), because reading the kit's models is most of a run's time: the circuit is loaded once, and each run changes only its PWL sources with `alter` before its `tran` and measures. Twenty runs of one setup deck at typ took 130 ms a run in a session against 307 ms in a process each, with the same printed values (report Session timing). A deck whose circuit differs in more than its sources, and every void run, starts a fresh process. The constraint decks save only the clock, data and output nodes. Neither the sessions nor the saved nodes change a printed value: sg13g2_dfrbpq_1's CLK to Q and setup tables of D at typ came out identical, run for run, to those of the process-per-run code of commit ee9f712. The deck templates are in `decks/` and the cell descriptions in `cells/`.

| quantity | definition |
|---|---|
| input slew | 20 to 80 % time of a straight rail-to-rail ramp, which lasts the index slew divided by 0.6 |
| delay | input 50 % to output 50 % |
| output transition | 20 to 80 % of the output |
| delay grid | the kit's own index lines for the cell (7 slews, and 7 loads to 0.3 pF, or to 0.6 pF for sg13g2_dfrbp_2), with the load points that the delay grid study adds, which `cells/` names |
| clear and preset arcs | the slowest of both clock levels, delay and transition taken apart |
| pin capacitance | charge drawn from the pin's source over a rail-to-rail ramp, divided by VDD, the largest over the states listed in `cells/`, then proved by the driver's delay (see Pin capacitance); where the proof misses, the lumped value that matches the driver's delay is written |
| max_transition | the last slew index, on every pin |
| max_capacitance | the smaller of the kit's last load index and the load where the slowest output transition reaches max_transition |
| constraint grid | 11 x 11 for every table: the kit's 4 points, 0.0966 and 0.267 ns on both axes, and the middle of each of the 6 x 6 grid's intervals, which the constraint grid study asks for (see below); each (cell, corner, check, data edge) then takes the further points that the study's rounds pick for it alone, written as `index_1` and `index_2` in that table |
| setup and hold | a search of the data-to-clock offset that ends on a proved bracket no wider than 0.5 ps, every output loaded with 0.01 pF; the pushout value is the crossing of the margin inside that bracket, and the pass-fail value its passing end |
| margin of a run | the least, over every output, of its delay margin (1.10 times its reference delay less its delay) and its excursion margin (10 % of VDD less its largest excursion), each as a share of its limit; none where an output does not capture |
| crossing | the offset where the margin, interpolated on a straight line between the last bracket's two ends, is zero; the two ends must have margins of opposite sign, or the search is an error, and where an end has no margin the passing end is written and the results say so. The results keep both ends, both margins and the crossing |
| search start | the value that the finished neighbours predict, v(r-1,c) + v(r,c-1) - v(r-1,c-1) inside the table and a straight line through the two previous points on its edges, or the one neighbour's value where there is no line yet |
| pushout steps | a Newton step on the margin measured at the prediction, with the mean slope of the last brackets above and to the left; each later step takes the slope of the last two runs (a secant), stays inside the bracket once one is proved, and moves at least 0.5 ps, so that the bracket closes around the estimate; the runs are bounded by the doublings and halvings that a walk and a bisection over the same reach would take. Where there is no slope or the prediction's run has no margin, the search walks from the prediction: one step away, the step doubling at most 6 times until the outcome changes, then halving; the first step is 1 ps inside the table and an eighth of the line's last change on its edges |
| pass-fail start | this point's pushout passing end less the gap between the criteria that the finished neighbours predict, walked with a first step of 0.5 ps inside the table; the walk stops at any offset that the pushout runs have already proved |
| pushout reference | clock-to-output with the data far from the edge, run at each point's own data and clock slews |
| pushout criterion | every output reaches the captured value with clock-to-output at most 1.10 times its value with the data far from the edge, and moves back from its rail by at most 10 % of VDD; this is what Liberty carries |
| transient settings | a print step, a largest internal step and, for some settings, breakpoints a fixed distance apart over the windows that a deck measures, each deck kind with its own setting in `decks/steps.toml` (see Transient settings) |
| pass-fail criterion | every output ends within 10 % of VDD of its new rail and stays there; kept in the results beside the pushout value |

A run that ngspice ends with an error, that stops before its stop time, or that misses a printed value is void, and so is a delay or transition run whose clock-to-output, clear or preset delay or output transition is zero or negative. A void run voids its table, and the cell is then left out of the library with the reason, never filled in.

## Transient settings

The print step of a transient also caps ngspice's internal step, so the step sets the accuracy of every measured value. `decks/steps.toml` names a setting for each deck kind (clock, reset, capacitance, setup and hold) twice: the one that characterisation uses, and the reference that `crimp verify` and the second simulations of the tests use. A setting is a print step (`step_ps`), a largest internal step (`max_step_ps`; where it is not given, 0.999371 of the print step) and, optionally, breakpoints `fine_ps` apart over the windows that the deck measures (a PWL source that drives nothing, one a window), so that the steps are short only around the measured edges. Every transient stops on a whole print step, because a stop between two steps can leave ngspice a last step of about 1e-24 s, and the run then aborts. The largest step stays a shade under the print step for the same reason: with a largest step of exactly 1, 2 or 5 ps, ngspice can arrive within rounding of a PWL corner or of the stop that lies a whole number of steps on, and it aborts there with `Timestep too small ... vvss#branch` (these were the void runs of the step study of commit 7a23079).

The step study chooses the settings:

    bin/crimp characterise -cells sg13g2_dfrbp_1 -jobs 8
    bin/crimp liberty
    bin/crimp study -kind step -lib build/lib -jobs 8

It takes the first bracket of each search from a library of every corner, `libs/` by default; `libs/` holds only the fast corner today, so the study reads a library just written to `build/lib`.

It runs every deck kind of sg13g2_dfrbp_1 on the kit's own netlist at the three corners, at the smallest, middle and largest index of both axes, at a 1 ps reference and at each candidate setting, with setup and hold searched by both criteria to 0.05 ps. A setting is acceptable for a deck kind where the step error of every value is at most a quarter of its bound (0.5 ps near zero) and no run is void, and the cheapest acceptable one by measured seconds is chosen. The reference of `crimp verify` is the cheapest other setting whose values lie within 0.1 ps of the 1 ps step (for capacitance, within 0.25 %). It writes `build/study/steps.md` and a JSON file beside it. The committed run, of commit 7a23079 with 6 workers, is in `reports/` (Step study).

The committed run, of commit 63d7453 with 8 workers (report Step study), had no void run. It found the 20 ps step outside the quarter bound for every deck kind (worst the hold of D rising at typ, 0.0186/0.0186 ns, +2.5 ps against a quarter bound of 0.53 ps) and picked:

| deck kind | characterisation | reference of `crimp verify` and second simulations |
|---|---|---|
| clock to output | breakpoints 20 ps apart, 200 ps largest step | breakpoints 5 ps apart |
| reset to output | breakpoints 20 ps apart | breakpoints 5 ps apart |
| capacitance | breakpoints 10 ps apart | plain 5 ps step |
| setup | breakpoints 20 ps apart | plain 2 ps step |
| hold | plain 5 ps step | breakpoints 5 ps apart |

The breakpoints of a hold deck start where the data moves to its old level before the clock edge: in the run before (report Step study, second run), whose breakpoints started 20 ps before the clock edge, every hold value of the fine settings was 1 to 10.4 ps off the 1 ps step, whatever their spacing. Against characterisation's old 20 ps step, a transient costs about 1.35 times as much for the clock and reset decks, 1.5 times for setup and 3.1 times for hold (seconds a transient in the same report). `crimp verify`'s report states both settings and the seconds its fresh runs took.

## Pin capacitance

A pin's capacitance is first measured as the charge drawn from its source over a rail-to-rail ramp, divided by VDD, in each state that `cells/` lists for it. What a timer does with the value is load the pin's driver, so characterisation then proves it by the driver's delay (`crimp::drive::prove`). The kit's sg13g2_inv_1, driven at 0.0186 ns, drives the pin once into the cell in each state and once into a lumped capacitor of the written rise or fall value, and its 50 % delay and 20 to 80 % transition at each pin edge must agree within 5 % or 2 ps. The proof holds for that driver and input slew alone. Under a slower input or more pins on the driver's output, a pin written from the driver's delay (the CLK pins) gives the driver a shorter transition than the real pins do. The proof is undecided unless halving and doubling the lumped capacitor each move the driver past that bound.

| proof of the charge value | written value | results `method` |
|---|---|---|
| passes | the charge value | `charge` |
| misses | the lumped value that matches the driver's delay, or, where that leaves a transition outside the bound, the value that brings delay and transition closest (`crimp::drive::match` and `crimp::drive::balance`); it must pass the proof | `driver` |
| misses, and the matched value is too small to decide | the matched value, where every figure agrees | `driver_undecided` |
| is undecided | the charge value, unproved | `undecided` |

A matched value that fails its own proof voids the cell's capacitance, and so the cell. The library comment names every pin written from the driver, with its charge value, and every pin whose proof is undecided. At CLK of sg13g2_dfrbp_1 at typ the charge value of 3.74 fF made the driver 2.9 to 3.6 ps slower than the cell, and the written 2.59 fF rising and 2.52 fF falling agree (`tests/capacitance_driver.test`, which also proves the committed value). The D pin is undecided at fast and typ, and stands on the pending list. The sign-off's arcs check compares a written capacitance with its own charge over the swing, within a factor of 1.35, so the driver-matched CLK values stand on the pending list under a `tool:` row, with the proof in its place.

## Constraints between grid points

`crimp verify` runs a fresh pushout bisection at the unseen points of `spec/crimp.toml`, for every setup and hold table of every cell in a library, both data edges and every corner, and compares it with the table interpolated bilinearly at that point (linear beyond the last index, as OpenSTA does). Its decks include the kit's SPICE file itself, never the netlist that characterisation prepares, and use characterisation's deck builder and pushout judge with every output loaded. The search starts from the interpolated value plus and minus the bound there, must prove that bracket, widening it at most 6 times, and an unproved bracket is an error. The search ends on a bracket no wider than 0.5 ps whose upper end passes (the fresh value) and whose lower end fails, and a point is within its bound only where both ends are. The report also gives the fresh crossing of the margin inside that bracket, and each point's place in its interval on both axes (0 at an index value, above 1 beyond the last one). The bound at a point is the larger of `arc_error_pct` of the fresh value's magnitude and `arc_error_ps` or `constraint_floor_ps`. The command writes `build/verify/report.md` with every point, each table's worst point and the transient count, and a JSON file beside it. It exits with status 1 when a point misses or cannot be judged. Without `-corners` it judges the corners whose folder holds a library and names each corner that holds none; a folder with no library at any corner is refused.

    bin/crimp verify
    bin/crimp verify -lib build/lib -corners typ -cells sg13g2_dfrbp_1 -tables setup:D -points FILE -jobs 8
    bin/crimp verify -seed 7

A points file holds `[[unseen]]` entries with `constrained_ns` and `related_ns`, and may narrow an entry to some `cells` or `corners`. `-seed N` draws six points a table on a log scale between the first and last index instead of the fixed list. Its result is printed as a score for review, and a miss among drawn points does not change the exit status.

`crimp study` is the constraint grid study, and `crimp study -kind delay` the delay grid study. At every corner (or those of `-corners`) the constraint grid study runs the same fresh search, at characterisation's transient settings, at the middle of every interval of each axis of each setup and hold table, at every index value of the other axis. It compares the crossing of the margin inside the fresh bracket with the table interpolated there, so that the bracket's width does not count, and lists each interval's worst error as a share of its bound. An interval whose share exceeds 0.5 is picked, and its middle goes into that one table, because each (cell, corner, check, data edge) has its own constraint index. OpenSTA reads such a table by its own `index_1` and `index_2` and interpolates it exactly as `crimp verify` does (`tests/sta_index.test`).

The study runs in rounds. `crimp grid` appends the middles that a round picked to the descriptions in `cells/`, as `grid` lines with `-table {CORNER CHECK PIN EDGE}` and `-round N` and a reason that names the round and its commit, and `crimp characterise -grow setup:D,hold:D` then measures only the new points of those tables, keeping every earlier point that the grown index still holds. `crimp grid -study FILE` reads a round's JSON file (by default `build/study/report.json`) or, where that file is gone, the round's report, which names the command and commit that wrote it and whose picked intervals each give their middle. The next round studies only the halves of the intervals that the round before split. The rounds stop when one picks nothing, or after round 4.

    bin/crimp study -lib build/lib -jobs 8
    bin/crimp grid
    bin/crimp characterise -grow setup:D,hold:D -jobs 8
    bin/crimp liberty
    bin/crimp study -lib build/lib -round 2 -jobs 8

An added point must lie inside the kit's range of its axis, or characterisation stops before its first run.

The study of commit 69aa85c on the 6 x 6 library (report Constraint grid study) found every interval of both axes over half its bound at typ or slow, worst +12.5 ps against 2.0 ps, so the middle of each interval was added. sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 take the same constraint points, because their master and slave latches are drawn with the same transistors as sg13g2_dfrbp_1's.

The delay grid study runs one transient at the middle of every interval of each axis of every delay arc, at every index value of the other axis, at typ and slow, on the kit's own netlist. It compares each delay and transition table of the arc, interpolated there, with the fresh value, against the bound of `arc_error_pct` or `arc_error_ps`, and picks an interval for a new point where its worst share exceeds 0.5. It writes `build/study/report.md` with each interval's worst point and the points to add, and a JSON file beside it. The rounds on the committed cells are in `reports/` (Delay grid study, first to fourth round). The first round found the lowest load interval of sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 over half its bound, worst CLK to Q_N fall transition of sg13g2_dfrbp_2 8.0 % low at 0.3294 ns and 0.0239 pF, and each later round halved that interval again until none was picked. The study of the committed library (Delay grid study, committed library) picks no interval, and its worst point is 0.48 of its bound (sg13g2_dfrbp_2, CLK to Q_N fall transition at typ, 0.6408 ns and 0.0038625 pF, -0.96 ps against 2.0 ps). sg13g2_dfrbp_1, with the load points of its earlier study, had no interval over 0.30 of its bound in the first round.

| cell | load points added (pF) |
|---|---|
| sg13g2_dfrbp_1 | 0.003, 0.0066, 0.0122 (report Load points for sg13g2_dfrbp_1) |
| sg13g2_dfrbp_2 | 0.006725, 0.01245, 0.0239 |
| sg13g2_dfrbpq_1 | 0.0066, 0.0122 |

`crimp median` reads the last sign-off run's `report.json` and its reference tables and writes the kit median of each cell at typ and fast (or at the corners of `-corners`), for delay and slew entries and for setup and hold entries. It refuses to write when its corner median differs from the sign-off's own figure by more than 0.01 points.

`crimp run` characterises every cell that `cells/` describes (or those of `-cells`) at every corner (or those of `-corners`), writes their libraries to `build/run-lib`, judges them there as `crimp judge` does, and only then copies the judged libraries to `libs/` (or to `-out DIR`), so that the folder never holds a library that was not judged. `crimp judge` runs `crimp verify` on a written library at the reference settings: at the six unseen points of the specification (report `build/verify/run.md`) and at every check point of each points file of `-points` (by default `libs/verify-points.toml`; report `build/verify/run-verify-points.md`). Every points file is checked against every table before the first transient. A cell with a point that misses or cannot be judged at a corner is then cut out of that corner's judged library file, whose comment gains one sentence naming the cell and why, or the file is removed when no cell is left; the library is never written again from `build/results`, which may hold other tables by then. What missed is left out even where a later verify run stops with an error. The command prints why each cell left (how many points missed, and the worst) and exits with status 1. A point misses where either end of its fresh bracket errs by more than the bound; an end that lies on the bound to the last digit is within it. Such a cell or corner goes on the pending list by name with its measured error, which `crimp pending` requires (see Sign-off).

    bin/crimp judge -jobs 8

How each library in `libs/` was characterised, grown in study rounds and judged, with the commands, their commits and figures, and the score runs, is in `reports/` (How the libraries were made). Every corner was judged by `crimp judge` at the specification's unseen points and at every check point of `libs/verify-points.toml`, and no cell was left out.

A check point must test interpolation, so it never lies on its table's own index. `crimp points -lib libs -study FILES` places two points in a grid cell, at a third and two thirds of both axes of the table's own index, in the cells of each table that the table below names. It reads each study round from its JSON file or from its report in `reports/`, and every table of the library must have been studied. The points file records each table's last study round and its index, and `crimp verify` refuses it, before any run, for a table whose index has changed since, and for any point that lies within 0.1 of an interval's width of a grid line or outside the index. The specification's unseen points are judged where they lie, and the verify report gives each point's place in its interval on both axes. `crimp verify -kinds K` runs only the points of some kinds.

| kind | cells |
|---|---|
| landing | the cell next to the worst middle that the table's last study round did not pick, on the side of the smaller value of the other axis; every CI run judges its two points |
| worst | the cell on the other side of that middle, where there is one |
| split | the cells next to each middle that a study round picked, on both sides of the index value that it became |
| corner | the cells at the table's four corners |
| middle | the cell at the middle of the table |

## Running

You need the tools of this machine: Tcl 8.6 with tcllib, ngspice 45, OpenSTA, Yosys, and the kit in `$PDK_ROOT/ihp-sg13g2`. Crimp sets `PDK=ihp-sg13g2` for its own ngspice runs, so the machine's default `PDK` does not matter.

The main job characterises every described cell at every corner (or those of `-corners`), judges the libraries at every check point, and writes the judged libraries to `libs/`:

    bin/crimp run -jobs 8

The parts can be run apart:

    bin/crimp characterise -corners typ -cells sg13g2_dfrbp_1 -tables setup:D -jobs 8
    bin/crimp liberty
    bin/crimp judge -lib libs

`characterise` writes every measured point to `build/results/CORNER/CELL.json`. `-near FILE` remakes, in the setup and hold tables that `-tables` names, only the grid points at the corners of the intervals that hold the points of FILE (a points file as `crimp verify` reads, whose entries that name `tables` count only for those tables, or `spec/crimp.toml` for its unseen points), and keeps every other point of those tables from the earlier results, which must exist on the same grid; the results' transients a point are 0 at the kept points. `-grow TABLES` remakes the named setup and hold tables on their grown index and runs only the points that the earlier results lack, keeping each earlier point whose index values the new index still holds; it refuses earlier results whose index holds a value that the new one does not. `-tables` remakes only the named tables (`delay:CLK`, `delay:RESET_B`, `capacitance`, `setup:D`, `hold:D`) and keeps the others from the earlier results, each with the commit that measured it. An earlier table is kept only where its index equals the new run's index of that table. A narrow run (`-tables`, `-near` or `-grow`) is refused before its first transient when a table that it leaves out has no earlier result on the same index, and the message names the command that makes it. Where a remade table is void, the earlier table is carried over unchanged and the results are void with the reason printed. A table name that names no table of the cells is refused. An added grid point that equals an index value to six digits is refused, because results keep six digits. A constraint table prints a line for each finished point, with the transients it has taken so far. `liberty` writes `build/lib/CORNER/LIBRARY.lib` from those results in seconds. A cell with any void point is left out of the library and is reported with its reason, and so is a cell whose output transition already exceeds max_transition at the first load point. `characterise`, `run` and `liberty` then exit with status 1. Every error ends the command with one line, `crimp: MESSAGE`, and status 1. The settings in `spec/crimp.toml` must be positive numbers, and `bracket_doublings` a whole number, or every command that reads them stops with the key named. Each worker runs one ngspice process at a time in its own folder, `build/runs/CORNER/wNN/` (`build/verify_runs/` for `crimp verify` and the constraint grid study, `build/study_runs/` for the delay grid study), and the decks and logs of void runs are kept in `build/runs/void/`. The constraint tables, each one long job, start first, lowest supply first, and a worker that comes free goes to the job that has waited longest.

The tests are run with:

    tclsh tests/all.tcl

Its last line is `N passed, N failed`. The second simulation of written setup and hold values (`tests/recheck.test`) reads `build/lib/typ/` and the pass-fail values in `build/results/typ/`, each at its table's own index, as do `tests/results.test` and the grid-point case of `tests/study.test`, and the kit median tests (`tests/median.test`) read the last sign-off run of the committed library in `build/signoff/crimp-lib/`, so the typical library of sg13g2_dfrbp_1 and that sign-off must have been run first. `tests/results.test` also runs the written max_capacitance of `libs/slow/` afresh, and `tests/sdf.test` runs OpenSTA on `libs/cells.sdf` and writes it again from `libs/`. `.ci/run` runs the tests after both.

## SDF

`crimp sdf` writes the SDF that a gate-level simulation of a design annotates, one file whose min, typ and max fields hold the fast, typical and slow corners:

    bin/crimp sdf -design designs/cells.v -out build/sdf/cells.sdf
    bin/crimp sdfcheck -sdf build/sdf/cells.sdf -design designs/cells.v

OpenSTA reads the three Liberty files with `define_corners` and `read_liberty -corner`, sets `sta_preset_clear_arcs_enabled 1` (without it every RESET_B IOPATH is written as 0), and writes one SDF a corner with `write_sdf -corner C -include_typ -digits 4`. Crimp then merges them field by field: min takes the fast file's min field, typ the typical file's typ field and max the slow file's max field. Each field holds its own corner's number, and no triplet is sorted, so a hold that is largest at the fast corner stays in min. The three Liberty files must share one time_unit, because OpenSTA reads the SDC and writes every corner in one unit, and the merge refuses corner files whose DESIGN or TIMESCALE differ, or that differ in anything but their values and operating conditions. `crimp sdf` writes nothing while OpenSTA's `report_check_types -max_slew -max_capacitance -violators` reports a violation, because `write_sdf` extrapolates past a table's last index without a word, and it fails when a cell of the design is missing from any corner's library.

`-lib DIR` (default `libs`) gives the libraries as `DIR/CORNER/*.lib`. `-fresh DIR` takes each corner that DIR holds from there instead, as CI does with the typical corner of `build/lib`. `-design V` names the netlist, and its SDC is the file beside it with the suffix `.sdc`. The design must be one module of instances connected by name, each pin to a port, and its SDC may use only `create_clock`, `set_propagated_clock`, `set_input_transition`, `set_input_delay`, `set_output_delay` and `set_load`, with one value for both edges and every clock propagated. The checks take each pin's slew and load from these lines. `designs/cells.v` holds one instance of each cell in `libs/`, with slews and loads that lie on no index point, and `designs/sample.v` the fresh sample of CI alone.

Beside the SDF, `crimp sdf` writes a triplet report (`-report FILE`, by default the SDF's name with `-triplets.md`). It lists every IOPATH, SETUP and HOLD value whose triplet is not ordered min ≤ typ ≤ max, and for each SETUP and HOLD entry it sets the slow value against the typical value scaled by the slow-to-typical ratio of the same instance's clock-to-Q, at the Q edge that the data edge makes. The difference, in ps, is what scaling the typical values by hand would get wrong.

`crimp sdfcheck` runs three checks on one SDF, and exits with status 1 when any fails:

| check | what it does | passes when |
|---|---|---|
| read | OpenSTA `read_sdf` on the linked design | no error or warning |
| values | every IOPATH, SETUP and HOLD field against its corner's Liberty table, interpolated bilinearly at the instance's slew and load; every delay and constraint table of each instance's cell must have its value, and every value its table | each field equals the table to the SDF's decimals (the most that any field has), and every INTERCONNECT field is 0, since no design carries parasitics yet |
| round trip | `report_checks` after `read_sdf` under `set_operating_conditions -analysis_type bc_wc`, for both data edges of every SETUP and HOLD, on the SDF and on its one-field copies for min, typ and max | the printed hold equals the min field and the setup the max field (each copy's field in a copy) |

OpenSTA keeps only the min and max fields of an SDF that it reads, and under its default on_chip_variation it checks hold against the max field, so the round trip runs under `bc_wc`, and the typ field is read back through its copy. The SDF of the committed library is `libs/cells.sdf`, written by `crimp sdf -out libs/cells.sdf` from `libs/` and `designs/cells.v`, marked as generated in its first lines. `crimp run` writes it again after the libraries.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help models`). It re-simulates the written Liberty against the kit's transistor netlists and judges the files, the arcs and the kit median. It has two configurations, one for the typical corner that CI has just built in `build/lib/typ/` and one for the committed library in `libs/`, which names its cells. The first leaves out the fast and slow corners, which stand on the pending list as `crimp:liberty:fast/present` and `crimp:liberty:slow/present`, so it ends at SIGNOFF OPEN; the second signs off the three corners in `libs/`:

    signoff run signoff/crimp.toml
    signoff run signoff/crimp-lib.toml

Both also leave their arcs check open on the pin capacitances that Crimp writes from the driver's delay, which the check compares with its own charge over the swing (pending rows `crimp:arcs:*/capacitance/*` and `crimp-lib:arcs:*/capacitance/*`, see Pin capacitance).

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. CI accepts PASS or OPEN and fails on anything else.

CI also fails when an accuracy check stands on the pending list. `bin/crimp pending` reads the list and refuses every row whose key names the kit median, the constraints at unseen points or the timed paths (a key containing `reference`, `median`, `verify`, `unseen`, `timed` or `paths`, in any case and with any leading blanks). The one exception is `brief:check:timed_paths` with the reason `not built yet` and nothing after it, which may stand until the timed paths exist. A row with a measured miss, such as `brief:check:unseen open: 9.4 ps over`, always fails CI. So does any row whose reason states a measured error against a bound (a figure in ps or % followed, in the same clause, by `against` or `bound`), unless its key is `NAME:liberty:CELL/CORNER/present` for a cell that the library in `libs/` leaves out at that corner, or `NAME:liberty:CORNER/present` for a corner where it holds no library (`-lib DIR` names another library). The other way round, every described cell that a corner's library leaves out, and every corner with no library, must stand on the list under such a key, or `crimp pending` fails.

The configuration of `libs/` also bounds the kit median of the setup and hold tables at fast and typ (`kit_median_error_fast_constraints_pct` and `kit_median_error_typ_constraints_pct`) by 25 %, the plain-netlist bound of the locked limits. The planted faults are in `signoff/crimp.toml`: the exchanged rise and fall of the clock-to-Q arc, caught by the `arcs` check; four faults of the SDF (min and max fields exchanged in the merge, SETUP and HOLD exchanged, values in ps under a 1 ns TIMESCALE, and the preset and clear arcs left disabled in OpenSTA), each of which rewrites the SDF of `designs/sample.v` and must make `crimp sdfcheck` miss on the arc that it touches; and a master-latch transistor of sg13g2_dfrbp_1 drawn twice as long in the prepared netlist, whose rebuilt setup tables of D at typ `crimp verify` must fail. That rebuild searches the pushout criterion alone (`characterise -criteria pushout`), because Liberty carries only the pushout value, and it remakes only what its check reads (`-near spec/crimp.toml`): the grid points at the corners of the intervals that hold the specification's unseen points, keeping the others from the fresh build. A search of the pushout criterion alone takes the same runs as the first half of a search for both criteria and gives the same values.

## Continuous integration

`.ci/run` installs its Debian packages, runs the pending-list guard, characterises sg13g2_dfrbp_1 afresh at the typical corner, writes its Liberty, checks with `crimp corners -cell sg13g2_dfrbp_1 -fresh build/lib -lib libs` that every corner of the limits holds the sample cell either afresh or in `libs/` (and fails where one does not), runs `crimp verify` at the six unseen points at typ and at the two landing check points of each of the sample's tables (`libs/verify-points.toml` places them on the index that the fresh build shares with `libs/typ`), writes the SDF of `designs/sample.v` (typ from the fresh build, fast and slow from `libs/`) and of `designs/cells.v` from `libs/`, fails when the latter differs from the committed `libs/cells.sdf`, runs `crimp sdfcheck` on both and prints their triplet reports, and runs `signoff run signoff/crimp.toml` whole on that typical library. The fresh sample is narrowed to one corner because one cell at three corners does not fit the 45 minutes at the settings of the step study; it is the typical corner, where the sign-off also compares the fresh tables with the kit's, and it moved there from slow in the commit that put sg13g2_dfrbp_1 into `libs/slow`, so that every run still simulates 0.90 V. It then checks the committed library without characterising it: `crimp verify -lib libs -points libs/verify-points.toml -kinds landing` at the three corners, which runs the two check points of each table in the cell next to its worst unpicked middle (`crimp judge` ran every check point when it wrote `libs/`), and `signoff run signoff/crimp-lib.toml`. It writes the kit median by cell of the sign-off of `libs/` at typ and fast (`build/median-lib.md`; the slow corner has no kit table), runs the unit tests, and prints `signoff/pending` with the guard's verdict. It fails when any `crimp verify` misses a point, or `crimp sdf` or `crimp sdfcheck` fails, even after the later steps have run. Each step prints the seconds since the start. It must end within 45 minutes on 2 cores, measured with `taskset -c 0,1 bash .ci/run`.

The latest timed run, of commit 55e6087, took 42 min 26 s with the other six cores idle: characterisation 1509 s, the checks, SDF and sign-off of the fresh build 487 s, those of `libs/` 434 s and the unit tests 110 s. It and the earlier runs, with their outcomes and splits, are in `reports/` (CI runs).

With the crossing and the Newton steps, `crimp characterise` prints each constraint table's transients a point, reference runs included, and keeps each point's count in its results. For sg13g2_dfrbp_1 they were, counted from the runs of commit 671d0dc (typ, the new side of report Search side by side; fast and slow, `crimp characterise -corners fast,slow -cells sg13g2_dfrbp_1 -jobs 6` on cores 2 to 7):

| table | fast | typ | slow |
|---|---|---|---|
| setup D rise | 914 (7.55 a point) | 914 (7.55) | 907 (7.50) |
| setup D fall | 859 (7.10) | 865 (7.15) | 894 (7.39) |
| hold D rise | 879 (7.26) | 935 (7.73) | 1,073 (8.87) |
| hold D fall | 943 (7.79) | 1,020 (8.43) | 1,110 (9.17) |

The fast and slow run took 1,342 s on 6 cores while a CI run used the other two. Against the run of commit 08f09fa (8.7 to 10.5 a point, report CI runs), the four tables take about a fifth fewer transients at every corner.

The aim of 6 a point is not reached. From the counts of each point in the typical results, a point inside a table took 6.4 to 7.9: one reference run, 2 to 3 pushout runs (the run at the prediction, the Newton estimate, and where they do not already bracket the boundary, one step of 0.5 ps) and 2 to 4 pass-fail runs (the run at the predicted gap under the passing end, and more where that prediction is off by more than 0.5 ps, since pass-fail has no smooth margin to step on). The 20 points on the first row and column took 9.5 to 10.3, because their prediction is a straight line along the edge, which misses by several ps where the table bends, and the first point 20 to 22, since it starts from a bracket of -1 to 1 ns on a margin that saturates far from the boundary. Side by side at typ (report Search side by side) the cell took 4,020 transients in 643 s against 4,903 in 841 s with commit e3837b5, on the same cores. Each setup and hold value moved by at most 0.55 ps. A change over the old rounding of 0.5 ps can only come from the crossing itself. At the setup of D falling, row 1 and column 5, the old search found 29.49 ps failing and the new one 29.59 ps passing, while the margins of the new bracket's ends (29.09 and 29.59 ps) put the crossing at 29.46 ps, so the crossing lies at least 0.03 ps under an offset that fails. The margin is not straight over 0.5 ps at characterisation's setting (breakpoints 20 ps apart): the design review's finding S1 measured delay against offset at a 20 ps step as jagged (0.53, 2.69 and 0.81 ps per 0.5 ps), and the crossing carries that step noise, which the step study's quarter of the bound covers.
