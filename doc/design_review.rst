Design review
=============

The plan was reviewed before any design work, a second set of cases was raised later, and the
first circuits and the revised plan were reviewed once more. Each finding below names the failing
case, its severity, what the design does about it, and the run or test that covers it. A run that
has not been made yet, or a part that is not built yet, is named as such; its row stands in
``signoff/pending``. The whole-column benches named ``testmode``, ``transfer`` and ``span`` in the
first table are now the three parts of the ``column`` bench.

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
       corner (rows ``ta_edges_st2`` and ``ta_edges_sp2``).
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
     - SMP gives SP1's phase; the controller takes C = C_frozen - b, with b = (phase_frozen - p1)
       mod 8, plus 8 when b is under 4: the ring freezes 7 or 8 rises after SP1's tick at the ten
       corners run, and the plan's bound of fewer than 8 did not hold (case 8 below).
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
     - ``supply`` simulates the column with the controller's output buffers and adds the
       controller's logic from the flow's power estimate (the routed controller is not simulated
       on transistors). The row is missed and pending until the controller is clock-gated.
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
       idle low; outputs pass only after OPEN. The dummy switches on C2 have both sides on V2, so no
       channel leaks into C2 however long it floats before the conversion.
     - ``ta_gain`` prints ``tout0_ps`` (the ST2-to-SP2 offset at zero residue), bounded to one Vernier
       step at every corner (row ``ta_tout0``) and over the 30 mismatch samples (row
       ``ta_tout0_mismatch``, open: 147 ps at 1 sigma on the extracted core in the run of 09:29 on
       2026-12-21, which at the C2 ramp's slope is about 29 mV of offset between the two
       comparators).
       ``ta_late`` converts 960 ns after FRST falls at 125 C and prints C1R's lead over C2 then
       (row ``ta_late_headroom``) with the gain (rows ``ta_gain_late``, ``ta_late_edges_st2``,
       ``ta_late_edges_sp2``).
   * - 3
     - STOP just before a tick: DB falls after CLK and leaves the leading latch half without a path.
     - Always-on tail bypass in every arbiter.
     - ``sampler`` (row ``sampler_late``, fault ``sampler_bypass_off``); ``near_tick`` (row
       ``near_tick_fall``), run by ``make near-tick``.
   * - 4
     - Ring edges charged the STOP samplers' floating latch sources between clocks, shifting
       decisions about 100 ps between ring halves; codes went missing.
     - Sources precharged (``tdc_sampler``); ST1 and test-tick delays reset.
     - ``steady_tick``, row ``steady_tick_missing``.
   * - 5
     - Hot and at 1.62 V the switches leave saturation and their inner nodes follow the capacitor,
       which costs C1 four times C2's share; the gain fell to 3.84 at 250 ps.
     - Switches of 12 um; MIM load on X3 and S3.
     - ``ta_gain``, row ``ta_gain_fast_hot``.
   * - 6
     - With mismatch at ff, 1.62 V, 125 C, the UP flag missed its set pulse in 6 of 30 samples.
     - Set delay's middle inverter at L 0.5 um: pulse about 260 ps.
     - Rows ``ta_edges_st2_mismatch``, ``ta_edges_sp2_mismatch`` (typical in CI; ``make crossed``).
   * - 7
     - At ss_1v62_m40 the OR node's keeper beat the tick, so SP1 never rose.
     - Keepers of 0.42/2 um on both OR nodes.
     - Model's block runs (``make model``), run at the ten corners outside CI.
   * - 8
     - The ring froze 8 rises after SP1's tick at three corners, so coarse counts read a period high.
     - The controller takes 4 to 11 rises, not 0 to 7.
     - ``tests/code.test`` (coarse window), ``tests/ctrl.test`` (late freeze).
   * - 9
     - At ss_1v62_m40 a test-mode pair code saturates at 24, so K reads short.
     - Not mended yet.
     - ``make steady-tick CORNER=ss_1v62_m40``; rows ``f0_plus_k``, ``step_code_max``, ``fine_span`` (missed there), ``lsb_agreement`` (about 7 % high there) (open).

