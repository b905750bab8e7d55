potter-tdc column datasheet
===========================

potter-tdc is one column of a two-step time-to-digital converter for a SPAD time-of-flight
sensor, in SKY130 at 1.62 to 1.98 V and -40 to 125 C. It measures the interval from START to STOP
over a 40 ns span with a 10 ps LSB at typical conditions; at other corners the LSB follows the
ring's tick, and the test mode measures it on each die. A gated four-stage ring gives the coarse
count in ticks of 186 ps at typical with every output loaded as the port table allows (see
Ports), or about 161 ps with nothing on the outputs (the model's block runs of 21:44 on
2026-12-20). The residue between STOP and the next tick is widened by a phase detector, amplified
four times by a charge-ratio time amplifier, and quantised by a 24-stage Vernier of 40 ps steps.
The controller, ``tdc_ctrl``, sequences the column and turns its raw counts into a code with step
weights that it measures itself in a test mode. A tester reads the same test-mode record to derive
each die's LSB and offset with no picosecond equipment.

Figures in this datasheet come from three sources, and each table says which: the schematic with
estimated wire loads, the drawn and extracted amplifier core, or the real-number model whose
parameters come from block simulations at the same corner. Each figure names the run that made it.

Ports
-----

The column, ``tdc_column``:

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - START, STOP
     - in
     - SPAD edges; STOP counts only after START
   * - ARM
     - in
     - enables the comparators and releases the START latch
   * - FRST
     - in
     - resets the ring, counter, residue logic, phase detector, capacitors and arbiters
   * - TM, TM_SEL[2:0], TM_SAME, TM_DITHER[1:0]
     - in
     - test mode: pair select, same-phase pair, and a delay of 0 to 3 quarter LSB on the injected
       STOP
   * - WIN
     - in
     - test-mode window; the ring runs while WIN is high
   * - PH[7:0], CNT[4:0]
     - out
     - frozen ring state and ripple counter (CNT[4] feeds the controller's wrap counter)
   * - SMP[7:0]
     - out
     - ring state sampled at STOP, which names the phase of the tick after STOP
   * - VT[23:0], DONE
     - out
     - Vernier thermometer code, and the end of the fine conversion

Each output may carry at most one sky130_fd_sc_hd__buf_2 input and 2 fF of wire. PH[7:0] are the
ring's own nodes, so any more load slows the tick. At that load the tick is 186.2 ps at
tt_1v80_27, 141.0 ps at ff_1v98_m40 and 256.4 ps at ss_1v62_125 (mean of 15 ticks after the
ring's first rise; near-tick runs started 00:16 and 01:00 on 2026-12-22), and the near-tick and
steady-tick conversions hold their rows there.

The controller, ``tdc_ctrl``:

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Function
   * - CLK, RST_N
     - in
     - 100 MHz clock, asynchronous reset
   * - MODE
     - in
     - a rise starts the test mode; high at reset starts it after reset
   * - SLOT[7:0]
     - in
     - slot length in CLK cycles (100 for 1 MS/s)
   * - CODE[14:0], VALID, HIT
     - out
     - corrected code, its strobe, and whether STOP came in the slot
   * - CRS[12:0], FINE[4:0]
     - out
     - coarse count of the tick after STOP, and the Vernier count
   * - NWIN[13:0]
     - out
     - ring ticks counted in the 400 ns window
   * - KQ[63:0], F0Q[6:0]
     - out
     - eight step-count sums over four dither settings (8 bits each, K0 in the low byte), and the
       sum of the four same-phase codes
   * - TVALID, TERR
     - out
     - test-mode record valid, and a test-mode step that timed out

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners simulated
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1.62, 1.8 and 1.98 V
   * - Junction temperature
     - -40 to 125 C
     - -40, 27 and 125 C
   * - Process
     - SKY130 tt, ss, ff
     - tt_1v80_27, ss_1v62_125, ss_1v62_m40, ff_1v98_m40, and six crossed corners outside CI
   * - CLK
     - 100 MHz
     -
   * - Conversion rate
     - up to 1 MS/s at SLOT = 100
     -
   * - START to STOP
     - 0.3 to 40 ns
     -

Conversion
----------

Each slot starts with FRST, which resets the column. ARM rises and enables the comparators, and
the START latch is then released. START starts the ring. STOP is taken only once START has been
seen, so a dark count that ends before START gives no code. The eight STOP samplers record the ring
state at STOP (SMP), which names the tick after STOP (SP1), and the ring freezes a fixed delay after
SP1, 7 or 8 ring rises later at the ten corners run. The controller reads that count of rises
from the frozen phase and SP1's phase modulo eight, and takes it to lie between 4 and 11. Each
sampler's latch sources are precharged with its outputs while its clock is low, so every sampler
decides at the same point after its clock, whatever the ring did before. A sampler
finishes its decision before the delayed tick reaches the gate that SMP opens, also when STOP comes
a fraction of a ps before a tick, so SP1 is the tick that SMP names and the code does not fall as
STOP nears a tick. ST1 to SP1, the time from STOP to that tick plus a fixed offset a, drives the
amplifier, and the Vernier turns the amplified interval into the fine count F, with DONE within
15 ns of STOP. Over one tick ST1 to SP1 runs from a, just before the tick, to a plus one tick just
after it. In
the steady-tick runs (STOP about 10 ns after START, points 10 to 15 ps apart; runs started 23:43
on 2026-12-21) the residue at the last point before the tick was 25.0 ps at tt_1v80_27, 60.5 ps
at ss_1v62_125 and 20.9 ps at ff_1v98_m40, and at the first point after it 207.3, 314.6 and
155.6 ps. The fine code ran from 3 to 20, 5 to 22 and 3 to 20 across the tick, with no code
missing.

The controller synchronises DONE, reads PH, CNT, SMP and VT, and forms

    code = W(C) - F + F0

where C is the coarse count of SP1 and W(C) = (C div 8)·KSUM + K_0 + ... + K_(C mod 8 - 1), with
KSUM the sum of the eight step counts. A larger interval gives a larger code. If no STOP comes, the
slot ends with FRST and HIT low.

Test mode and the tester's procedure
------------------------------------

The ring's tick and the fine path's gain change with process, supply and temperature, so the
column measures both on the die. A rise of MODE (or MODE high at reset) starts the test mode. The
controller first opens WIN for exactly 40 CLK cycles, so the ring runs for 400 ns, and NWIN holds
the ticks counted. It then converts 36 pairs, each in one slot. For pair k (k = 0 ... 7) the
injected STOP comes from PH k and the tick from PH k+1, through the same residue gates as a normal
conversion, so the pair's fine code is F(a_T) plus the step tau_k in fine codes, where a_T is the
test tick's own offset. The same-phase pair (TM_SAME) gives F(a_T) alone. The test tick is set so
that a_T and a_T plus a tick stay in the Vernier's range: the mean of a_T over the four dither
settings was 36.9 ps at tt_1v80_27, 41.0 ps at ss_1v62_125 and 14.0 ps at ff_1v98_m40 in the
steady-tick runs, and the largest pair code 22, 21 and 21 (on the amplifier core before its switches
were narrowed). At ff_1v98_m40 the four same-phase
codes read 2, 2, 2 and 1, so none is clipped at 0, but their mean of 1.75 is under the 2 that
the project's row f0_floor asks. Each pair is converted at the four TM_DITHER settings, which move
the injected STOP by about a quarter LSB each, so that the mean of the four codes does not depend on
where the Vernier's thresholds fall. At the end KQ holds, for each k, the sum of the four pair codes
less the sum of the four same-phase codes, and F0Q the sum of the four same-phase codes. TVALID
rises, and TERR reports a pair that timed out. From then on the controller weights every code with
K_k = KQ_k / 4 and offsets it with F0 = F0Q / 4, each rounded to the nearest integer (a half
rounds up).

The tester reads NWIN, KQ and F0Q and computes

    tau  = 400 ns / NWIN
    KSUM = (KQ_0 + ... + KQ_7) / 4
    LSB  = 8·tau / KSUM
    offset = F0 = F0Q / 4

The LSB is the mean over the eight adjacent-phase pairs. F0 is the same-phase code, which the
controller adds to every code, as rounded; the step counts make the code run on without a step
across each tick. Over whole ring periods a code advances by K_0 + ... + K_7 as the
controller rounds them, so an interval reads as interval = code·8·tau/(K_0 + ... + K_7) + t0 with
those rounded counts, where t0 is a fixed delay: from START to the ring's first tick, plus the
least residue a, less a_T (a few hundred picoseconds, the same for every code of a die). LSB
above, from the unrounded KSUM, is the mean fine step that the specification asks for. The two agree only when
every KQ_k is a multiple of 4.

Time amplifier
--------------

The amplifier's gain sets how many fine codes span one tick, so it is the figure that the
design depends on most. It is the ratio C2/C1 = 4 of a common-centroid MIM array, and the
drawn core is simulated from its extracted netlist at every corner. Each residue is converted
after a conversion at zero residue, so that the gain is the step between the two outputs over the
step between the two inputs, both taken on the pins. ST1 and SP1 reach the amplifier through the
residue block's own output inverters and wires, as in the column. Besides the four corners, the
gain is held at fast transistors, 1.62 V and 125 C (row ``ta_gain_fast_hot``), where it used to
fall most with the residue.

.. image:: plots/ta_gain.png
   :alt: Time-amplifier gain against residue at the four corners and at ff, 1.62 V, 125 C

The plot is drawn by ``scripts/plot_gain.py`` from the ``ta_gain`` and ``ta_wide`` runs of the CI
run on 019f540 (17:10 on 2026-12-22).

C1, C1R and C2 float from the end of FRST until STOP comes, which may be as late as 960 ns into a
1 MS/s slot. No off channel into them holds a voltage, so C2 stays at ground and C1R keeps the
pedestal's lead until then, even at 125 C. The ``ta_late`` bench converts at that point at 125 C
and is held to the gain row there (row ``ta_gain_late``).

The core occupies 30,637 um2. Its twelve 100 fF units sit in one row in the order
C2 C2 C2 C2 C1R C1 C1 C1R C2 C2 C2 C2 inside a ring of dummies, and the four source and cascode
fingers of each leg are interdigitated. Two more MIM capacitors (about 67 and 158 fF) load the
inner nodes of C2's leg, the switch's source and the cascode's source, so that C2's leg pays a
share like C1's for the charge these nodes take when the switch leaves saturation near the top of
the ramp.

.. image:: plots/tdc_ta_core_layout.png
   :alt: Layout of the time-amplifier core
   :width: 60%

Worked example of the test mode
-------------------------------

The model's own test mode at tt_1v80_27 (``make model-sweep CORNER=tt_1v80_27``, run of 21:44 on
2026-12-20, parameters from that run's block simulations) gives the record below. The tester's
arithmetic on it reads:

.. list-table::
   :header-rows: 1

   * - Record
     - Value
     - Derived
   * - NWIN
     - 2480
     - tau = 400 ns / 2480 = 161.29 ps
   * - KQ_0 ... KQ_7
     - 64 each
     - K_k = 16.00 each, KSUM = 128
   * - F0Q
     - 13
     - F0 = 3.25 (the controller adds 3, rounded)
   * -
     -
     - LSB = 8 · 161.29 ps / 128 = 10.08 ps

Every KQ_k here is a multiple of 4, so the code's own step, 8·tau over the rounded counts, is
the same 10.08 ps. The LSB of the model's own full-range transfer is 10.084 ps, so the test-mode
LSB agrees with it within 0.1%. The same record from the transistor column is the test-mode part
of the column bench (``make testmode``), which costs several CPU-hours a corner and was last run
on an earlier amplifier (see the README).

Linearity
---------

The model's full-range transfer from 0.3 to 39.7 ns at tt_1v80_27 has 3,903 codes and no missing
code. Its INL against a best-fit line and its DNL are listed below before and after the step-count
correction. Before the correction the controller uses its reset weights (16 codes a tick, no
offset). At typical the test mode also finds 16 for every pair, so the two transfers differ only
by F0, and the residual INL and DNL are the Vernier's own quantisation pattern, which repeats every
tick. The model takes the free-running ring's tick spacing from the first tick after START on.
The circuit's first ring period has not been compared with it.

.. list-table::
   :header-rows: 1

   * - Corner (model)
     - LSB
     - INL before
     - DNL before
     - INL after
     - DNL after
   * - tt_1v80_27
     - 10.084 ps
     - 0.118 LSB
     - 0.176 LSB
     - 0.118 LSB
     - 0.176 LSB

   * - fs_1v62_m40 (crossed)
     - 12.191 ps
     - 0.113 LSB
     - 0.188 LSB
     - 0.113 LSB
     - 0.188 LSB

The fs_1v62_m40 row is the model's sweep at that crossed corner on the present column (run of
16:04 on 2026-12-22), where the ring rises 8 times after SP1's tick before it freezes; with the
controller's count back of 4 to 11 rises it passes its 40 timed checks with no missing code. The
tt_1v80_27 row predates the residue block's and the amplifier's changes of 2026-12-21 and 22. At
ss_1v62_125 and ss_1v62_m40 the block runs stop at the Vernier's edge search (a history of about
0.6 ps in the first arbiter, listed as model_vernier_edge), so those corners have no linearity
figures.

