=============
Design review
=============

Two reviews of Crimp's plan are recorded here. The first is the Crimp design
review, whose findings are grouped under Limits, errors and mode changes,
under Budgets and under Ordinary operation. The second is the list of cases
filed under the title "Cases from a second review of the plan". This page keeps
one row for every finding, with its fix and the test or run that covers it,
so you can see at a glance what is built and what is still pending.

A state of *built* means the fix and its covering test exist. *Partly built*
names the part that exists. *Not built* means the part has not been written
yet, and the finding is carried on the pending list until it is.


Crimp design review
===================

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - In a setup search on sg13g2_dfrbp_1 D, every run on the failing side
       has no Q edge, so the clock-to-Q measure finds nothing. If a failed
       measure voided the point, no constraint table could ever be written.
     - serious
     - Each constraint run prints its stop time, Q's level at the end, Q's
       largest excursion and, where Q crossed 50 %, the delay. A completed
       run without capture is a fail. Only an ngspice error, an early end or
       a missing print makes a run void.
     - ``tests/outcome.test`` on committed logs in ``tests/cases/``
       (capture, no capture, glitch, ngspice error, aborted run, missing
       print)
     - built
   * - L2
     - An unseeded search from a 2 ns bracket down to 0.5 ps takes 12
       halvings plus 2 runs to prove the bracket. That is 14 runs where the
       budget assumed 6, and CI did not fit.
     - serious
     - Searches are seeded from finished neighbours in a wavefront, both
       criteria share one set of runs, and ``-tables`` limits a run to the
       tables a fault needs. In the timed CI run a point took 16 to 22 runs
       for both criteria, not the 8 to 13 the plan assumed, and CI still
       fit in 34 minutes on 2 cores. Replaying the searches against the
       typ tables' own boundaries splits that into about 11 pushout runs and
       7 pass-fail runs a point.
     - The run counts printed for each table, and the CI time measured
       under ``taskset -c 0,1`` and stated in the README
     - built
   * - L3
     - Yosys ``write_spice`` orders a mapped sg13g2_dfrbp_1 by its Liberty
       pins (CLK D RESET_B Q Q_N) and adds no supplies. The kit's
       ``.subckt`` is Q Q_N CLK D RESET_B VDD VSS, so ngspice would tie Q to
       CLK.
     - serious
     - The chain deck is written from ``write_json``, by port name in the
       kit's ``.subckt`` order, with VDD and VSS.
     - A unit test per cell in use that compares the instance line with the
       kit's ``.subckt``
     - not built (the scan chain does not exist yet)
   * - L4
     - The kit gives sg13g2_dllrq_1 a second RESET_B arc (preset,
       positive_unate), in which Q rises when RESET_B is released with the
       latch open and D high. The plan had only the clear arc, so this
       release delay would be missing.
     - serious
     - The arc is added to the cell. The description test compares every
       (pin, related_pin, timing_type) with the kit's Liberty and fails on a
       missing arc unless its kind is deferred.
     - ``tests/description.test``
     - partly built. The test is built. sg13g2_dllrq_1 is not described
       yet, so its arc is pending.
   * - L5
     - The kit's sg13g2_dfrbp_2 tables run the load axis to 0.6 pF with
       max_capacitance 0.6, but the plan used the 0.3 pF template for
       every cell.
     - minor
     - Index values are read per cell from the kit's own index lines, and
       max_capacitance is taken from the last load index (see case 4 below
       for the corner limit that now lowers it).
     - ``tests/kit.test`` (sg13g2_dfrbp_2's 0.6 pF load axis and
       max_capacitance)
     - built

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - B1
     - The CI budget left out the logic set, the rebuild for the
       master-latch fault, ``crimp verify`` on the clean build and
       signoff's own runs. With them, CI took 58 to 65 minutes on 2 cores.
     - serious
     - The plan carries a full budget table. A fault rebuilds only what its
       check reads. The logic set enters CI as three cells, and the sample
       is narrowed by cells, never by grid points or criteria.
     - The CI time measured under ``taskset -c 0,1`` and stated in the
       README with its run
     - partly built. CI is timed. The logic set is not built yet.
   * - B2
     - This is L2 seen from the budget. At about 12 runs a search, and 14
       unseeded, the whole job is about 6.7 core-hours instead of 3.8.
     - serious
     - As L2.
     - As L2
     - built
   * - B3
     - Bilinear interpolation on the kit's 4 x 4 constraint grid misses the
       2 ps floor by 7.4 ps near zero at typ and by 8.6 ps at slow.
     - serious
     - Points 0.0966 and 0.267 ns are added on both axes, which gives a
       6 x 6 grid.
     - ``crimp verify`` at the unseen points of the Crimp specification,
       at all three corners
     - partly built. The 6 x 6 grid is built. ``crimp verify`` is not built
       yet, so the covering run is pending.
   * - B4
     - On the kit's 7 x 7 delay grid, sg13g2_inv_1 at 2.5 ns slew and small
       load reads 12.7 to 14.1 % low between points, far outside 5 %.
     - serious
     - Loads 0.003, 0.0066 and 0.0122 pF are added for single-stage cells,
       and a grid study checks the middle of every interval for the
       sequential cells.
     - Signoff arcs between grid points, and the grid study's report
     - not built (neither the added loads nor the grid study exist yet)
   * - B5
     - The setup of SCE needs two side states (D high with SCD low, and the
       reverse). Measuring capacitance in every state multiplies runs
       without changing the load.
     - minor
     - Both SCE side states are measured and the larger value is written.
       Capacitance is measured only in states that change the pin's load.
     - ``tests/pick.test`` (the larger SCE value is picked in both orders)
     - partly built. The pick is built and tested. sg13g2_sdfbbp_1 is not
       built yet.

Ordinary operation
------------------

The SDF writer and the OpenSTA round trip are built on ``designs/cells.v``,
which holds one instance of each cell in ``libs/``. The scan chain and the
Icarus benches are not built yet, and their rows stay pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - O1
     - The chain sg13g2_dfrbp_1, sg13g2_inv_1, sg13g2_dfrbp_1 through
       ``write_spice`` gives ``X0 clk d a 1 rst_n sg13g2_dfrbp_1``, and
       ngspice stops with "Too few parameters". A blackbox in ``.subckt``
       order leaves every cell with its own floating supply nodes.
     - serious
     - As L3, and constants are tied to the rails.
     - The instance-line test of L3, and an operating point after reset
       with every Q at a rail
     - not built
   * - O2
     - ``write_sdf`` writes ``(IOPATH RESET_B Q () (0.000:0.000:0.000))``
       because ``sta_preset_clear_arcs_enabled`` is 0 by default. The
       triplet report accepts 0:0:0 as ordered, and no check read IOPATH
       values.
     - serious
     - ``crimp sdf`` sets the variable to 1. The SDF check compares every
       IOPATH field with the Liberty. The chain vectors assert RESET_B while
       Q is high. A fault that leaves the variable unset comes with the SDF
       writer.
     - The SDF value check on RESET_B to Q at min and max, and that fault
       (``sdf_preset_clear`` in ``signoff/crimp.toml``, caught on RESET_B to
       Q), ``sdf_preset_clear_written`` in ``tests/sdf.test``
     - partly built. ``crimp sdf`` sets the variable, and ``crimp
       sdfcheck`` compares every IOPATH field with the Liberty. The chain
       vectors are not built.
   * - O3
     - With distinct HOLD fields (-0.011:-0.022:-0.033), ``report_checks
       -path_delay min`` under the default on_chip_variation prints the max
       field, and ``read_sdf`` keeps no typ field. A hold check against the
       min field would fail a correct SDF.
     - serious
     - The round trip runs under ``bc_wc`` (hold against min, setup against
       max). One-field copies of the SDF cover typ and the other pairings.
     - The round trip on the chain SDF with distinct fields, for both data
       edges
     - built on ``designs/cells.v``, whose fields all differ:
       ``sdf_round_trip_committed`` and ``sdf_round_trip_catches_a_field``
       in ``tests/sdf.test``, and ``crimp sdfcheck`` in CI. The chain is not
       built.
   * - O4
     - ``iverilog -Tmax`` alone drops ``$sdf_annotate`` with only a warning,
       so Q rises at 15.000 ns at min and max. With ``-gspecify`` only, the
       zero INTERCONNECT entries give 8 "Could not find intermodpath"
       errors. Icarus 13 applies no timing checks.
     - serious
     - Benches compile with ``-gspecify -ginterconnect`` and ``-Tmin`` or
       ``-Tmax``, and fail on any SDF error or unlisted warning. No timing
       check is claimed from Icarus.
     - The chain bench, which asserts f2/Q's edge at the clock plus the
       selected IOPATH field, and an unmatched IOPATH that must fail it
     - not built
   * - O5
     - In f1, i1, f2 to output q, every edge at q is the clock edge plus
       f2's CLK to Q, so i1's IOPATH never reaches a compared edge and the
       10 % path check tests only one arc.
     - serious
     - Timed paths end at every flop's D pin and at every output, measured
       from the launching clock edge, and the chain has logic after its
       last flop.
     - The timed-path check, with a rise and fall exchange on i1's IOPATH
       that must fail it
     - not built


