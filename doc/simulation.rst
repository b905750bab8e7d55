Simulation cost and accuracy
============================

The whole-column benches set the length of CI, so their solver settings and their cost are
measured here. Every figure names the run that made it. CPU seconds are ngspice's own analysis
time on this machine (8 cores, shared with other runs at the time), so they carry about 20% of
noise; point counts are the figures to compare.

Column size
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
   * - Vernier, 25 stages of 12 and 24 arbiters of 15, and the DONE buffer
     - 664
   * - Residue block
     - 429
   * - Time amplifier: phase detector 133, core 63, two comparators of 40, bias 32 (three of them MOS capacitors)
     - 308
   * - Counter, five flip-flops of 26
     - 130
   * - STOP samplers, eight of 17
     - 136
   * - Ring, four stages of 16, and seven clock-input loads of 2
     - 78
   * - Column
     - 1,745

The plan's ceiling is 1,500. The Vernier, arbiters and ring loads came down from 1,450, 248 and
182 transistors, but the residue block needs 429 against its 250, for the reasons in the failure
notes on the residue block: every phase needs its own delay and gate, the test mode needs two
phase selects with their own buffers, and the test tick needs copies of the STOP latch. The
counter's flip-flop stayed at 26, because no 18-transistor version counted at both cold corners.
The phase detector, the core and the bias grew by 80 devices when they were reworked for the
corners (a bias-tracked reset delay, settled switch gates, Pelgrom-sized sources and decoupled bias
lines), each of the 32 arbiters gained a two-device tail bypass that keeps its latch
regenerating when STOP comes just before a tick, and the eight STOP samplers two more PMOS that
precharge their latch sources (failure note on the samplers' floating sources). The overrun stands
in ``signoff/pending``.

Co-simulated controller
-----------------------

ngspice lowers trtol to 1 in every deck that holds an XSPICE device, whatever ``.option`` says. The
first measurement compared a co-simulated conversion (trtol forced to 1, 1,343 accepted points)
with a PWL-driven one that had no XSPICE device (trtol 7, 455 points). At equal trtol the two
agree: 1,341 points with the controller against 1,342 with PWL sources, and 426 against 455 at
trtol 7. The controller therefore adds no time points, and the ratio to a PWL-driven conversion
is 1.00. The harness hands a trtol that the deck names on to ngspice as ``xtrtol``; a deck that
names none runs at trtol 1.

Where the points of one conversion go, from a normal conversion at tt_1v80_27 with the
co-simulated controller (1,234 accepted points over 230 ns, bypass on, trtol 1):

.. list-table::
   :header-rows: 1

   * - Part of the slot
     - Points
   * - Ring running, START to STOP (3 ns)
     - about 130
   * - Residue, amplifier and Vernier after STOP (6 ns)
     - about 400
   * - ARM falling after the capture
     - about 210
   * - FRST and ARM rising at the next slot
     - about 160
   * - Idle, at the 2 ns largest step
     - about 75 a 150 ns slot

Window at the fast corner
-------------------------

The 400 ns window at ff_1v98_m40 took 35 points a ring period and 23 Newton iterations a point
against 10 points and 7 iterations at typical. The cause was the arbiter's W 0.84 um nfets, whose
model bin needs about three times the iterations at ff and -40 C. The arbiter was redrawn as a
StrongARM latch with W 1.0 um nfets. A 30 ns window on the whole column with trtol 1 then took 1,915
points at ff_1v98_m40 (ring period 1.00 ns) against 1,296 at tt_1v80_27 (1.33 ns), about 1.1 times
the points a ring period.

Solver settings
---------------

Every timing bench takes its solver settings from ``benches/timing_options.sp``. They were chosen by
``make convergence``, which compares candidate settings with a tight reference (reltol 1e-5, trtol
1, bypass off, largest step 5 ps) on one whole-column conversion and on ``ta_gain``. The criteria
are 1 ps on the amplifier's input interval (ST1 to SP1) and output interval (ST2 to SP2), the same
code, and 0.2 ps on T_out(10 ps) - T_out(0) in ``ta_gain``, where 1 ps is 2.5% of gain.

The run behind the tables is ``make convergence`` at tt_1v80_27 at 11:00 on 2026-12-20, with the
column's first six candidates, and the two candidates with bypass off and reltol 1e-4 or 1e-5 run
by hand from the decks it wrote. The conversion is a 3,011 ps interval after START. Its run ended
60 ns after START, before the controller captured the code, so the code criterion was not checked
in this run; the bench now runs 80 ns past START. The reference took 33,666 points for the
conversion, and read 121.70 ps in and 513.93 ps out. Its ``ta_gain`` read a 10 ps gain of 4.164
(T_out(10 ps) - T_out(0) = 41.64 ps) in 282 CPU seconds.

.. list-table:: One whole-column conversion against the reference
   :header-rows: 1

   * - Settings (trtol 1 unless named)
     - Input error, ps
     - Output error, ps
     - Points
     - CPU s
   * - bypass on
     - -6.04
     - -38.93
     - 1,017
     - 79
   * - bypass off
     - +5.93
     - +12.81
     - 990
     - 94
   * - trtol 3, bypass on
     - +9.19
     - +21.22
     - 554
     - 47
   * - reltol 1e-4, bypass on
     - -10.85
     - -43.58
     - 2,580
     - 152
   * - reltol 1e-4, bypass off
     - +0.64
     - +1.79
     - 2,533
     - 172
   * - reltol 1e-5, bypass off
     - -0.14
     - -0.75
     - 6,057
     - 362

.. list-table:: ta_gain's 10 ps step against the reference (largest step 50 ps unless named)
   :header-rows: 1

   * - Settings (trtol 1)
     - Error, ps
     - CPU s
   * - bypass on, largest step 5 ps
     - 2.24
     - 157
   * - bypass on
     - 2.95
     - 36
   * - bypass off
     - 2.98
     - 63
   * - trtol 3, bypass on
     - 3.11
     - 28
   * - reltol 1e-4, bypass on
     - 0.93
     - 91
   * - reltol 1e-4, bypass off
     - 0.76
     - 120
   * - reltol 1e-5, bypass off
     - 0.14
     - 233

Only reltol 1e-5 with bypass off meets both criteria, so ``timing_options.sp`` holds trtol 1,
reltol 1e-5 and bypass off, and ``ta_gain`` runs with a largest step of 50 ps. Bypass is the
largest error: it skips device evaluations whose terminals moved little, and the column's slow
ramps and held nodes are exactly such devices.

``make convergence`` at ff_1v98_m40 (started 12:22 on 2026-12-20, the conversion now running 80 ns
past START) confirms the choice. The reference read 104.12 ps in, 441.37 ps out and code 353
(38,765 points, 1,602 CPU s), and its ``ta_gain`` 10 ps step 41.59 ps. Reltol 1e-5 with bypass off
read 104.42 ps, 441.25 ps and code 353 (6,743 points), and a 10 ps step within 0.05 ps. Reltol 1e-4
with bypass off missed by 1.43 ps in and 3.53 ps out, and every candidate with bypass on read an
input interval of 0 ps, a conversion gone wrong. That run's own summary stopped at the candidate
with reltol 1e-4 and bypass on, whose run captured no conversion, because its child process did
not report the error. The bench now reports such a candidate as not converged and goes on. The
figures above were read from the run's logs.

Trtol above 1 was tried last, with reltol 1e-5 and bypass off, from the same decks at
ff_1v98_m40 (started 13:44 on 2026-12-20). The conversion missed the reference by 1.81 ps in and
7.98 ps out at trtol 3 (4,517 points) and by 2.42 ps and 8.61 ps at trtol 7. Its ``ta_gain`` 10 ps
step stayed within 0.01 ps and 0.11 ps of the reference in 172 and 103 CPU seconds, but one set of
settings serves every timing bench, so trtol stays at 1.

Budgets
-------

At the converged settings a whole-column conversion takes about 6,000 time points and 360 CPU
seconds against the plan's 10 s, and the column bench (a 400 ns window, 36 pair conversions, a
sweep of about 80 conversions and the span) would cost several CPU-hours a corner. That is far
past CI's budget of 200 CPU-minutes, so CI runs the column bench at no corner, and its rows stand
in ``signoff/pending`` under ``ci_cost``. ``make column``, ``make testmode`` and ``make transfer``
run it at one corner. The plan's fall-back, a sweep of three codes either side, would save about
15% and was not enough to matter.

