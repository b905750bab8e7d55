# Column model

`tdc_column.sv` is a timed real-number model of the column with the column's ports as logic, so the controller drives it unchanged. It reads the parameters of one corner from a text file at time 0 (`+params=PATH`) and stops with a fatal error when the file is missing, a line does not parse, a name is unknown or given twice, or a name is absent. The block runs write one such file for each corner. `tests/cases/model_typical.params` holds hand-set values near typical for the tests.

## How it works

We place every ring tick in time. START (or WIN in test mode) releases the ring, and tick 0 is the first rise of PH0, `ring_start` (or `win_start`) after the release. Tick n is a rise of PH[n mod 8], and the interval into PH[k] is `tick_k`, so tick n comes at

    t(n) = t(0) + (n div 8)·T + tick_1 + ... + tick_(n mod 8),   T = tick_0 + ... + tick_7

The model takes the free-running ring's tick spacing from the first tick after START on. The circuit's first ring period has not been compared with it.

PH shows the phase of the last tick and the three before it high, and CNT counts the rises of PH0 in five bits. After reset PH reads 0xF0 and CNT 0.

A STOP is taken only while the START latch is set, so a STOP pulse that ends before START is ignored and one still high at START is taken at START. SP1 is the first tick n with t(n) > t_STOP + `sample`, and SMP shows the ring state of tick n - 1. The ring holds its state from `freeze` after t(n) until FRST. The fine path then works on times:

    r     = t(n) - t_STOP + residue_offset + TM_DITHER·dither_step
    T_out = ta_offset + ta_gain·r
    VT[k] = 1 when T_out > vernier_offset + k·vernier_step

ST2 comes `ta_delay` after ST1, VT when SP2 arrives (T_out after ST2) and DONE `done` after ST2, provided ARM is high. FRST resets the ring, the counter and every latch at once, clears SMP, and clears DONE and VT `done` later, when the Vernier's lines have drained.

## Test mode

With TM high the ring runs from WIN instead of START, and it is held `win_start` after WIN falls. In the window step ARM is low, so nothing is injected and the ring counts through the 400 ns.

In a pair step the injection enable arms when CNT1 and ARM are high while the injected phase is high, opens when that phase falls, and the next rise of the phase is the injected STOP. The injected phase is PH[TM_SEL] for a pair and PH[TM_SEL+1] with TM_SAME. SP1 is the next tick for a pair and the same tick with TM_SAME, and the residues are

    pair k:      r = tick_(k+1) + tm_offset + tm_pair_offset + TM_DITHER·dither_step
    same phase:  r = tm_offset + TM_DITHER·dither_step

The STOP samplers are not clocked in test mode, so SMP stays 0. The model's counter settles at once. In the circuit CNT1 rises two flip-flop delays after PH0, close to the fall of the injected phase for pairs 4 and 5, so there the enable may arm one period earlier or later than in the model. That changes the frozen count but not the fine code.

## Parameters

Times are in ps.

| Name | Meaning |
|---|---|
| tick_0 ... tick_7 | mean interval from the rise of PH[k-1] to the rise of PH[k] (tick_0 from PH7 to PH0) while the ring runs freely |
| ring_start | from the rise of START to the first rise of PH0 |
| win_start | the same from the rise of WIN in test mode |
| sample | a tick is SP1's when it is the first later than t_STOP + sample |
| residue_offset | r - (t(SP1) - t_STOP) in normal mode, so the least residue is sample + residue_offset |
| freeze | no PH edge later than t(SP1) + freeze |
| tm_offset | residue of a same-phase conversion at TM_DITHER = 0 |
| tm_pair_offset | residue of pair k less tick_(k+1) and tm_offset, mean over k |
| dither_step | residue change for each TM_DITHER step, signed |
| ta_gain, ta_offset | T_out = ta_offset + ta_gain·r, from ST2 to SP2 |
| ta_delay | from ST1 to ST2 |
| vernier_step, vernier_offset | the Vernier thresholds, as above |
| done | from ST2 to the rise of DONE |

The table has no delay from STOP to ST1, so the model places ST1 at t_STOP + `sample`. This moves DONE by a fraction of a clock cycle at most.

## Benches

The controller's self-check runs the model with the test parameters:

    make build/rtl/ctrl_tb.vvp
    vvp -n build/rtl/ctrl_tb.vvp +params=tests/cases/model_typical.params

It prints one line a check and closes with `failures = N` and `reset_unknowns = N`.

The sweep bench runs the controller's test mode on the model, then one conversion a slot for each interval of a file (one interval in ps a line, 0 to 60,000 ps), with START 20 ns after ARM:

    make build/model/sweep_tb.vvp
    vvp -n build/model/sweep_tb.vvp +params=PATH [+intervals=PATH] [+edges=FROM,TO] [+steps=K0,K1,K2,K3,K4,K5,K6,K7,F0]

| Line | Meaning |
|---|---|
| `nwin N` | ticks counted in the 400 ns window (test mode only) |
| `k K Kk` | step count of pair K, the mean of its four dither settings (the controller weights with it rounded half up) |
| `f0 F0` | mean same-phase fine code |
| `point INTERVAL C F CODE` | one conversion: the interval as given, the coarse and fine counts the controller took, and CODE |
| `points = N` | number of intervals |
| `edge INTERVAL CODE` | with `+edges`, the code that holds from this interval on, from FROM to TO |
| `edges = N`, `edge_checks = N` | edges listed, and edges converted through the timed path |

A full-range sweep has about 4,000 codes, and a conversion costs 3 to 14 ms of CPU, so `+edges` lists every code edge of the model's static transfer instead. It visits only the tick edges and the points where a Vernier threshold is crossed, and codes them as the controller does. To show that the listed edges are those of the timed model, the bench converts 40 of them, spread over the range, 0.01 ps either side through the controller, and fails when a code differs. Either `+intervals` or `+edges` must be given.

With `+steps` the test mode is skipped and the controller holds the given step counts, in the units of the `k` and `f0` lines, so raw counts from elsewhere can be coded with the same arithmetic. The bench exits non-zero on a missing DONE, an unknown CODE, a test-mode time-out or an edge that the timed path does not confirm.