Second review cases
===================

The second review lists six cases that were found by reading the plan and the
specification. Each case was checked against the plan as it stands, with the
shortest ngspice run that shows it where a run applies (one cell at one
corner). The decks are committed as ``tests/cases/review_*.sp`` and run as
they are. ngspice needs the kit's ``.spiceinit`` in its working folder and
``PDK_ROOT`` set, so from the repository root you run, for example::

   mkdir -p /tmp/review
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/review_*.sp /tmp/review/
   cd /tmp/review && PDK=ihp-sg13g2 ngspice -b review_mux2_fast_side_states.sp

Every input in these decks is a straight ramp from rail to rail over the
index slew divided by 0.6. Delays are 50 % to 50 %, and transitions are the
20 to 80 % time of the output.

.. list-table::
   :header-rows: 1
   :widths: 6 44 12 38

   * - Case
     - Claim
     - Held
     - State
   * - 1
     - The fast corner stores the slowest side state, so hold checks miss
       violations
     - yes
     - not built (logic set), pending
   * - 2
     - Setup and hold of five sequential cells are never gated against
       SPICE
     - yes, by reading
     - not built (``crimp verify``), pending
   * - 3
     - The constraint check repeats the method it checks, so exchanged rise
       and fall tables pass
     - yes, by reading
     - fixed
   * - 4
     - At 0.9 V, legal loads give slews beyond the tables
     - yes
     - fixed in the Liberty writer
   * - 5
     - No check simulates the written Verilog of the scan flip-flop or the
       latches
     - yes
     - not built (Verilog writer), pending
   * - 6
     - The constraint gate has a second absolute limit with no value
     - no
     - wrong

Case 1, side states of mux2_1 at fast
-------------------------------------

``review_mux2_fast_side_states.sp`` drives S of two sg13g2_mux2_1 instances
at the fast corner (mos_ff, 1.32 V, -40 C) with a 0.0966 ns slew and a
0.0234 pF load. One instance holds A0=0 A1=1 and the other A0=1 A1=0, so
both ways of making X rise and fall are seen in one transient.

.. list-table::
   :header-rows: 1

   * - Side state
     - S edge
     - X edge
     - Delay (ps)
   * - A0=0 A1=1
     - rise
     - rise
     - 124.9
   * - A0=1 A1=0
     - fall
     - rise
     - 145.0
   * - A0=0 A1=1
     - fall
     - fall
     - 136.0
   * - A0=1 A1=0
     - rise
     - fall
     - 158.2

The side states differ by 20.1 ps for X rising and by 22.2 ps for X falling,
so the fast state is about 14 % below the slow one. An arc without ``when``
that holds the slowest state therefore gives an early value about 20 ps too
large, and a hold check at the fast corner can pass a path that fails.

The logic set is not built yet. When it is, an arc whose side states differ
must be written as one arc per side state, each with ``when`` and
``sdf_cond``, so that early analysis and the SDF min field take the fastest
state and late analysis the slowest. The kit's own Liberty splits mux2_1's
S arcs in this way, as (!A0 * A1) and (A0 * !A1) beside an unconditional
arc. The same rule applies to every arc without ``when`` in the sequential
cells whose side states give different delays.

Case 2, constraints of the committed library
--------------------------------------------

The case holds as the plan reads. CI runs ``crimp verify`` only on the
sg13g2_dfrbp_1 build, and the configuration that judges the committed
library has no constraint check, so a wrong constraint on the other five
sequential cells would ship. No simulation applies, because the gap is in
what CI runs.

``crimp verify`` is not built yet, and this case is on the pending list with
the following rule. CI runs ``crimp verify`` on the committed library with at
least one unseen point for every constraint table of every cell at every
corner, and a cell that misses is left out of the library and listed. The
CI budget must be recomputed for these runs when they are built.

Case 3, exchanged rise and fall constraints
-------------------------------------------

The case holds as the plan reads. A hold run that captures a 1 ends with D
falling after the clock, so its result belongs in ``fall_constraint`` of
``hold_rising``. A bench that names the run by its captured value files it
under ``rise_constraint``, and ``crimp verify`` shares those labels, so it
would agree with the exchanged table. Liberty names each constraint table by
the edge of the constrained pin, never by the captured value.

This is fixed by hand-written decks with explicit D and CLK edges,
run by ``tests/recheck.test``. For each D edge, they simulate an offset just
inside and just outside the value in the written Liberty, so an exchanged
table fails on the edge whose true constraint is the larger one.
Each D edge is also run at the value of the other edge's table where the two
differ by more than 10 ps. On the library written by a characterisation of
commit 4242e0f, the test picks D slew 0.0186 ns and CLK slew 2.5074 ns
at typ, where setup is -38.90 ps (rise) against -169.09 ps (fall) and hold is
67.60 ps (rise) against 213.85 ps (fall), and all 16 runs give the expected
outcome. The same point is run 2 ps either side of each pass-fail value
(repair F3 below). Applied to a copy of that library with rise and fall exchanged, the
test fails.

Case 4, output transition at the slow corner
--------------------------------------------

Two decks measure the output rise transition at the slow corner (mos_ss,
0.90 V, 125 C) with a 2.5074 ns input slew, which is the last slew index.
``review_nor2_slow_max_transition.sp`` pulls Y of sg13g2_nor2_1 up through
the series pMOS pair with A falling (B low), B falling (A low) and both
falling together. ``review_dfrbp_slow_reset_qn.sp`` captures a 1 in
sg13g2_dfrbp_1 and then asserts RESET_B, so Q_N rises with the load on Q_N
only. Each deck also runs the two loads that bracket the point where the
transition reaches 2.5074 ns. The bracketing loads were found first by
sweeps of the same decks over other loads.

.. list-table::
   :header-rows: 1

   * - Cell and edge
     - Transition at 0.3 pF (ns)
     - Load at 2.5074 ns (pF)
   * - sg13g2_nor2_1 Y rise, A falling
     - 5.699
     - 0.1295
   * - sg13g2_nor2_1 Y rise, B falling
     - 5.699
     - 0.1292
   * - sg13g2_nor2_1 Y rise, A and B falling
     - 5.699
     - 0.1305
   * - sg13g2_dfrbp_1 Q_N rise from RESET_B
     - 2.791
     - 0.2693

