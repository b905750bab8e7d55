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
   * - Vernier, 25 stages of 12 and 24 arbiters of 13, and the DONE buffer
     - 616
   * - Residue block
     - 429
   * - Time amplifier: phase detector 84, core 49, two comparators of 40, bias 15
     - 228
   * - Counter, five flip-flops of 26
     - 130
   * - STOP samplers, eight arbiters of 13
     - 104
   * - Ring, four stages of 16, and seven clock-input loads of 2
     - 78
   * - Column
     - 1,585

The plan's ceiling is 1,500. The Vernier, arbiters and ring loads came down from 1,450, 248 and
182 transistors, but the residue block needs 429 against its 250, for the reasons in the failure
notes on the residue block: every phase needs its own delay and gate, the test mode needs two
phase selects with their own buffers, and the test tick needs copies of the STOP latch. The
counter's flip-flop stayed at 26, because no 18-transistor version counted at both cold corners.
The overrun stands in ``signoff/pending``.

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
13-transistor StrongARM latch. A 30 ns window on the whole column with trtol 1 then took 1,915
points at ff_1v98_m40 (ring period 1.00 ns) against 1,296 at tt_1v80_27 (1.33 ns), about 1.1 times
the points a ring period.