The near-tick bench (``make near-tick``) needs no controller, so it drives the column from kit
buffers. A free-running run gives the tick, four rounds of eight short runs (STOP plus 2 ns)
bracket the boundary between coarse counts 15 and 16 to about 0.05 ps, and six conversions follow.
At tt_1v80_27 a short run took about 170 CPU seconds and a conversion about 260 alone on the
machine, and the whole bench 5,078 CPU seconds at tt_1v80_27, 5,662 at ff_1v98_m40 and 3,618 at
ss_1v62_125 with eight to thirteen runs sharing the eight cores (runs started 00:16 and 01:00 on
2026-12-22), so CI runs it at no corner. DONE comes up to 15 ns after STOP at ss_1v62_125, so a
conversion runs 16 ns past STOP. Each whole-column ngspice run holds about 1.6 GB. Sixteen at
once ran this machine's 23 GB out of memory and the kernel killed one, so the bench starts one run a core only while each
can have 2 GB, and ``JOBS`` caps it. The sampler bench that CI runs in its place costs about
65 CPU seconds a corner.

The steady-tick bench (``make steady-tick``) shares the near-tick bench's rig and runner
(``scripts/tdc_rig.tcl``). A free-running run gives the tick, five conversions a quarter tick apart
from STOP 10 ns after START bracket the first boundary, and then eight to ten conversions 10 to 15
ps apart fill the 60 ps before the bracket, the bracket and the 20 ps after it. Beside them run the
test mode's conversions of that boundary's pair and of the same phase, a warm-up slot and the four
dither settings each, as two runs of five slots. A whole-column conversion at 10 ns costs about
220 CPU seconds at tt_1v80_27 alone on the machine, and a test-mode run of five slots about 25
CPU-minutes, so CI runs the bench at no corner. Its cost at each corner is in ``signoff/pending``.