The loads are interpolated between the bracketing runs (0.129 and 0.131 pF
for sg13g2_nor2_1, 0.268 and 0.271 pF for sg13g2_dfrbp_1). At 0.3 pF the
nor2_1 output transition is 2.27 times the last slew index, so a net within
the kit's max_capacitance drives the next cell far outside its tables.

This is fixed in the Liberty writer. Every pin carries ``max_transition``
equal to its last slew index. At each corner, an output's
``max_capacitance`` is lowered to the load at which its largest output
transition reaches that limit, and never exceeds the last load index. With
the numbers above, you can expect about 0.129 pF for sg13g2_nor2_1 Y and
about 0.269 pF for sg13g2_dfrbp_1 Q_N at slow. sg13g2_nor2_1 belongs to the
logic set, which is not built yet.

The written slow library of sg13g2_dfrbp_1 gives max_capacitance 0.2698 pF on
Q and 0.2683 pF on Q_N, taken over both the CLK and the RESET_B arcs, and
0.3 pF at fast and typ. ``tests/results.test`` simulates the arc and input
slew with the largest transition on Q again at the written load and reads
2.5074 ns, which is the limit.

Case 5, release of both asynchronous pins
-----------------------------------------

``review_sdfbbp_typ_release.sp`` holds RESET_B and SET_B of two
sg13g2_sdfbbp_1 instances low at typ (mos_tt, 1.20 V, 25 C), with CLK low,
then releases them 5 ns apart in the two orders (0.0966 ns slew, 0.0234 pF
on Q).

.. list-table::
   :header-rows: 1

   * - Release order
     - Q with both low (V)
     - Q after the first release (V)
     - Q after both (V)
   * - SET_B, then RESET_B
     - 1.200
     - 0.000
     - 0.000
   * - RESET_B, then SET_B
     - 1.200
     - 1.200
     - 1.200

SET_B dominates while both are low, as the kit's ``clear_preset_var1`` of H
states. Releasing SET_B while RESET_B is still asserted makes Q fall
235.5 ps after SET_B's 50 % point, with no clock. A model that reacts only to
posedge CLK and to the falling edges of RESET_B and SET_B keeps Q high until
the next clock, so the case holds.

The Verilog writer is not built yet, and this case is on the pending list
with the following rule. Every cell is run with one vector file through
Icarus and ngspice and the output states are compared, with both
asynchronous pins asserted and then released in each order. sg13g2_sdfbbp_1
gains a SET_B release arc to Q and Q_N. The kit's Liberty has no such arc on
this cell, so the description test cannot report it as missing, and it must
be added by hand.

Case 6, absolute figure for constraints near zero
-------------------------------------------------

The case is wrong. The Crimp specification (its ``[accuracy]`` table) states
the figure as ``constraint_floor_ps = 2``, which is the same 2 ps as the
``arc_error_ps`` limit in the Crimp corners and limits (its ``[limits]``
table), and both are locked. The constraint bound is therefore the larger of
5 % of the fresh result and 2 ps, for every constraint including those near
zero. In the example of the case, a fresh setup of 10 ps against an
interpolated 2 ps is an 8 ps error, which fails. No run applies.


Findings of the first characterisation runs
===========================================

The first runs of sg13g2_dfrbp_1 at the three corners, judged by
``signoff run signoff/crimp.toml``, showed four faults of the method. Each was
fixed at its cause, and the sign-off of the rebuilt library passes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R1
     - With a 20 ps print step, the fall transition of Q at typ, 0.174 ns
       and 1 fF read 20.8 ps against 15.2 ps in signoff's own run, and at
       fast and 1 fF 22.1 ps against 10.4 ps with a 2 ps step. The output
       edge is shorter than the step, so the 20 % and 80 % crossings are
       interpolated across one step.
     - Delay decks tighten ngspice's truncation error control
       (``trtol=1``, ``chgtol=1e-16``) and keep the 20 ps step. At the
       points tried, delays and transitions then lie within 0.9 ps of a
       2 ps step, at about 1.3 times the run time, where a 2 ps step costs
       3 to 6 times.
     - signoff arcs, every grid and between-point item
   * - R2
     - At slow, CLK to Q fall at 0.0186 ns and 1 fF read 640.7 ps against
       412.9 ps. The clock-to-output deck let D fall only 0.3 ns before the
       second clock edge, which is inside the setup time at 0.9 V, so the
       measured edge was pushed out.
     - Every wait for a setup, recovery or settling time is scaled from its
       typical value by process and supply (1.6 times and 1.2 V / VDD at
       slow).
     - signoff arcs, the ``bend`` items at slow
   * - R3
     - At slow, the reference runs of the setup search for D falling and the
       hold search for D rising did not capture, because the clock edge that
       loads Q = 1 came 0.3 ns after RESET_B was released, inside the
       recovery time at 0.9 V.
     - As R2. A reference run that does not capture voids its table, so the
       fault was reported, not written.
     - the reference run of every constraint table
   * - R4
     - At slow, the fall transition of Q_N from CLK at 0.485 ns and
       12.2 fF read 7.1 % low between the kit's load points 0.001 and
       0.0234 pF.
     - Load points 0.003, 0.0066 and 0.0122 pF are added for
       sg13g2_dfrbp_1 and named in the library's comment. The study is
       the report Load points for sg13g2_dfrbp_1, generated by its script
       beside it in the reports folder. The grid study over every interval
       of every table is not built yet and stands on the pending list.
     - signoff arcs, the ``between`` items


Review of the design changes
============================

Three changes to the plan came out of the work above: ``max_transition`` on
every pin with ``max_capacitance`` lowered to the load where the output
transition reaches it (second review, case 4), the constraint run's
excursion measured from the time the output first comes within 2 % of VDD of
its new rail, and waits that scale with the corner (R2, R3). The first two
were given, with the requirements alone, to a reviewer that had no part in
them, to break them with failing cases. It ran about 2,800 constraint runs and
several hundred delay runs of sg13g2_dfrbp_1 and sg13g2_dlhq_1 in ngspice,
and OpenSTA on a Liberty of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - C1
     - Constraint runs judged Q only. At Q's pushout boundary, Q_N (one
       inverter from the slave latch, where Q is two) was pushed out to 1.10
       to 1.15 times its own reference at slow, and the boundary judged on
       Q_N lies up to 36.4 ps later (slow, hold of D rising, 0.0186 ns
       slews).
     - serious
     - Fixed. Every output carries the constraint load and is judged with
       its own reference, and a run passes only where every output passes.
     - ``tests/outcome.test`` (one output pushed out, in both orders),
       ``tests/recheck.test`` on both outputs
   * - C2
     - A latch's Q follows D before the closing edge, so a delay, 2 % point
       and excursion timed from the gate ramp find nothing, and the
       reference run of sg13g2_dlhq_1 at slow does not capture. Pushout is
       then not monotonic in the offset.
     - serious
     - Not built (latches). Their decks must time the delay from D's 50 %
       point to Q's, and open the window at the earlier of the data and
       gate ramps.
     - pending, with the latch cells
   * - C3
     - Where Q already sits at its captured rail (a latch's hold run), a
       dip followed by a new 2 % crossing is timed only after the
       recovery, so a 10.6 % glitch of sg13g2_dlhq_1 at slow read 1.9 %.
       The offsets that show it span about 0.004 ps.
     - minor
     - Not built (latches). The excursion of such a run must be taken over
       the whole window.
     - pending, with the latch cells
   * - C4
     - OpenSTA reports max_capacitance and max_slew violations only through
       ``report_check_types``. ``report_checks`` and ``write_sdf`` use
       delays extrapolated past the last slew index without a word.
     - serious
     - ``crimp sdf`` runs ``report_check_types -max_slew -max_capacitance
       -violators`` with the three corners defined, and writes no SDF while
       anything violates. The chain checks are not built.
     - ``sdf_write_refuses_violators`` in ``tests/sdf.test``
   * - C5
     - The writer returns the first load point as max_capacitance where the
       transition there already exceeds max_transition, although that load
       violates it. No arc of sg13g2_dfrbp_1 comes near (0.096 ns at the
       first load point).
     - minor
     - Fixed (repair 8 below). Such a pin leaves its cell out of the
       library with the reason.
     - ``tests/liberty.test``
   * - C6
     - Loading Q_N with 0.01 to 0.3 pF makes CLK to Q 20 to 26 ps faster at
       slow (4 % to 5.7 % at 0.001 to 0.01 pF on Q), while the tables are
       measured with the other output open, so they are slow for early
       analysis by about that much.
     - minor
     - Open. The tables follow the library's definition (the other output
       open); signoff loads both outputs alike and agrees with them within
       its bound.
     - pending

