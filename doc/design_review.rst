Design review
=============

The plan was reviewed before any design work, and a second set of cases was raised later. Each
finding below names the failing case, its severity, what the design does about it, and the run or
test that covers it. A run that has not been made yet, or a part that is not built yet, is named as
such; its row stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - C2 started with UP, so it led C1R after STOP and fired a false ST2; both comparators idled at
       zero input.
     - high
     - C2 and C1R start together on DN (a latch in ``tdc_ta_core`` holds C2's source on after DN
       ends), and the comparator outputs pass only once the phase detector's reset has fired (OPEN).
     - ``ta_gain`` prints ``st2_edges`` and ``sp2_edges`` (one each) for residues to 500 ps, at every
       corner (row ``ta_edges``).
   * - DR2
     - Unequal parasitics on C1 and C2 set the gain to 3.65 to 3.81.
     - high
     - C1 = C1R = 200 fF; C2 carries its own leg, three dummy legs and two dummy comparator inputs.
     - ``ta_gain`` prints ``slope_ratio`` (C1 ramp over C2 ramp). Extracted runs come with the drawn
       core, not built yet.
   * - DR3
     - Standard-threshold pairs leave a dead band at ss_1v62_m40.
     - high
     - Low-threshold input pairs.
     - ``comparator`` bench, delay spread over 0.05 to 0.65 V at every corner (row
       ``comparator_spread``); ``ta_gain`` at ss_1v62_m40.
   * - DR4
     - One conversion of a phase pair gives the floor or the ceiling of the step.
     - high
     - Four dither settings of about a quarter LSB (MOS loads switched on the STOP side of
       ``tdc_residue``); the controller rounds the mean of four differences.
     - ``tests/code.test`` (fractional steps, fine phase swept over one LSB); ``transfer`` at every
       corner.
   * - DR5
     - A fixed freeze point cannot make the frozen count exact near a tick.
     - high
     - SMP gives SP1's phase; the controller takes C = C_frozen - ((phase_frozen - p1) mod 8).
     - ``transfer`` bisects every code edge, so its STOP times come within 0.5 ps of the coarse
       boundary's tick; it prints ``code_reversals`` (row ``transfer_monotonic``).
   * - DR6
     - Pair injection on the ring's first cycle measures the release, not the running ring.
     - medium
     - ``tdc_residue`` enables the injection once the counter's second bit rises and retimes it to the
       selected phase; TM selects move only during FRST.
     - ``testmode`` prints each K_k; ``tests/ctrl_tb.sv`` checks that the selects move only in FRST.
   * - DR7
     - STOP was not gated by START, so a dark count before START stole the conversion.
     - medium
     - A latch set by START while ARM is high enables STOP; only the first STOP edge counts.
     - ``span`` slot 5 (dark count 20 ns before START, return 10 ns after it) and slot 6 (dark count
       only), rows ``early_stop`` and ``dark_only``.
   * - DR8
     - The whole-column runs were far over the CPU budget.
     - medium
     - Short slots, test-mode steps of fixed length, a sine bench clock, lean custom logic in
       ``tdc_residue``, ARM held through test mode.
     - Each whole-column bench prints ``elapsed_s``; the README records the times.
   * - DR9
     - A sweep step of tau/80 misreads narrow codes as missing.
     - medium
     - A coarse pass, then every code edge bisected.
     - ``tests/transfer.test`` (a 0.15 LSB code present with DNL -0.85; an absent code missing).
   * - DR10
     - The controller alone would draw about 360 uA, and d_cosim draws nothing.
     - medium
     - Controller budget of 60 uA with clock gating; the routed netlist joins the supply bench.
     - ``supply`` measures the column with the controller's output buffers. The controller's own
       share is pending until it is routed.
   * - DR11
     - The slow cold tick is about 340 ps, not 280 ps.
     - low
     - Budgets take tau up to 340 ps.
     - ``testmode`` prints ``tau_ps`` at every corner; ``ta_gain`` covers residues to 500 ps.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - What the design does
     - Test or run
   * - 1
     - The same-phase code F0 clips at zero, so every step count comes out short.
     - In test mode the tick path passes through a replica of the injection path, so the same-phase
       residue sits near the normal minimum residue instead of below zero.
     - ``testmode`` prints ``f0_code`` (row ``f0_floor``: the mean same-phase code at least 2, so
       the lowest of the four dithered codes is at least 1).
   * - 2
     - Comparators wait with equal inputs, so offset can send ST2 early.
     - FRST resets C1 and C1R to a pedestal VPED (about 100 mV) and C2 to ground, so both comparators
       idle low; outputs pass only after OPEN.
     - ``ta_gain`` under the 30-sample mismatch run prints ``tout0_ps`` (the ST2-to-SP2 offset at
       zero residue).