.. image:: plots/model_inl.png
   :alt: INL of the model over the full range before and after correction

.. image:: plots/model_dnl.png
   :alt: DNL of the model over the full range after correction

Transfer across one coarse boundary
-----------------------------------

The model bench converts 20 points across the boundary between coarse counts 18 and 19 at
tt_1v80_27, on the model and on transistors (the whole column with the controller acting), and
codes both with the model's own step counts (``make model POINTS=6``, run of 21:42; six of the
twenty points ran on transistors, at about 6 CPU-minutes each). The model's codes step by one
every 9.6 ps or so and cross the boundary at 3221 ps with no missing code. The transistor column
crosses it between 3188 and 3202 ps and reads 1 to 3 codes above the model, so the model does not
yet meet the specification's 1 LSB agreement: its sample point and residue offset come from a
block run of the coarse path, which the whole column does not reproduce closely enough. These runs
predate the STOP samplers' source precharge and the residue block's present delays, and have not
been repeated on them.

.. image:: plots/transfer.png
   :alt: Codes across one coarse boundary on the model and on transistors

Supply current
--------------

The specification's row is missed. At 1.8 V and typical, converting at 1 MS/s with 20 ns
intervals, the column and the controller's output buffers draw 169.6 uA on average over whole
slots (``supply`` bench, transistors, the controller co-simulated in Icarus, CI run on 1c4c381). The
controller is part of the converter, and its own logic draws nothing in that simulation. The
OpenROAD flow estimates it at 2.17 mW at typical and 100 MHz with one net in ten toggling each
cycle, about 1.2 mA at 1.8 V, because none of its 195 flip-flops is clock-gated yet. The
``supply`` bench adds that estimate to the simulated figure, so the row reads 1377 uA, far
over the specification's 300 uA. It stays missed until the rarely written registers are gated.
The routed controller has not been simulated on the kit's cell transistors.