The CI run on a clean clone of commit 74008b8 (started 17:06 on 2026-12-20, 8 cores) took 28.2
minutes wall and 183.7 CPU-minutes (user 182.95, system 0.79), the run on 37f200e (started
17:37, the same code) took 25.2 minutes wall and 166.8 CPU-minutes, and the run on fb53455 (started
18:07, the same geometry) took 26.1 minutes wall and 174.7 CPU-minutes. ``ta_gain``'s four corners and 30
samples are 144 of them, at 224 to 287 CPU seconds a run on the extracted core. With six residues
the same bench made the CI run of 16:33 take 201 CPU-minutes, over the budget, so ``ta_gain`` now
converts five residues (10, 20, 40, 120 and 250 ps) and holds ARM from the operating point instead
of waiting 50 ns for the comparators to settle. Counted at two cores, the same CPU time comes to
about 95 minutes wall, inside CI's 120; that is an estimate, not a run on such a machine.

Since then ``ta_gain`` and ``ta_wide`` reset the core for 20 ns a slot, as the controller does, and
convert one unmeasured slot first (failure note on ta_gain's short reset), so ``ta_gain`` now runs
333 ns. At tt_1v80_27 it takes 23,682 accepted points and 198 CPU seconds with three or four other runs
on the machine (run of 21:31), and 250 to 300 CPU seconds a run when eight or more runs share it,
as in CI (runs of 20:26 and 20:35): on this machine the same run costs about 35% more CPU when
every core is busy. A reset of 8 ns in place of 20 ns saved only about 7% and moved the gain at
ss_1v62_125 by 0.025, so the bench keeps the controller's 20 ns. ``ta_wide`` now runs at the two
slow corners only, the only ones where the residue passes 250 ps.

``ta_late`` converts 960 ns after FRST falls, at 125 C at three corners. Its idle microseconds run at
a largest step of 2 ns and cost little, since its four conversions take most of its 48 to 66 CPU
seconds a point (runs of 09:03 on 2026-12-21); a largest step of 10 ns saved nothing. Its gains at
tt_1v80_27 agree with ``ta_gain``'s within 0.024 at 10 ps and 0.004 at 250 ps (runs of 09:02 and
09:05), where ``ta_gain`` keeps its largest step of 50 ps.