Review of the first circuits and the revised plan
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - ID
     - Failing case
     - Severity
     - What the design does
     - Test or run
   * - R0
     - Test mode read step counts of 0 and F0 = 0, and normal fine codes crowded into 18 to 24.
     - high
     - The test-mode tick path copied the injection path without its load and came out 219 ps short, so every test residue was negative. The residue block is new: the test tick passes copies of the phase select and of the STOP latch, and normal residues start near 30 ps.
     - PWL-driven pair, same-phase and normal conversions at tt_1v80_27, ss_1v62_m40 and ff_1v98_m40 (pair minus same-phase residue within 2.4 ps of the tick spacing); ``column`` prints each step's fine code, ``f0_code``, ``f0_plus_k_max`` and ``step_code_max`` (run by ``make column``, not in CI). Its test-mode part at tt_1v80_27 at unconverged settings read K_1 to K_7 of 16.25 to 16.75, F0 = 4.0 and no time-out.
   * - R1
     - FRST dumps C1 and C1R into VPED, so VPED carries the last residue into the next conversion.
     - high
     - FRST resets C1 and C1R in two phases, to ground and then to VPED, so the charge taken from VPED no longer depends on the residue. The bias drives VPED from a follower and comes back within 0.1 mV 28 to 38 ns after a 400 fF dump from 1 V. The drift of 1.6 to 4.6 ps that ta_gain once read on the extracted core came from the bench's own 1.5 ns reset, too short for the pedestal phase (failure note on ta_gain's short reset). With FRST held for the controller's 20 ns, it reads 0.01 to 0.13 ps over the four corners.
     - ``ta_gain`` follows every residue with a zero-residue conversion and prints ``tout0_drift_ps`` (row ``ta_zero_drift``, met); ``bias_startup`` prints ``ped_settle_ns``.
   * - R2
     - The comparator is a folded cascode, not complementary pairs summed into a common-source stage.
     - high
     - Not fixed. Three rebuilds with complementary lvt pairs failed: mirror loads (0.5 to 0.9 ns of spread), a folded sum (64 to 214 ps) and a transimpedance sum at about 190 uA (6.0, 14.2, 35.3 and 8.8 ps at tt, ss_1v62_125, ss_1v62_m40 and ff, with four to eight times the input capacitance). The column keeps the folded cascode; see the failure notes on the comparator.
     - ``comparator`` bench, row ``comparator_spread`` (open, 12.2 to 56.3 ps).
   * - R3
     - At ss_1v62_m40 the first conversion gave two ST2 and two SP2 edges.
     - high
     - In the amplifier the outputs pass only after OPEN, and ``ta_gain`` now holds ARM from the operating point, so ST2 and SP2 give one edge a conversion at every corner. The comparator alone still gives one false edge after enable (the third rebuild had none but was not merged).
     - ``comparator`` starts from disabled with one input at 0 V (row ``comparator_false_edges``, open; ``comparator_enable`` met); ``ta_gain`` and ``ta_wide`` count edges (rows ``ta_edges_st2``, ``ta_edges_sp2``, ``ta_wide_edges_*``, met).
   * - R4
     - Trd is gate delay, 330 ps at ss_1v62_m40.
     - medium
     - The reset delay charges a node from a PMOS mirror of VBP, so Trd follows the bias current: 112 to 155 ps over the four corners on the extracted core.
     - ``ta_gain`` prints ``trd_ps`` at every corner.
   * - R5
     - The switches leave 0.25 V on the cascode at ss_1v62_m40, and the gain compresses with residue.
     - medium
     - Switches of 12/0.35 um in three fingers (16 um until case 5 in the table above): at ss_1v62_m40 the source keeps 0.29 V and the cascode 0.39 V at the top crossing of a 500 ps residue (run of 04:57 on 2026-12-22 on the extracted core), and the gain there holds 3.963 to 3.967.
     - ``ta_gain`` and ``ta_wide`` at every corner (gain at 10 to 500 ps).
   * - R6
     - UP's width depends on the residue, so the 10 ps gain reads high.
     - medium
     - The flags are cleared only by FRST, and each switch gate is one gate of two settled signals, so both switches of a leg overlap at turn-on and turn-off and UP and DN end from one edge. The capacitor switch closes about 35 ps before the dump switch opens.
     - ``ta_gain`` at every corner (gain at 10 ps against 250 ps).
   * - R7
     - The comparator's inputs are 0.15 um2 and its bench held INN from an ideal source.
     - medium
     - The bench holds INN on 200 fF of MIM capacitance left floating before the ramp, and prints the kick. The committed cell's inputs are still small; the third rebuild had 4.2 um2 inputs but was not merged (see R2).
     - ``comparator`` (``cmp_kick_mv``, ``cmp_delay_spread_ps``).
   * - R8
     - ring_vernier stopped with 'timestep too small' at three corners.
     - medium
     - One PWL source a line with 100 ps edges and Gear integration.
     - ``ring_vernier`` at every corner, rows ``fine_per_coarse`` and ``counter`` (met).
   * - R9
     - No net carried a wire capacitance.
     - medium
     - Estimated wire loads on every net of every schematic cell but the comparator, and 2 fF on every ring phase. The core is drawn, so its extracted netlist carries its wires.
     - Netlists; pending row ``wire_loads``.
   * - R10
     - One 4 uA diode holds VBP, and the start-up leaker sits in a bad model bin at ss.
     - medium
     - A native NMOS follower holds VBP and an lvt follower VBPC on about 70 pF of MOS capacitance each, the start-up leaker is 0.55/20 um in a valid bin, and VPED comes from a follower. Settling is 2.0 to 2.4 us. A source switching on still moves VBP by 1.7 to 4.1 mV with the Pelgrom-sized sources, over the 1 mV of the plan.
     - ``bias_startup`` (rows ``bias_startup``, ``bias_current``, met; it also prints ``vbp_step_mv`` and ``ped_settle_ns``).
   * - R11
     - Devices carried no sizing reasons.
     - low
     - Every schematic cell but the comparator gives each device or group its reason.
     - Schematics; pending row ``sizing_reasons``.
   * - R12
     - Comparator inputs on C2 and C1 sit in different states between ST2 and SP2.
     - medium
     - A 9 fF MIM unit on C1 and on C1R corrects the state difference. A 20 fF unit on C2 then sets the extracted gain, which read 2% under four without it. With the sources and comparators of the column the slope ratio reads 4.00 to 4.06 on the extracted core.
     - ``ta_gain`` at 10 and 250 ps and ``slope_ratio`` (row ``ta_slope_ratio``, met); ``tdc_ta_core`` row ``core_slope_ratio``.
   * - R13
     - The same-phase residue must sit near a.
     - high
     - The test tick passes copies of the phase select and the STOP latch; the same-phase residue is 31 ps at tt_1v80_27.
     - ``column`` prints ``f0_code`` (row ``f0_floor``) and ``f0_plus_k_max`` (row ``f0_plus_k``).
   * - R14
     - The dither step must be a quarter LSB within 5%, and sweep resolution must reach LSB/20.
     - medium
     - The dither is the channel of one or two switched nfets on the STOP line. The sweep bisects to 0.5 ps or LSB/20, whichever is finer. The step does not track the LSB within 5%: PWL-driven pair conversions at the converged settings (14:05 to 14:20 on 2026-12-20) read 2.52, 2.06, 3.23 and 3.14 ps a step at tt, ff, ss_1v62_m40 and ss_1v62_125, which is 0.253, 0.269, 0.241 and 0.223 of the LSB estimated as the Vernier step over the gain. Moving the channels to the inverted STOP node tracked no better (0.131 and 0.120 of the Vernier step at tt and ff). Open.
     - ``column`` prints ``dither_lsb`` (row ``dither_step``); ``tests/transfer.test`` (sweep cases).
   * - V1
     - The sweep stopped after three rounds with 3.4 ps brackets open.
     - high
     - The sweep bisects until no bracket is open and fails after eight rounds.
     - ``tests/transfer.test`` cases ``sweep-ideal`` and ``sweep-narrow`` with the bench's own settings; row ``sweep_brackets``.
   * - V2
     - Printed checks had no rows.
     - medium
     - Rows for the arithmetic against the controller, open brackets, the early-STOP hit, the weights read back, the largest step code and the Vernier's monotonicity.
     - ``column`` rows ``code_arithmetic``, ``sweep_brackets``, ``early_stop_hit``, ``weights_record``, ``step_code_max``; ``ring_vernier`` row ``vernier_mono``.
   * - V3
     - The sweep spanned 300 ps, less than a tick at ss_1v62_m40.
     - medium
     - A locating pass of 12 points over 396 ps finds the first coarse rise and the LSB, then the sweep covers four codes either side. One coarse count is an error.
     - ``tests/transfer.test`` ``sweep-one-count``; row ``sweep_boundary``.
   * - V4
     - The sweep LSB counted the boundary code.
     - medium
     - The sweep LSB leaves out the codes either side of the coarse rise.
     - ``tests/transfer.test`` ``lsb-away``, ``boundary-codes``.
   * - V5
     - Pending rows named a patience the configuration does not set.
     - low
     - The pending list was rewritten.
     - ``signoff/pending``.
   * - V6
     - mk/ctrl.mk judged two locked rows itself.
     - medium
     - The controller's Icarus bench is the ``logic`` command bench.
     - Rows ``logic_bench``, ``logic_reset`` (met).
   * - V7
     - A bias that never starts passed bias_startup.
     - medium
     - The settled current has a row.
     - Row ``bias_current``.
   * - V8
     - ta_gain loaded ST2 and SP2 with buffers.
     - low
     - Two Vernier stages and an arbiter load them.
     - ``ta_gain``.
   * - V9
     - A failing test file hid its other passes.
     - low
     - Test files no longer exit 1; ``tests/run.tcl`` counts and lists misses.
     - ``make unit``.
   * - V10
     - tests/vcd.test held a record from an uncommitted stand-in.
     - low
     - Short hand-written records.
     - ``tests/vcd.test``.
   * - V11
     - Docs named rows and runs that do not exist.
     - low
     - The docs were rewritten with the column bench.
     - README, this file, ``doc/simulation.rst``.
   * - V12
     - ta_gain called python3.
     - low
     - CPU time comes from ``scripts/cpu_seconds.tcl``.
     - ``ta_gain``.
   * - V13
     - The slot schedule stood in three places.
     - low
     - It stands in the RTL and once in ``scripts/tdc_sim.tcl``.
     - ``column``.
   * - V14
     - Files opened with usage summaries and short names.
     - low
     - Rewritten.
     - Files.
   * - DR12
     - The cost budgets were set at tolerances the convergence run rejects.
     - high
     - One column bench with the test mode once a corner; the convergence run comes first. At the converged settings a corner still costs several CPU-hours, so CI cannot run the column bench.
     - ``make convergence``; ``doc/simulation.rst``; pending row ``ci_cost``.
   * - DR13
     - The window at ff_1v98_m40 cost five times the points of other corners.
     - medium
     - The arbiter's slow model bin is gone with the new arbiter.
     - 30 ns window runs at tt_1v80_27 and ff_1v98_m40 (``doc/simulation.rst``).
   * - DR14
     - The same-phase residue came out at minus the injection delay.
     - high
     - As R13.
     - As R13.
   * - DR15
     - Comparator input states differ on C2 and C1.
     - medium
     - As R12.
     - As R12.
   * - DR16
     - Bisection to 0.5 ps is coarse at ff, and a dither step off by 10% costs DNL.
     - medium
     - As R14.
     - As R14.