Every row
---------

The table lists every row of the specification and of the project, with its figure, the corners
it covers and the netlist it comes from. Rows marked not measured are those whose benches cost
more than CI can give (the whole column and the model's block runs); their best figures outside
CI are in the README and in ``signoff/pending``. A row whose ``signoff/pending`` reason opens
with a result at one corner from a run outside CI gives that result, and reads missed at that
corner where the result misses the limit.

.. include:: datasheet_rows.rst

Known limitations
-----------------

- At ss_1v62_m40 a test-mode pair code saturates at the Vernier's 24 stages, so that corner's step
  count reads short and the code falls by 1 LSB across a coarse boundary (steady-tick run started
  16:29 on 2026-12-22), so the fine-span row (12 to 20) is missed there, and the test-mode LSB
  reads about 7 % high.
- The model's block runs stop at the Vernier's edge search at ss_1v62_125 and ss_1v62_m40, so the
  model has no parameters there.
- At ss_1v62_m40 a STOP sampler's slowest decision, with STOP within about 2 ps before a tick,
  ends after the delayed tick arrives, so SP1 can come late there (sampler bench, CI run on 1f13a72).
- The comparators' offsets move the zero-residue output interval by 158 ps at 1 sigma (CI run on
  1c4c381), which can push F(a) out of range on some dice.
- Outside the locked corners, the amplifier's gain at 10 to 40 ps residues reaches 4.63 with slow
  transistors at -40 C and low resistors, which raise the bias current, and 4.17 with fs
  transistors at 1.62 V and 125 C (make crossed, 2026-12-22).
- The column bench (test mode, transfer sweep and span) has not been run at the converged solver
  settings, because one corner costs about 14 CPU-hours. Only the near-tick and steady-tick
  benches' conversions have.
- The controller is not clock-gated, so the converter misses the supply row (see Supply current).