The amplifier benches drive ST1 and SP1 as the residue block does. A kit buffer gives the edge, and
the block's two output inverters (0.42/0.84 um, then 1.26/2.52 um) follow with their wires of 1 and
4 fF; SP1 also carries the freeze latch's input. ``ta_gain``, ``ta_wide`` and ``ta_late`` take
both intervals on the pins, so the gain is the output's step over the input's step. On the core before its switches were
narrowed, at fast transistors, 1.62 V and 125 C, the gain at 250 ps read 3.8408 with the bench's
largest step of 50 ps, 3.8408 with 10 ps and 3.8404 with 5 ps (scratch runs of 03:25 to 03:40 on
2026-12-22). The row ``ta_gain_fast_hot`` runs ``ta_gain`` there once more, nominal only, since the
mismatch rows run at typical.

Three benches came with the model and the controller's flow, and each is far past what is left of
the budget:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU
     - In CI
   * - ``flow``, the OpenROAD flow on the controller (2,307 cells), one thread
     - 1,160 to 1,700 CPU s a run (runs of 19:16 to 21:02)
     - yes
   * - ``model``'s and ``model_sweep``'s block runs, one corner
     - 834 to 1,054 CPU s (runs of 20:56 to 21:44), the test-mode deck 360 to 445 of them
     - no corner (``model_corners``)
   * - ``model``'s transistor points, whole-column conversions
     - about 360 CPU s each
     - none (``model_points``)

The CI run on 5d4ce91 (started 21:55), with eight simulations at once, took 41.5 minutes wall and
209.2 CPU-minutes (user 208.1, system 1.1), over the budget, of which ``ta_gain`` took 162 and the
flow about 20. ``make signoff`` now runs at most four simulations at once, and the CI run on
ef835b1 (started 22:38, the same circuits and benches) took 57.9 minutes wall and 197.1
CPU-minutes (user 196.2, system 0.9). Counted at two cores the same CPU time comes to about 100
minutes wall, inside CI's 120; that is an estimate, not a run on such a machine.

The CI run on 95ceca3 (started 09:33 on 2026-12-21), which adds ``ta_late`` at three points, took
39.3 minutes wall and 140.9 CPU-minutes (user 139.9, system 1.0), with nothing else on the
machine. Its 34 ``ta_gain`` runs took 103.5 CPU-minutes (126 to 217 CPU seconds a run) and its
three ``ta_late`` runs 61 to 66 CPU seconds each. The CI run on 550a883 (started 10:21, the same
circuits and benches) took 37.9 minutes wall and 129.4 CPU-minutes (user 128.4, system 1.0), and the run on df293a9
(started 11:06, the amplifier benches sharing one rig file, the same figures) 35.6 minutes wall and
126.4 CPU-minutes (user 125.5, system 0.9).
Counted at two cores that CPU time comes to about 65 to 71 minutes wall; that is an estimate, not
a run on such a machine.

The CI run on 469f442 (started 15:07 on 2026-12-21), which adds the sampler bench at four corners
and its planted fault (about 4 and 4 CPU-minutes), took 50.9 minutes wall and 172.9 CPU-minutes
(user 171.7, system 1.1). For its first 23 minutes the near-tick run at ss_1v62_125 shared the
machine with six ngspice runs at nice 19, which slows every run here, so the figure is above what
the same commit costs alone. Counted at two cores it comes to about 87 minutes wall, inside CI's
120; that is an estimate, not a run on such a machine. The run on 69dc2d0 (started 16:00, the
same circuits and benches, the same figures), with nothing else on the machine, took 42.6 minutes
wall and 148.1 CPU-minutes (user 147.1, system 1.0), about 74 minutes wall at two cores by the same
estimate. An earlier run on d1a934d (started 14:07, with the near-tick runs at full priority) failed: the near-tick row and the bypass fault had no
line in ``signoff/pending`` yet.