The reviewer also found the clock-to-output deck's data change inside the
setup window at slow, which is R2 above, and found no case against the
max_capacitance rule itself at slow. Its own tables gave 0.26978 pF for Q and
0.26834 pF for Q_N, and runs at those loads gave transitions of 2.5074 and
2.5073 ns. It found no constraint run of sg13g2_dfrbp_1 in which Q was pulled
back after its 2 % point, or ended within 10 % without reaching 2 %.


Repairs from the first review
=============================

The first review of the landed work read every source and test and ran the
main job and ``.ci/run`` in fresh clones. It found the measurement
definitions right and the clock-to-Q tables within 1 % of a second
measurement, and found the gates around them open in the places below. Each
was repaired at its cause. Every covering test was run on the tree before
the repair (the new test files beside the previous commit's sources) and
failed there, with the cases named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 32 28

   * - #
     - Failing case
     - Repair
     - Covered by
   * - F1
     - The pending-list guard of ``.ci/run`` matched only a key part equal
       to ``reference``, ``verify``, ``unseen``, ``timed`` or ``paths``,
       dropped every ``brief:check:`` row, and then passed any row holding
       "not built yet". Each of
       ``brief:check:verify_unseen open: 9.4 ps over at slow; fast corner
       not built yet``, ``brief:check:unseen open: setup rise 9.4 ps over``,
       ``brief:report:kit_median open: 31 %`` and the first row with
       leading blanks passed both greps.
     - ``bin/crimp pending`` refuses every row whose key contains
       ``reference``, ``median``, ``verify``, ``unseen``, ``timed`` or
       ``paths`` in any case, after leading blanks. Only
       ``brief:check:timed_paths``, ``brief:check:verify_unseen`` and
       ``brief:report:kit_median`` may stand, each with the reason exactly
       ``not built yet``. A row without a reason or with a garbled key, and
       a missing list, are errors. ``.ci/run`` runs it before the long steps
       and again after printing the list.
     - ``tests/pending.test`` (each row above, a tab, capitals, extra text
       after "not built yet", signoff ``reference`` rows, the committed
       list)
   * - F2
     - With ``from`` and ``to`` exchanged for falling edges in the delay
       deck's measures, the run reads ``fall_transition`` -0.0789 ns at
       typ, 0.0966 ns, 0.0234 pF and is accepted as complete. Measuring the
       clear arc on the rising Q edge also passed every unit test.
     - The clock and reset decks name every delay and transition that must
       be above zero, and a run where one is zero or negative is void with
       the value in its reason. A stand-in cell whose Q and Q_N are
       straight ramps at known 20, 50 and 80 % times checks each table's
       name, value (to 0.01 ps) and sign.
     - ``tests/measure.test``. With the exchange, 9 cases fail (fall
       transitions of -0.06, -0.03 and -0.055 ns). With the clear arc on
       the rising edge, 6 fail.
   * - F3
     - The check that setup and hold by pushout are never below pass-fail
       cannot fail. A pushout pass already requires pass-fail's settle
       condition, and the search takes pass-fail's upper bracket from a
       pushout pass, so the order holds by construction.
     - The check is removed. The recheck decks run each written pass-fail
       value of setup and hold, both D edges, at typ, 2 ps early (which
       must fail the pass-fail criterion) and 2 ps late (which must pass
       it), judged by an own pass-fail judge.
     - ``tests/recheck.test`` (pass-fail criterion cases, and the four
       points, each at 0.0186 ns D slew and 2.5074 ns CLK slew). A copy of
       the typ results with setup rise raised by 10 ps to -32.15 ps made its
       -2 ps run pass, and the case failed.
   * - F4
     - ``resolution_ps = 0`` in the specification makes the search halve
       for ever, and ``pushout_pct = "ten"`` fails inside every pool job.
     - Every ``[constraint]`` setting must be a positive number, and
       ``bracket_doublings`` a whole number. The error names the file and
       key. ``characterise`` reads the specification once before any job
       and carries it to every deck, so ``load_pf`` reaches each loaded
       output.
     - ``tests/config.test`` (zero, negative, text, boolean, infinite and
       fractional values, the smallest positive ones, a missing file, bad
       TOML, a missing key, ``load_pf`` on both outputs' loads)
   * - F5
     - Earlier tables measured at 0.0066 pF, merged into a run whose grid
       holds 0.0122 pF, came out ``complete`` under the 0.0122 pF index,
       with the 0.0066 pF values and the current commit.
     - An earlier table is kept only where the earlier file's index equals
       this run's on both of the table's axes (to the six digits that
       results files keep). Otherwise the cell is void with a reason that
       gives both indexes. Each table and each pin capacitance keeps the
       commit that measured it, and the library comment lists them.
     - ``tests/merge.test``. Before the repair,
       ``merge_other_load_index_void`` read ``complete``.
   * - F6
     - ``tests/liberty.test`` ran OpenSTA and Yosys on the written file,
       which is signoff's own ``liberty`` check, and ignored the exit
       status of sta.
     - Both cases are removed. The written file is read back with the
       project's Liberty reader, every pin and timing group.
     - ``tests/liberty.test`` (whole library read back)
   * - F7
     - The description test compared the set of (pin, related pin,
       timing_type) only, so ``arc Q RESET_B clear negative_unate`` passed
       and would write the wrong sense.
     - The test compares ``timing_sense`` and ``when`` of every arc with the
       kit. The reset deck refuses an arc whose timing_type makes it measure
       an output edge that the clear or preset does not cause, or whose
       sense disagrees with the pin and output edges. The clock deck refuses
       an arc whose timing_type is not the clock's capturing edge.
     - ``tests/description.test`` (changed sense, added ``when``, a sense
       on a check, a wrong edge and a wrong sense in the reset deck, a
       falling_edge clock arc)
   * - F8
     - The writer took the first load point as max_capacitance where the
       transition there already exceeds max_transition (C5 above), and a
       test expected that.
     - Such an output leaves its cell out of the library, with the
       transition, load and limit in the reason. A transition exactly at
       the limit keeps the first load.
     - ``tests/liberty.test`` (just past the limit, at the limit, the
       writer leaving the cell out)

The command line was also repaired. Every error ends with one line,
``crimp: MESSAGE``, and status 1 (before, a Tcl stack followed the message),
an unknown table name is refused (before, ``-tables nonsense`` ran nothing
and exited 0), and ``crimp run`` exits 1 when a cell is left out, as
``crimp liberty`` does. A constraint table prints a line for each finished
point. ``tests/command.test`` covers the command line.


Constraints between grid points
===============================

``crimp verify`` runs a fresh pushout bisection on the kit's own SPICE file
at the six unseen points of the specification and compares it with the
written table, interpolated bilinearly. On the 6 x 6 library of results
commit 4242e0f, in the run of commit 69aa85c (report Setup and hold at
unseen points of that library), it missed at 8 of 72 points (every corner,
seven of them hold, 1.04 to 2.00 times the bound over the last bracket), so
the held-out second measurement was
right and the misses are misses under Crimp's own definition. The
constraint grid study of commit 69aa85c (``crimp study`` at typ and slow, the
middle of every interval of each axis at every index value of the other)
found every interval of both axes over half its bound, worst +12.5 ps
against the 2 ps floor (slow, setup of D falling, data slew 0.0966 ns,
clock slew 0.88968 ns). The middle of each interval was added on both axes,
which makes the grid 11 x 11.

The larger grid did not fit the CI budget with a process for each run and a
bracket centred on a neighbour (17 to 22 runs a point). Two changes make
the search cheaper. Each table keeps one ngspice process and changes its
PWL sources with ``alter`` between runs, which took 130 ms a run against
307 ms at typ with the same printed values (report Session timing). Each search starts from the
value that its finished neighbours predict and walks out from it, which
took 9 to 10 runs a point on the 11 x 11 grid. The change was given, with
the requirements alone, to a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 32 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - V1
     - Verify passed a real miss. At typ, hold of D falling at
       0.0186/0.0186 ns, a 0.1 ps scan puts the boundary at -19.35 ps. A
       table value of -17.05 ps errs by 2.3 ps against a 2 ps bound, but the
       search from the bracket -19.05 to -15.05 ps ended passing at
       -19.05 ps and judged an error of 2.0 ps, within. Bracket ends sit at
       the table value plus a multiple of 0.5 ps, so an error up to 0.5 ps
       past the bound always passed.
     - A point is within its bound only where both ends of the last
       bracket are. The report gives the failing end and the share of the
       bound over both.
     - ``tests/verify.test`` (``judge_low_end_outside_the_bound`` on this
       case, and both ends inside)
   * - V2
     - The walk from a prediction with a 2 ps first step and 6 doublings
       reaches 254 ps. On the slow 6 x 6 tables, the straight-line
       prediction on a table edge was 130 ps off for pushout (hold of D
       falling at 1.263/0.0186 ns) and 153 ps for pass-fail (2.5074/0.0186
       ns), using the last doubling, so a more curved cell would void its
       table where the centred bracket succeeds.
     - On a table edge the first step is an eighth of the line's last
       change, at least the least step, so six doublings reach 16 times that
       change. Inside the table the plane through three neighbours was at
       most 67 ps off on the 6 x 6 tables, inside the reach.
     - ``tests/search.test`` (reach of six doublings just inside and just
       past, the first step inside and on an edge)
   * - V3
     - The pass-fail walk used a bracket proved by the pushout runs only
       when it was at most 4 ps wide, and otherwise walked from its own
       guess past runs that had already decided (slow, hold of D falling at
       2.5074/0.0186 ns, a guess 153 ps below the boundary with a proved
       pass at -763 ps).
     - A guess outside the proved bracket takes that bracket, and a walk
       inside it stops at the proved run instead of stepping past it.
     - ``tests/search.test`` (a walk that stops at a proved failing run,
       a guess outside a proved bracket)
   * - V4
     - Characterisation took each column's clock-to-output reference at
       the first data slew, while verify takes it at the point's own
       slews. A slower data ramp puts the clock edge later, and the longer
       settling makes clock-to-Q faster: 135.5 ps against 134.5 ps for Q at
       fast, hold of D falling, clock slew 0.0186 ns, data slews 0.0186 and
       1.8852 ns. On the 11 x 11 table the pushout criterion is flat there,
       so the table read -208.5 ps where verify found -200.3 ps, and the
       unseen point 2.0/0.03 ns missed by 11.6 ps against 10.0 ps. With
       the column's reference the runs passed at -208.5 ps, failed at
       -205.0 ps and passed at -200.7 ps; with the point's own reference
       they failed at all three.
     - Characterisation takes the reference at each point's own slews, one
       run more a point.
     - ``crimp verify`` in CI at the six unseen points of every corner
   * - V5
     - ``search::from`` does not raise the not-monotonic error that
       ``search::find`` raises when a proved bracket is inverted, so a
       criterion that is not monotonic could be halved without notice. No
       such case was found in scans of typ hold of D falling at 0.0186 ns
       and three slow hold points.
     - Not fixed, and on the pending list as
       ``brief:search:monotonic_walk``. A non-monotonic stretch is still
       seen by ``crimp verify`` where the table and the fresh search land on
       different crossings.
     - ``crimp verify`` in CI
   * - V6
     - A session waits for its end marker with no limit, so an ngspice
       process that hangs would hang its job. Over 1,000 runs in one
       process the memory grew from 18.1 to 37.3 MB, and aborted runs,
       altered sources with another number of PWL points and changed stop
       times all matched fresh processes to 15 digits.
     - Not fixed, and on the pending list as
       ``brief:runner:session_hang``. No hang was seen.
     - none

The timed CI run of commit a5b4891 showed one more loss. A worker freed by a
delay run went back to the free list, where a job that had not waited could
take it before the woken job ran, so the fast corner's setup table of D
rising, queued early, started only after every slow table had ended and ran
alone for its last 4 minutes. A freed worker is now handed to the job that
waited longest, and the constraint tables are started before the delay runs,
lowest supply first. ``tests/pool.test`` fails on the earlier pool (the
waiting jobs were served as first, first, first, second, third).

The same run took 46 min 56 s, over the budget, and its planted faults took
635 s of it. The sign-off runs a fault's build with ``OMP_NUM_THREADS=1``,
and ``nproc`` follows that variable, so the rebuild of the setup tables of D
at typ ran on one worker, one table after the other (9.5 minutes). The
pool's workers are processes, so their default count now follows only the
CPUs the process may run on. ``tests/pool.test`` sets the variable to 1 and
expects the CPU count.


Search precision and cost
=========================

The review of the constraint search's precision and cost found five faults.
The transient step (S1), the crossing (S5), the Newton start (S3) and the
place of a verify point in its interval (S4) are built. The grid per table
(S2) is built, and its study rounds have ended at fast and typ but not at
slow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - Against a 1 ps step, setup of D rising on sg13g2_dfrbp_1 at slow
       (0.0186/0.51636 ns) is -1.80 ps off at the 20 ps step, and
       ``crimp verify`` cannot see it, because it runs at the same step.
     - serious
     - Each deck kind takes its own setting from ``decks/steps.toml``, a
       reference for verify apart from characterisation's, chosen by
       ``crimp study -kind step`` (report Step study). Its first run found
       no converged setting for setup and hold: 1, 2 and 5 ps runs ended
       with ``Timestep too small`` at PWL corners and at the stop, because
       a largest step equal to the print step lands within rounding of
       them; the largest step of a plain setting is now 0.999371 of its
       print step, and the next runs had no void run. The second run found
       every hold value of the breakpoint settings 1 to 10.4 ps off,
       because 200 ps steps crossed the data's move to its old level; a
       hold deck's breakpoints now start there. The third run picks a
       setting for every deck kind and a converged reference, and
       ``libs/`` is written again at them by ``crimp run`` at commit
       51d8c80 (report Library change). The study's points pair the
       smallest, middle and largest index of both axes, so a corner such
       as a slow data edge against a sharp clock edge, where the hold
       tables moved most, is not in it. A scratch probe after commit
       86ff308, whose script is not committed, searched the hold of D
       rising of sg13g2_dfrbp_1 at fast, 2.5074/0.0576 ns, to 0.1 ps with
       the project's decks: -201.0 ps at the old 20 ps step, -182.9 ps at
       characterisation's plain 5 ps step, -181.9 ps at the reference
       (breakpoints 5 ps apart) and -181.7 ps at the 1 ps step. The
       reference is 0.2 ps off there, over the 0.1 ps that a reference must
       meet, and the study does not see it. ``crimp judge`` then ran
       ``crimp verify`` on that library at the reference settings at the
       six unseen points and at the 11 middles of ``libs/grid-middles.toml``
       and left out each cell that missed at a corner (report Setup and
       hold at unseen points, grid middles): the misses are interpolation
       error, finding S2, not step error. Its first run, at commit
       b9e3eeb, also left sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 out at fast,
       each for a bracket end that lay on the bound to the last digit and
       came out a few parts in 1e16 over it in floating point; a share is
       now past its limit only beyond 1e-9 of it.
     - ``tests/steps.test`` (choice, bounds, settings file, each deck
       kind's transient line and breakpoints, where a constraint deck's
       breakpoints start, the pending guard on rows with a measured error
       and on cells and corners left out with no row),
       ``tests/step_recheck.test`` (second simulations at the reference of
       the typical library that characterisation wrote, kept in
       ``tests/cases/written``, the 1 ps reference run that aborted at its
       stop, the 20 ps step against the reference at slow),
       ``tests/verify.test`` and ``tests/command.test`` (why a cell leaves,
       the worst point in both orders, a share just past 1, a bracket end
       on the bound and just past it, both point sets of ``crimp run``)
     - built
   * - S2
     - One grid for every corner grows sg13g2_dfrbp_1 from 484 to 1,030
       constraint points a corner.
     - serious
     - A grid per (cell, corner, check, data edge). A description adds
       points to one table with ``grid AXIS POINTS REASON -table {CORNER
       CHECK PIN EDGE} -round N``, each table keeps its own index in the
       results and is written with its own ``index_1`` and ``index_2``, and
       OpenSTA interpolates such a table by its own index. The constraint
       grid study runs at every corner and judges the crossing, so that it
       picks intervals for curvature alone; ``crimp grid`` adds the picked
       middles to the descriptions, ``characterise -grow`` measures only
       the new points, and a later round studies only the halves of the
       intervals just split. Check points follow each table's own
       intervals (``crimp points``). At fast and typ the rounds ended at
       round 2, which picked nothing, and ``crimp judge`` found every point
       within its bound, so both libraries in ``libs/`` have the grid per
       table. Round 1 at slow picked 44 middles, which are not yet in
       ``cells/``, so the slow corner stays out of ``libs/`` on the pending
       list with its measured error.
     - ``tests/table_grid.test`` (points of one table and of one round, an
       added point outside the kit's range, at an unknown corner, check or
       edge, the writer and reader of a table's own index, an index shorter
       than its values, interpolation by hand off the grid, in the last
       interval and beyond it, earlier points placed on a grown index, check
       points), ``tests/sta_index.test`` (OpenSTA against the project's
       interpolation on a table's own index, at a point that only that
       index holds and in the last interval), ``tests/study_rounds.test``
       (the crossing judged, halves of the intervals split, picks in both
       orders, a round that picks nothing, description lines written and
       read back, the place of a point next to a grid line)
     - built at fast and typ, slow in its rounds
   * - S3
     - About 9 to 10 transients a point remain for both criteria.
     - serious
     - A Newton step on the margin measured at the neighbours' prediction,
       with the slope of their last brackets, then secant steps that stay
       inside a proved bracket and move at least the resolution, so that
       the bracket closes around the estimate; where two steps have not
       halved a proved bracket the next run is at its middle, so the runs
       stay bounded by the doublings and twice the halvings of a walk and a
       bisection over the same reach. A bracket proved by doubling, as at a
       table's first point and in ``crimp verify``, is closed the same way
       from the margins of its ends.
       Pass-fail starts at the point's pushout passing end less the gap
       between the criteria that the neighbours predict, with a first step
       of the resolution. Side by side at typ (report Search side by side)
       and in every constraint table of sg13g2_dfrbp_1 at every corner
       (README), the transients a point are counted from the runs: 7.2 to
       8.4 at typ against 8.9 to 10.2 before, short of the aim of 6,
       because the first row and column and the pass-fail search, which has
       no smooth margin, take more. The master-latch fault's rebuild now
       remakes only the 24 grid points a table next to the unseen points
       that its check reads (``characterise -near``). The CI run of commit
       b591419 found the steps' reach narrower than the walk's: it was 127
       resolutions (63.5 ps) from the guess, where the walk reaches 127 of
       its first steps, and the rebuilt setup of D rising at 0.0186/1.8852
       ns lies about 90 ps under the unfaulted table's value. The steps
       then alternated between two runs at the edge of the reach until
       their count ran out, and the fault's build was void. The reach is
       now the walk's, and a step held at its edge from a run already there
       ends the search at once.
     - ``tests/search.test`` (a straight margin in three runs, a slope of
       zero, of the wrong sign and none, a guess without capture, a
       saturating margin, a jump held within reach, a boundary beyond 127
       resolutions but within the walk's reach, a search that stops at the
       edge of the reach, runs bounded, a cubic
       margin on which secant steps crawl, the neighbours' slope at a
       table's first point, the points that ``-near`` remakes and its
       refusals), the side-by-side report
     - built
   * - S4
     - The unseen point (1.9, 1.9) lies 2.4 % into its interval on the
       11 x 11 grid.
     - minor
     - The verify report gives each point's place in its interval on both
       axes.
     - ``tests/verify.test`` (place in an interval, at an index value and
       beyond the last one)
     - built
   * - S5
     - A margin taken from one output puts the crossing 19 ps below the
       bracket.
     - minor
     - The margin is the least share over every output of its delay and
       excursion margins, and the pushout value written is its crossing in
       the last bracket; ends whose margins do not differ in sign are an
       error, and an end without capture writes the passing end.
     - ``tests/outcome.test`` (two outputs each binding in turn, in both
       orders, a margin from the excursion, no capture, a garbled or missing
       print), ``tests/search.test`` (a straight margin exact to 0.01 ps, a
       margin that changes from delay to excursion inside the bracket, ends
       of the same sign, an end without capture), ``tests/crossing_recheck.test``
       (a second simulation 0.2 ps either side of one written crossing of
       each table at typ)
     - built


Grid per table, first probe
===========================

A helper that had not written the grid per table tried to break it in a
copy of commit 897cbe6, with Tcl calls and the command line and without
simulations. Each finding has since been repaired with its test, under item
8 of Judging between grid points below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 10

   * - Finding
     - Failing case
     - Severity
     - Repair
     - State
   * - G1
     - ``characterise -near`` with a points file whose entries name
       ``tables`` (``libs/verify-points.toml``) finds no point for any
       cell, because ``near_context`` filters the entries without a table.
     - serious
     - Filter by table in ``near_points`` for each table it remakes.
     - built: ``near_points`` keeps the points meant for the table it remakes, and a file with no point for any remade table is refused (``near_context_keeps_the_points_that_name_tables``, ``near_file_remakes_each_table_around_its_own_points``, ``near_points_of_a_table_*`` in ``tests/near_grow.test``)
   * - G2
     - ``crimp grid`` appends each cell's lines before it checks them: a
       middle of -0.5, a second cell without a description or a cell name
       with a path leaves a description that no command can load, and a
       corner that is not one of the limits' is written with status 0.
     - serious
     - Check every pick, corner and description before any file is
       written.
     - built: ``crimp::desc::append_grid`` checks every pick, corner, cell name and description with its new lines before it writes any file (``tests/grid_command.test``)
   * - G3
     - ``crimp grid`` run twice on one study appends the same lines again,
       and the Liberty comment then names those points twice.
     - minor
     - Refuse a study whose lines a description already holds.
     - built: a study is refused where a description holds the same table, axis, value and round (``grid_second_time_refused``, ``command_grid_twice``)
   * - G4
     - An added point that equals a grid value to six digits
       (``0.267000001``) becomes its own row, and the results then hold an
       index that does not rise, found only after the table has run.
     - minor
     - Refuse such a point in ``table_grids``.
     - built: ``table_grids`` and ``distinct_axis`` refuse a point equal to another index value to six digits, in both orders (``tests/table_grid.test``)
   * - G5
     - Round 2 studies only the tables that round 1 split, so the tables
       with no pick have no worst unpicked middle in the check points,
       and that middle lies on an index line of the other axis.
     - minor
     - Take the worst unpicked middle of each table from the last round
       that studied it; the README now says what the points file holds.
     - built: ``crimp points`` takes each table's worst unpicked middle from the last round that studied it, and places check points in the cells next to it, never on its line (``check_cells_of_round_1``, ``check_cells_after_two_rounds``)
   * - G6
     - ``-grow`` stamps every selected table with its own commit, also a
       table with no new point, and the Liberty header's commit never says
       that the tree had uncommitted changes.
     - minor
     - Keep the earlier commit of a table with no new point, and take the
       header's commit from the command's start.
     - built: a table with no new point keeps its earlier commit, an entry names each table's commit, and the Liberty header takes the command's start commit (``grow_*commit*``, ``liberty_header_names_the_commit_of_the_start``)
   * - G7
     - A study round on a library that was not grown again skips each
       table whose added value it lacks, and says that the round before
       added nothing.
     - minor
     - Refuse a round whose added values a table's index lacks.
     - built: a round whose added values a table's index lacks is refused before any run (``study_points_round_2_without_the_added_value``)
   * - G8
     - ``halves`` treats a value that is also an original index value as
       split; points files accept a ``tables`` entry that is a string or
       names no table; ``-round 010`` is read as 8 and a repeated
       ``-round`` keeps the last.
     - minor
     - Check each of these where it is read.
     - built: a ``tables`` entry that is not a table name is refused, and so is a named table that no cell has (``points_tables_as_a_string``, ``plan_refuses_a_table_that_no_cell_has``); ``-round`` takes no leading zero, and an option given twice is refused (``command_round_with_a_leading_zero``, ``command_repeated_option``). ``halves`` is fed only added values, which ``table_grids`` keeps apart from every other index value (G4)


Judging between grid points
===========================

The review of commits ff71892 to 703029b read the change in full, mutated
its tests and tried the tool as a new user would. Its findings are the
items below, each repaired at its cause with a test that failed before the
repair. The plan review's findings J1 to J5 (Crimp design review, Check
points, capacitance proof and the CI sample) follow them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 20 10

   * - Item
     - Failing case
     - Repair
     - Covered by
     - State
   * - 1
     - ``crimp judge`` and ``crimp run`` judged at ``libs/grid-middles.toml``
       by default. Growth adds exactly those middles to the index, so of 132
       judged points at typ, 50 lay on a grid node of their table and 82 on
       one grid line, where interpolation error cannot show.
     - ``crimp points`` places two check points a grid cell, at a third and
       two thirds of both axes of the table's own index: in the cells next to
       the worst middle that the table's last study round did not pick, next
       to each middle that a round picked, and at the table's four corners
       and middle. It reads the study's JSON file or its report. The points
       file records each table's round and index, and ``crimp verify``
       refuses, before any run, a file placed on another index or holding a
       point within 0.1 of an interval's width of a grid line or outside the
       index. The specification's unseen points are judged where they lie.
       ``crimp judge`` runs every check point by default, and CI runs the two
       of the landing cell of each table (``-kinds landing``).
       ``libs/grid-middles.toml`` is removed, and ``libs/verify-points.toml``
       was written again by the new rule (530 points).
     - ``tests/check_points.test`` (the margin at 0.1 and 0.9 and just past
       each on both axes, the cells next to a middle, points worked by hand,
       the worst unpicked middle in both orders and on equal shares, a study
       report read and a garbled one refused, the file written and read back
       with every point inside its cell, a changed index, a point near a grid
       line and a table that no cell has refused by the plan), the
       judgement of ``libs/`` in ``reports/``
     - built
   * - 2
     - ``leave_out`` wrote the library again from ``build/results``. With a
       later results file there, a kept cell's hold table went from the
       judged 13 x 12 table to a 6 x 6 one under a fresh header.
     - ``crimp::liberty::cut`` removes the left-out cell's group from the
       judged file itself and adds one sentence to its comment. A library
       left with no cell is removed.
     - ``command_leave_out_cuts_the_judged_file`` (the kept cell's text is
       unchanged to the byte), ``command_leave_out_of_a_cell_the_file_lacks``
     - built
   * - 3
     - When a second points file stopped with an error, ``crimp judge``
       printed the first file's miss and left nothing out, while ``crimp
       run`` had already written ``libs/``.
     - ``crimp::verify::plan`` checks every table and point of a run, and
       ``judge`` plans every points file before the first run. What missed
       is left out in a ``finally`` clause, so a later run that stops still
       leaves out the cells that missed. ``crimp run`` writes and judges a
       staged library in ``build/run-lib`` and copies it to ``libs/`` only
       after the judgement.
     - ``command_judge_refuses_a_later_file_before_any_run``,
       ``command_judge_leaves_out_a_miss_when_a_later_run_stops``,
       ``command_judge_leaves_out_a_miss_of_every_file``
     - built
   * - 4
     - The pending guard passed ``crimp-lib:liberty:sg13g2_dfrbp_1/tpy/present``
       with ``+4.0 ps against a bound of 2.0 ps``, the same for the cell
       ``sg13g2_dfrbp_9``, and reasons such as ``+0.0025 ns against``,
       ``+2.5 ps; the bound is 2.0 ps``, ``over its 2.0 ps limit`` and
       ``1.25 of its bound`` under any key.
     - A left-out key must name a described cell and a corner of the limits.
       The whole reason is read, and a figure in ps, ns or % with a bound,
       limit or ``against``, or a number given as a share of the bound, is a
       measured error, which only a left-out cell or corner may carry.
     - ``pending_refuses_*``, ``pending_names_*`` and ``pending_allows_*`` in
       ``tests/pending.test``, and the committed list, which still passes
     - built
   * - 5
     - One void point under ``-grow`` or ``-near`` dropped the fresh table of
       the other edge and every earlier point of that check, so the next
       ``-grow`` had nothing left to keep.
     - ``merge`` keeps the complete fresh table and carries the earlier table
       over unchanged, with its own index, brackets and commit. The results
       are void, and the reason is printed.
     - ``grow_void_point_*``, ``near_void_point_keeps_the_earlier_table``,
       ``grow_after_a_void_point_keeps_its_earlier_points`` in
       ``tests/near_grow.test``
     - built
   * - 6
     - ``crimp run -corners slow`` was refused as an unknown option, and
       ``characterise -corners typ -cells sg13g2_dfrbp_1 -tables setup:D``
       ran 2,074 transients for 11 min 35 s and ended void with status 0,
       because the other tables had no earlier results.
     - ``crimp run`` takes ``-corners``. ``-tables``, ``-near`` and ``-grow``
       are refused before any job when a table that they leave out has no
       earlier result on the same index, and the message names the command
       that makes it. ``crimp characterise`` exits with status 1 when a
       results file is void.
     - ``command_run_takes_its_corners``, ``command_run_unknown_corner``,
       ``narrow_run_*`` and ``run_gives_1_where_every_table_is_complete``
       in ``tests/near_grow.test``
     - built
   * - 7
     - Eight mutations left every test passing: ``crimp verify`` taking
       characterisation's settings, the axes of the ``-near`` set swapped,
       the ``-grow`` filter dropped, the kept bracket fields transposed in
       ``near_earlier``, the halving guard disabled, ``end - pf_gap`` turned
       to ``+``, the worst pick in ``grid_lines`` replaced by the last member,
       and an index that must rise checked with ``<``.
     - A test for each that fails under its mutation, applied to a copy.
       The verify report's settings line now follows the settings that the
       runs took. A fifth-power margin is closed by the halving guard alone
       within its bound (17 runs from a bracket, 19 from a Newton guess), and
       the cubic margin of S3 still closes without it.
     - ``plan_takes_the_reference_settings``, ``report_settings_*``,
       ``find_quintic_margin_closes_by_halving``,
       ``newton_quintic_margin_closes_by_halving``,
       ``both_passfail_starts_*``, ``grid_lines_worst_*``,
       ``tests/rising_index.test``, and the ``-near`` and ``-grow`` cases of
       ``tests/near_grow.test``. A seventh-power margin stays a listed miss
       (``find_septic_margin_closes``): after a middle run the guard waits
       two steps before the next, so one halving can take three runs
     - built
   * - 8
     - The probe's findings G1 to G8 were open.
     - Each is repaired, as its row under Grid per table, first probe says.
     - the tests named in those rows
     - built
   * - 9
     - ``crimp::libparse::load`` took a file as unchanged when its
       whole-second mtime and size agreed, so a rewrite of the same size
       within a second was read from the cache.
     - The file is read on every load and parsed again only when its text
       differs from the cached text.
     - ``libparse_same_size_rewrite_*``,
       ``libparse_unchanged_text_keeps_its_parse``,
       ``libparse_missing_file`` in ``tests/libparse.test``
     - built
   * - 10
     - The written CLK capacitance of sg13g2_dfrbp_1 at typ (0.00374 pF, the
       charge over the swing) was compared with nothing but the sign-off's
       factor of 1.35. The kit's sg13g2_inv_1 at 0.0186 ns into that value is
       2.9 to 3.6 ps slower and sharper-edged than into the cell, in both Q
       states.
     - ``crimp::drive::prove`` drives the pin into the cell in each state,
       into the written rise and fall values, and into their half and double,
       and is undecided unless halving and doubling each move the driver past
       the bound. Characterisation runs it on every input pin: a charge
       value that misses is replaced by the lumped value that matches the
       driver's delay (``crimp::drive::match``), which must then pass, and a
       proof that cannot decide keeps the charge value, marked undecided in
       the results and the library comment.
     - ``tests/capacitance_driver.test`` (the proof at CLK of sg13g2_dfrbp_1
       at typ against ``libs/``, a doubled capacitor that must fail, an
       undecided stand-in, the bound just past 2 ps and 5 % both ways, void
       and garbled runs, the rise delay against the kit's inverter table,
       and characterisation with stand-in drivers that match, keep, leave
       undecided and void)
     - built; undecided pins on the pending list
   * - 11
     - No CI step noticed a corner of the limits that neither the fresh build
       nor ``libs/`` holds for the sample cell.
     - ``crimp corners -cell sg13g2_dfrbp_1 -fresh build/lib -lib libs``
       runs in CI after the fresh Liberty and fails on such a corner. The
       fresh sample stayed at slow until sg13g2_dfrbp_1 was in ``libs/slow``,
       as the architecture's Continuous integration section says; it moved
       to typ in the commit that put the slow library into ``libs/``, and
       CI judges ``libs/slow`` at its landing check points.
     - ``command_sample_every_corner``, ``command_sample_cell_at_no_corner``,
       ``command_sample_corner_missing``, ``command_sample_two_libraries``
     - built; the sample moved to typ with the slow library (report CI
       runs)
   * - J1
     - With the fresh sample at typ and no slow library in ``libs/``, no CI
       run would simulate 0.90 V.
     - As item 11.
     - as item 11
     - built
   * - J2
     - Check points in five cells a table would take 50 to 80 minutes on
       every landing.
     - ``crimp judge`` runs the full set when it writes ``libs/``, and CI runs
       the two points of the landing cell of each table, 48 at fast and typ.
     - ``plan_landing_points``, the CI run named in the README
     - built
   * - J3
     - sg13g2_buf_4 on CLK moves by 0.8 ps for the 0.94 fF between Crimp's
       value and the kit's, inside a 3.6 ps bound, so the proof could never
       fail.
     - sg13g2_inv_1 drives every pin at 0.0186 ns, and a proof whose half and
       double do not both move the driver past the bound is undecided.
     - ``drive_strong_standin_undecided``, ``drive_sensitivity_*``,
       ``drive_clk_doubled_fails``
     - built
   * - J4
     - A cell cut from one corner's library leaves a hole in the SDF triplet.
     - ``crimp sdf`` fails when a cell of the design is missing from any
       corner's library, and CI takes the fast and slow fields from
       ``libs/``.
     - ``sdf_libraries_cell_missing_at_slow`` in ``tests/sdf.test``
     - built
   * - J5
     - After a later study round grows a table, a points file placed on the
       old index still passes the grid-line rule but misses the cells that
       the new pick split.
     - The points file records each table's round and index, and ``crimp
       verify`` refuses it for a table whose index has changed, naming
       ``crimp points``.
     - ``misplaced_grown_index``, ``plan_refuses_a_changed_index``
     - built


SDF writer, first probe
=======================

A helper that had no part in ``crimp sdf`` and ``crimp sdfcheck`` was given
the requirements and a copy of the project, and tried to make either command
give a wrong answer with concrete inputs. Each finding below is repaired at
its cause, with a case in ``tests/sdf.test``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 20 10

   * - Item
     - Failing case
     - Repair
     - Covered by
     - State
   * - P1
     - The value check took its rounding from each field's own text, so a
       field written ``(0:0:0)`` passed against 0.0810, 0.1131 and 0.3092 ns,
       and ``(1e-1:1e-1:1e0)`` passed across all 81 fields.
     - Every field is judged at the decimals of the file, the most that any
       IOPATH, SETUP or HOLD field has.
     - ``sdf_values_fewer_digits``, ``sdf_agrees_limits``
     - built
   * - P2
     - With a 1 ps Liberty file at fast and 1 ns files at typ and slow,
       ``crimp sdf`` wrote ``(TIMESCALE 1ps)`` and exited 0. OpenSTA had read
       the SDC in the fast file's unit, so the slews of 0.3 and 1.5 ns became
       ps.
     - ``crimp sdf`` refuses corner files whose time_unit differ.
       ``crimp sdfcheck`` reads the SDC in each library's unit.
     - ``sdf_write_refuses_mixed_units``, ``sdf_timescale_1ns_against_1ps``
     - built
   * - P3
     - The netlist reader removed block comments before line comments, so a
       ``/*`` inside a ``//`` comment hid the next instance, which OpenSTA
       kept. An SDF without that instance then passed every check.
     - Both kinds of comment are removed in one pass, whichever opens first,
       and an unclosed block comment is refused.
     - ``sdf_design_line_comment_opens_block``,
       ``sdf_design_comment_not_closed``
     - built
   * - P4
     - A comment line of the SDC that ends in a backslash joins the next line
       in Tcl, so OpenSTA dropped a ``set_load`` that Crimp read, and wrote
       Q_N at no load.
     - A line of the SDC that ends in a backslash is refused.
     - ``sdf_constraints_comment_continues``
     - built
   * - P5
     - ``(IOPATH (negedge RESET_B) Q_N ...)`` stopped the value check with a
       Tcl error, because only rising_edge and falling_edge arcs had an
       input edge.
     - The input edge of a clear, preset or combinational arc follows its
       timing_sense and the output edge.
     - ``sdf_values_edge_on_reset``
     - built
   * - P6
     - An INTERCONNECT of 0.5 ns passed every check.
     - Every INTERCONNECT field must be 0, because no design carries
       parasitics yet (pending row ``brief:sdf:interconnect``).
     - ``sdf_values_interconnect_not_zero``
     - built
   * - P7
     - Writing ``libs/cells.sdf`` left OpenSTA's corner files, and a script
       with absolute paths, in ``libs/corners/``.
     - The corner files always go to ``build/sdf/corners/``.
     - ``sdf_write_keeps_corner_files_in_build``
     - built

The probe also found that the round trip stops with ``report_checks printed
0 library setup time lines`` when the SDC gives a data port no input delay.
It fails as it should, and the message now asks for the input delay.