The CI run on 7448fc3 (started 17:36 on 2026-12-21), whose supply bench adds the controller's
estimated logic current to its figure in arithmetic only, with the same circuits and benches
otherwise, took 36.2 minutes wall and 123.0 CPU-minutes (user 122.0, system 0.9) with nothing else
on the machine, about 62 minutes wall at two cores by the same estimate. Its CPU time is 25
CPU-minutes under the run on 69dc2d0 for the same simulations; the per-bench times of the two runs
were not compared. The run on 73fe125 (started 18:18, documents changed only) took 40.0 minutes
wall and 140.0 CPU-minutes (user 138.9, system 1.0), so the same benches vary by about 20% from
run to run here.

The CI run on 1f13a72 (started 01:43 on 2026-12-22), with the STOP samplers' source precharge and
the residue block's present delays, took 23.8 minutes wall and 79.5 CPU-minutes (user 78.8,
system 0.7) with nothing else on the machine, about 40 minutes wall at two cores by the same
estimate. Its ``ta_gain`` run at tt_1v80_27 took 87 CPU seconds against 224 to 287 in the earlier
runs, for the same figures, so that run's machine ran the same benches about three times
faster; the CPU figures of runs on different sessions' machines do not compare. The run on 9aa348c (started
02:14, the benches' argument check moved into ``scripts/tdc_rig.tcl``, the same row table) took
26.3 minutes wall and 89.6 CPU-minutes (user 88.9, system 0.7).

The CI run on 1c4c381 (started 04:55 on 2026-12-22), with the amplifier's narrower switches and
C2's inner-node load and with ST1 and SP1 driven through the residue block's inverters, took 27.5
minutes wall and 94.9 CPU-minutes (user 94.1, system 0.8), about 48 minutes wall at two cores by
the same estimate. One other simulation shared the machine for its first two minutes. Its 35
``ta_gain`` runs, one more than before for the row at fast transistors, 1.62 V and 125 C, took 58.2
CPU-minutes, 85 to 122 CPU seconds a run. The run on c19f55a (started 05:29), where ``ta_wide`` and
``ta_late`` take the input step on the pins too, took 27.7 minutes wall and 95.4 CPU-minutes
(user 94.6, system 0.8) with nothing else on the machine.

The CI run on 019f540 (started 17:10 on 2026-12-22), with the phase detector's longer set pulse,
the residue block's longer OR keepers and the controller's count back of 4 to 11 rises, took 53.5
minutes wall and 185.8 CPU-minutes (user 185.0, system 0.8), about 93 minutes wall at two cores by
the same estimate, inside CI's 200 CPU-minutes and 120 minutes but with less to spare. Its 35
``ta_gain`` runs took 134.4 CPU-minutes, 158 to 297 CPU seconds a run, twice those of the run on
c19f55a. The decks are the same but for the phase detector, and the tt_1v80_27 deck of this run
with the earlier phase detector took 199 CPU seconds against 193 with the present one, run side by
side (started 17:58), so that run's machine ran these benches about twice as slowly; the
ring_vernier runs, by contrast, took 107 to 118 CPU seconds. Two single-thread scratch runs
shared the machine for three minutes near the end of the run.

The CI run on ec1735a (started 18:25 on 2026-12-22; review changes only, the same figures) took
56.4 minutes wall and 199.1 CPU-minutes (user 198.1, system 0.9) with nothing else on the
machine, about 100 minutes wall at two cores by the same estimate. That is 0.9 CPU-minutes inside
CI's budget of 200, with ``ta_gain``'s 35 runs at 148.7 CPU-minutes (163 to 311 CPU seconds a run),
so on a machine as slow as that run's the budget has no room left for another amplifier run.

The CI run on 95bba01 (started 12:33 on 2026-12-23; documents only, the same row figures) took
23.6 minutes wall and 75.6 CPU-minutes (user 74.9, system 0.7) with nothing else on the machine,
about 38 minutes wall at two cores by the same estimate, with ``ta_gain``'s 35 runs at 49.7
CPU-minutes (75 to 106 CPU seconds a run). The run on da7b770 (started 13:04; one review change to the
row-table generator, which CI does not run) took 23.8 minutes wall and 78.9 CPU-minutes (user
78.2, system 0.7), about 40 minutes wall at two cores, with ``ta_gain``'s runs at 51.5
CPU-minutes. The same decks took about 2.5 times the CPU on the machine of the run on ec1735a,
so the budget of 200 CPU-minutes holds only on machines at most that much slower than the one of
the run on da7b770.
