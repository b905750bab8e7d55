# potter-tdc

potter-tdc is one column of a two-step time-to-digital converter for a SPAD time-of-flight sensor, in SKY130 at 1.62 to 1.98 V and -40 to 125 C. It measures intervals over a 40 ns span with a 10 ps LSB at typical conditions; at other corners the LSB follows the ring's tick, and the test mode measures it on each die. START releases a gated four-stage ring oscillator whose eight phases and five-bit counter give the coarse count, in ticks of tau = T/8: 186 ps at typical with every output loaded as allowed below, or about 161 ps with nothing on the outputs (the model's block runs of 21:44 on 2026-12-20). The residue between STOP and the next tick is widened by a phase detector with a fixed reset delay and amplified four times by a charge-ratio time amplifier: matched PMOS cascode sources charge C1 (200 fF) and then hold it, while C2 = 4·C1 keeps charging, and a comparator marks where C2 crosses C1's level, so the gain is set by a capacitor ratio. A 24-stage Vernier of 40 ps steps digitises the amplified interval. A test mode lets a tester derive each die's LSB and offset with no picosecond equipment, and the controller uses its step counts to correct every code.

```
 START ─┬─ tdc_ring (4 stages, 8 phases PH) ── tdc_counter (5-bit ripple) ── CNT, MSB
        │        │ PH                       ▲ freeze (RUN)
 STOP ──┴─ tdc_residue ── ST1, SP1 ── tdc_ta (pd, core, 2 comparators) ── ST2, SP2 ── tdc_vernier (24) ── VT, DONE
        8 x tdc_sampler (SMP)                ▲ VBP VBPC VBN VPED
                                          tdc_bias
 CLK, MODE ── tdc_ctrl (SystemVerilog): ARM, FRST, test-mode selects, WIN, wrap counter, code
```

The residue block samples the ring at STOP with eight StrongARM samplers, delays every phase by about 520 ps so that the samplers have decided before the tick arrives, and passes the first tick after STOP as SP1. Each sampler's latch keeps a path to its tail however the ring moves after the clock, so a decision with STOP just before a tick still finishes well before the delayed tick arrives, and its latch sources are precharged with its outputs between clocks, so every sampler decides at the same point whatever the ring did before it. ST1 takes a matched path from the STOP line, so the residue is the time from STOP to that tick plus an offset a, about 21 ps at typical (see Results). In test mode the STOP comes from phase k through a transmission-gate select, and the tick from phase k+1 through a second select and copies of the STOP latch, so a pair conversion measures a fixed offset plus tau_k and the same-phase conversion measures that offset alone; the difference is the step count K_k.

Each output of the column (PH, CNT, SMP, VT, DONE) may carry at most one sky130_fd_sc_hd__buf_2 input and 2 fF of wire. PH[7:0] are the ring's own nodes, so any more load slows the tick. At that load the tick is 186.2 ps at tt_1v80_27, 141.0 ps at ff_1v98_m40 and 256.4 ps at ss_1v62_125 (the mean of 15 ticks after the ring's first rise; near-tick runs started 00:16 and 01:00 on 2026-12-22).

## Results

Figures are from the schematic with fixed seeds, except those of the amplifier core, which is drawn and simulated from its extracted netlist. The rows that are not met stand in `signoff/pending` with their figures and reasons.

"CI run" is `.ci/run` on a clean clone of commit ec1735a, started at 18:25 on 2026-12-22, with an empty HOME (every row figure the same as in the run on 019f540, 17:10), with the phase detector's longer set pulse, the residue block's 0.42/2 um OR keepers and the controller's count back of 4 to 11 rises. The amplifier benches drive ST1 and SP1 through the residue block's own output inverters, and SP1 carries the freeze latch's input, so the zero-residue output interval reads 20 to 32 ps. Against the run on c19f55a (05:29 on 2026-12-22), the amplifier's figures moved by 0.03 at most (ss_1v62_125's top gain from 4.126 to 4.095), the worst zero-residue interval under mismatch from 366.7 to 380.6 ps, and the flow's setup slack from 0.45 to 0.37 ns; the rest are the same. Solver settings are the converged ones (trtol 1, reltol 1e-5, bypass off) unless the row says otherwise.

| Figure | Typical (tt_1v80_27) | Other corners | Limit | Run |
|---|---|---|---|---|
| Time-amplifier gain, residues 10 to 250 ps, extracted core | 3.943 to 3.958 | ss_1v62_125 3.960 to 4.095, ss_1v62_m40 3.967 to 3.996, ff_1v98_m40 3.910 to 3.972 | 3.84 to 4.16 | CI run |
| The same at fast transistors, 1.62 V and 125 C | | 3.946 to 4.105 | 3.84 to 4.16 (own row) | CI run |
| Gain with STOP 960 ns after FRST falls, 125 C, residues 10 and 250 ps, extracted core | 3.952 to 4.020 at 125 C | ss_1v62_125 3.957 to 4.068, ff at 1.98 V and 125 C 3.938 to 4.082 | 3.84 to 4.16 (own row) | CI run |
| C1R above C2 when that conversion starts | 136.0 mV at 125 C | 129.8 mV ss_1v62_125, 145.4 mV ff at 1.98 V and 125 C | above 0 (own row) | CI run |
| Slope ratio of C1 against C2 in the amplifier, extracted core | 4.00 | 3.96 to 4.01 | 3.84 to 4.16 (own row) | CI run |
| Gain, residues 300 to 500 ps, extracted core | | ss_1v62_125 3.945 to 3.957, ss_1v62_m40 3.964 to 3.967 | 3.84 to 4.16 (own row, slow corners) | CI run |
| Gain spread, 30 mismatch samples, extracted core | 0.62% | | 1% | CI run |
| Zero-residue output interval, and its spread over the run | 23.7 ps | 20.1 to 32.0 ps; spread 0.02 to 0.1 ps over the four corners | 40 ps, 0.5 ps (own rows) | CI run |
| Zero-residue output interval over 30 mismatch samples | -243.5 to +380.6 ps | | 40 ps (own row) | CI run |
| Reset delay Trd, extracted core | 128 ps | 112 to 144 ps (67 ps at ss_1v62_m40_rclow, see Crossed corners) | 80 to 150 ps (plan) | CI run |
| Comparator delay spread, 0.05 to 0.65 V, INN floating on 200 fF | 16.3 ps | 56.3 ps ss_1v62_125, 12.2 ps ss_1v62_m40, 14.0 ps ff_1v98_m40 | 10 ps (own row) | CI run |
| Comparator false edges after enable, one input at 0 V | 1 | 1 at every corner | 0 (own row) | CI run |
| Average supply current, 1 MS/s, 20 ns | missed: column and the controller's output buffers 169.6 uA; with the controller's logic (flow estimate 2.17 mW) 1377 uA, far over 300 uA (see Controller through the flow) | | 300 uA | CI run |
| Bias settling after a 1 us supply ramp, and bias current | 2.24 us, 24.4 uA | 1.96 to 2.44 us, 15.7 to 26.7 uA | 5 us; 12 to 30 uA (own row) | CI run |
| Four ring ticks over one Vernier step | 15.74 | 15.01 to 16.93 | 13.5 to 18 (own row) | CI run |
| STOP-sampler decisions that end after the delayed tick, phases crossing 0 to 400 ps after the clock in 2 ps steps | 0 (124 ps to spare) | 0 ss_1v62_125 (273 ps) and ff_1v98_m40 (132 ps), 1 ss_1v62_m40 (142 ps late) | 0 (own row) | CI run |
| Code with STOP 20 to 0.5 ps before a tick, whole column: largest fall below a code already reached | 0 LSB, ST1 to SP1 21.0 ps at 0.5 ps before the tick (4 LSB before the tail bypass, run of 12:51 on 2026-12-21) | 0 LSB ff_1v98_m40 (20.3 ps) and ss_1v62_125 (56.9 ps); not run at ss_1v62_m40 | 1 LSB (own row) | make near-tick, runs started 00:16 (tt) and 01:00 on 2026-12-22, amplifier core before its switches were narrowed |
| Codes never produced across a coarse boundary, STOP about 10 ns after START, points 10 to 15 ps apart, whole column with the test mode's step count and offset | 0; fine code 3 before the tick and 20 after it (8 codes on the samplers before their source precharge and the earlier residue path, fine code held at 0 for 70 ps) | 0 ss_1v62_125 (fine code 5 and 22) and ff_1v98_m40 (3 and 20); 0 ss_1v62_m40 (2 and 22), where the pair's test-mode code saturates at 24, K reads 19.25 and the code falls 1 LSB across the boundary | 0 (own row) | make steady-tick, runs started 23:43 on 2026-12-21, amplifier core before its switches were narrowed; ss_1v62_m40 started 16:29 on 2026-12-22 on the present column |
| Drawn core: DRC, LVS, area, slope ratio of the core alone | clean, match, 30,637 um2, 3.90 | 3.85 to 4.01 | 3.84 to 4.16 (own row) | CI run, `signoff/tdc_ta_core.toml` (SIGNOFF PASS) |
| Controller self-check around the model: failures, reset unknowns | 0, 0 | | 0, 0 | CI run |
| Controller through the OpenROAD flow: route violations, setup and hold slack with 5% derate | 0; +0.45 ns slow, +6.55 ns fast; +0.59 ns slow, +0.14 ns fast | | 0; 0 ns; 0 ns | flow run of 21:02 |
| Model against transistors, typical sweep across one coarse boundary | 3 LSB at most over 6 of the 20 points | | 1 LSB | make model POINTS=6, run of 21:42 |
| Model, full range 0.3 to 39.7 ns: LSB, missing codes, INL and DNL after correction (the model's first ring period is not compared with the circuit, see Model) | 10.08 ps, 0, 0.118 LSB, 0.176 LSB | fs_1v62_m40 (crossed) 12.19 ps, 0, 0.113 LSB, 0.188 LSB; ss_1v62_125 and ss_1v62_m40 stop at the Vernier's edge search (see Crossed corners) | INL 2 LSB (stretch) | make model-sweep, run of 21:44 on 2026-12-20; fs_1v62_m40 16:04 on 2026-12-22 |
| Dither step, PWL-driven pair conversions at the converged settings | 2.52 ps | 2.06 ps ff_1v98_m40, 3.23 ps ss_1v62_m40, 3.14 ps ss_1v62_125 | 0.2375 to 0.2625 LSB (own row, read by the column bench) | runs of 14:05 to 14:20 |
| Fine codes per coarse step (test mode, K_k) | 16.25 to 16.75 (K_0 14.25, see below) | ss_1v62_m40: pair 1's codes saturate at 24 in the steady-tick bench's own test mode (K 19.25), while the points' fine codes run from 2 to 22 over one tick (run started 16:29 on 2026-12-22); missed: about 20.6 codes a tick, over 20 | 12 to 20 | column test-mode part, bypass on, started 11:33, on the earlier amplifier |
| Whole column rows: DNL, missing codes, LSB agreement, span linearity, LSB | not measured | not measured; at ss_1v62_m40 the test-mode LSB reads about 7 % high (K 19.25 against about 20.6 codes a tick) | see `signoff/pending` | |

The whole-column rows are not measured in CI: at the converged settings one corner of the column bench costs about 14 CPU-hours, over CI's budget of 200 CPU-minutes (`doc/simulation.rst`). A first run of the column bench at tt_1v80_27 at unconverged settings (bypass on, reltol 1e-3; started 10:51) shows the column converting. Its locating pass over 3.000 to 3.396 ns read fine counts falling by 3 to 4 every 36 ps with the coarse count rising by one at each tick, and its span part read coarse counts 1, 61, 120, 179 and 238 for 0.3, 10.3, 20.1, 29.9 and 39.7 ns (6.015 ticks a ns, tau 166.2 ps), a HIT with the right count for a return 10 ns after a dark count, and no HIT for the dark count alone. Its test mode stopped at the bench's time limit of that run, so the test-mode part was run again alone at the same settings (started 11:33, 3,558 CPU s, 50,217 points). It counted tau = 165.7 ps in the window, read the same-phase code F0 = 4.0 (residue 36.5 ps), pair codes of 20 and 21 and step counts K_1 to K_7 of 16.25 to 16.75, so the test-mode LSB came out 10.22 ps (10.04 ps with K_0 taken like the others). F0 + K stayed at 20.75 or less, no step timed out, and the step counts read back from the record matched the controller's own weights. The first pair conversion read 12 because it came before the comparators had settled after ARM (see the failure note on the first test-mode pair); the controller now raises WIN 20 ns after ARM, which has not been re-run on the whole column. The dither step read 2.18 ps, 0.21 LSB, below the 0.2375 the row asks. These column runs predate the rework of the bias, phase detector and core, and have not been repeated since.

### Drawn core

![Layout of the time-amplifier core](doc/plots/tdc_ta_core_layout.png)

`make core` draws the amplifier core with one Magic script, `layout/tdc_ta_core.tcl`, from the kit's MIM capacitor cell and transistors painted in place. The twelve 100 fF units of C1, C1R and C2 sit in one row in the order C2 C2 C2 C2 C1R C1 C1 C1R C2 C2 C2 C2, which puts all three centroids at the row's centre, with a ring of 30 dummy units whose plates are tied to VSS. Each unit leaves the array through the gap on its left, so every unit carries the same stub. Below the array, the rows from the top are the capacitor and dump switches (12/0.35 um in three fingers), the reset and pedestal switches, the reset-phase logic in a PMOS and an NMOS row of one order, the cascodes and the sources. The four source and cascode fingers of each leg are interdigitated in the order 1 2 3 1 2 3 3 2 1 3 2 1 with a dummy at each end. Right of the spines sit the decoupling of VBP and VBPC and two MIM capacitors on the C2 leg's inner nodes, 5.6 um on X3 and 8.7 um on S3, with their bottom plates on VDD. Once a switch leaves saturation its inner nodes follow its capacitor, and the charge they take costs C1 four times the share it costs C2, so the gain fell with the residue at the hot corners; these two capacitors give C2's leg a similar share, and the narrower switches bring down the gain at small residues, which the hot corners had high (failure note on the gain's fall at the hot corners). The core is 30,637 um2. Its configuration of kind analog (`signoff/tdc_ta_core.toml`) passes DRC, LVS and extraction and catches a C2 unit left off its bus (`tests/faults/core_c2_unit_open.patch`), and every bench of the column configuration now simulates the extracted core. The extracted capacitor nets carry 32, 38 and 137 fF of wiring and fringe (V1, V1R, V2; the core's extraction in the ta_gain runs of 04:43 on 2026-12-22), about 10 fF of it a unit. Under the array sit two 2 um trim units on C1 and C1R (about 9 fF each, for the comparator inputs' state between ST2 and SP2). The three dummy switches on C2 are copies of C2's own switch with the gate held off and both diffusions on V2, so C2 carries four switches' drain and inner-node strips against one on C1, and no dummy holds a voltage across its channel while C2 floats between reset and conversion. The failure notes on the core's layout parasitics, on ta_gain's short reset and on C2's idle leakage tell how the extracted gain came to agree with the slope ratio.

### Model

`model/tdc_column.sv` is a timed real-number model of the column with the column's own ports, so the controller drives it unchanged; `model/README.md` gives its equations. It takes 22 parameters (the tick of each phase, the residue offsets, the amplifier's gain and offset, the Vernier's step and offset, the dither step and a few delays) from a file that the block runs write at the corner. The block runs (`benches/model/`) simulate the ring with its loads, the residue block with the ring and the samplers in normal and test-mode conversions, the amplifier, and the Vernier with its code edges bisected. The `model` bench then converts 20 points of the typical sweep on the model and as many as asked on transistors (whole-column conversions with the controller acting), and codes both with the model's own step counts. The `model_sweep` bench lists every code edge of the model's full range and prints the INL and DNL before and after the step-count correction. The model takes the free-running ring's tick spacing from the first tick after START on. The circuit's first ring period has not been compared with it. The controller's self-check (`tests/ctrl_tb.sv`, the `logic` bench) now runs around the model.

The block runs cost about 17 CPU-minutes a corner and each transistor point about 6, so CI runs neither; `make model CORNER=... POINTS=N` and `make model-sweep CORNER=...` do. Their figures are in the datasheet (`doc/datasheet.rst`). At six of the twenty typical points the transistor column read codes 1 to 3 above the model's, because it moves to the next tick about 20 ps earlier than the model, whose sample point and residue offset come from the coarse rig's block run; the row stays open. Those runs predate the STOP samplers' source precharge and the residue block's present delays, and have not been repeated on them. The block runs found two faults of the residue block that the column bench, being out of CI, had never shown: at ss_1v62_m40 SP1 never rose, because one tick PMOS could not beat the OR node's keeper within the tick pulse, and at some corners the ring froze eight or nine rises after SP1's tick, where the controller assumed fewer than eight, so every coarse count there was one period high. Both are mended (see Crossed corners below). On the present column the block runs were repeated at all ten corners on 2026-12-22 (15:29 and 16:01), with no transistor points; at ss_1v62_125 and ss_1v62_m40 they stop at the Vernier's edge search (model_vernier_edge in `signoff/pending`).

### Controller through the flow

`make flow` (the `flow` bench, `benches/flow.tcl`) runs the kit's stock OpenROAD flow on `tdc_ctrl` at 100 MHz with the slow and fast Liberty (`flow/config.mk`, `flow/constraint.sdc`) and times the final netlist with its extracted parasitics, one corner at a time, with a 5% derate. In the run of 21:02 the route was clean, setup slack was +0.45 ns at the slow corner and +6.55 ns at the fast one, and hold slack +0.59 and +0.14 ns. The code arithmetic needed 27 ns at the slow corner, so CODE and CRS now load four cycles after capture, under a multicycle constraint. The controller came out at 2,307 cells on 22,200 um2. The flow estimates its power at 2.17 mW at typical with one net in ten toggling each cycle: its 195 flip-flops are clocked every cycle with no gating, against the 60 uA that the plan gives it. The `supply` bench adds that estimate, at 1.8 V over the whole slot, to the simulated current of the column and the controller's output buffers, so the supply row is missed (`signoff/pending`, supply_current).

### Crossed corners

`make crossed` runs each block's shortest bench at six corners that the locked four leave out: fast and hot at the lowest supply, slow and cold at the highest supply, each process corner against the opposite passives, and both skewed process corners. The runs are outside CI. The bias figures are from the runs of 14:31 and the comparator's from the runs of 16:16 on 2026-12-20; neither block has changed since. The STOP sampler's are from the runs of 01:09 on 2026-12-22, with its sources precharged (at sf_1v62_m40 its margin fell from 116 to 35 ps with the precharge). The rest are from runs on the present design, started on 2026-12-22: ring and Vernier at 15:23; the residue block from the model's block runs at 15:29, whose coarse rig carries no resistor or MIM capacitor, so the two passives corners read as their transistor twins there; the amplifier on the extracted core from the crossed ta_gain run at ff_1v62_125 at 15:23 (with its 30 mismatch samples) and, at the other five, from that run's deck with each corner's models at 16:02; ta_late and ta_wide at all six at 16:11.

| Corner | Bias settling, current | Ring ticks over a Vernier step | Comparator spread | Sampler decisions after the delayed tick | Residue block: SP1 after STOP, rises before the freeze | Amplifier gain, 10 to 250 ps |
|---|---|---|---|---|---|---|
| ff_1v62_125 | 1.55 us, 35.7 uA (over the 30 uA row) | 15.40 | 44.7 ps | 0 (margin 224 ps) | 1.32 ns, 7 | 3.946 to 4.105 |
| ss_1v98_m40 | 3.09 us, 18.5 uA | 15.10 | 24.0 ps | 0 (154 ps) | 1.37 ns, 7 | 3.880 to 3.953 |
| ss_1v62_m40_rclow | 1.49 us, 22.8 uA | 16.93 | 11.0 ps | 1 (-142 ps, as at ss_1v62_m40) | 2.02 ns, 8 | 4.049 to 4.627 (over 4.16 from 10 to 40 ps) |
| ff_1v98_m40_rchigh | 4.04 us, 18.9 uA | 15.11 | 21.6 ps | 0 (132 ps) | 0.99 ns, 7 | 3.839 to 3.936 (0.001 under at 10 ps) |
| sf_1v62_m40 | 1.99 us, 18.0 uA | 17.69 | 11.0 ps | 0 (35 ps) | 1.88 ns, 7 | 3.950 to 3.988 |
| fs_1v62_m40 | 2.00 us, 19.5 uA | 16.08 | 2.8 ps | 0 (100 ps) | 1.75 ns, 8 | 3.949 to 3.980 |

What failed at the crossings, and what was done:

- The phase detector, with mismatch at ff_1v62_125: 6 of 30 samples gave no conversion, because the UP flag's set pulse, behind the residue block's slower output edge, ended before the flag latch flipped. The set delay's middle inverter now has a 0.5 um channel, and all 30 samples convert (gain_fit 3.850 to 4.056). The rows `ta_edges_st2_mismatch` and `ta_edges_sp2_mismatch` keep the case: CI runs them at typical, and `make crossed` at the crossings.
- The residue block: at ss_1v62_m40, a locked corner, SP1 never rose (the OR node's keeper beat the tick), so the column did not convert there (block runs of 2026-12-20). The keepers are now 0.42/2 um, and SP1 rises at all ten corners. At ss_1v62_m40 (and its rclow twin), ss_1v62_125 and fs_1v62_m40 the ring rises 8 times after SP1's tick before it freezes (7 at the other six corners), which the controller's count, which assumed fewer than 8, read as one ring period high. The controller now takes the freeze to come 4 to 11 rises after the tick; `tests/ctrl.test` runs its bench around the model with the freeze 8 rises after the tick, and the model's sweep at fs_1v62_m40 (16:04) passes its 40 timed checks with no missing code.
- With SP1 rising at ss_1v62_m40, the steady-tick bench ran there (16:29): no code is missing, but the test-mode pair code saturates at 24, so the step count reads short and the code falls by 1 LSB across the boundary (failure note on the Vernier's range at ss_1v62_m40; rows f0_plus_k, step_code_max and transfer_monotonic in `signoff/pending`).
- The amplifier at the passives' corners: the gain at small residues depends on the resistors, not the capacitors. Low resistors raise the bias current, and the reset delay Trd, which follows it, falls to 67 ps against 112 to 147 ps elsewhere, but a scratch run with Trd lengthened to 79 ps moved the gain at 10 ps only from 4.627 to 4.549, and with the bias resistor alone set to its high-corner length it reads 4.005 to 4.029 (the pedestal resistor alone changes nothing), so the excess comes with the larger bias current, by a path not found yet. The misses stand in `signoff/pending` (crossed_amplifier_passives), not mended. ta_late, which runs these corners at 125 C, reads 3.916 to 4.661 with C2 122.6 to 142.0 mV below C1R. It is over 4.16 at 10 ps with low resistors (4.661) and with fs transistors at 1.62 V (4.172, listed as crossed_amplifier_fs_hot); the excess at small residues when hot is the one that the failure note on the hot residue droop leaves unexplained. ta_wide reads 3.852 to 4.042.
- The comparator's delay spread is over the project's 10 ps at five of the six, and the bias current over 30 uA at ff_1v62_125, as listed (crossed_comparator, crossed_bias_current).
- The model's block runs stop at the Vernier's edge search at ss_1v62_m40 and ss_1v62_125: in successive conversions 3 ns apart, the first arbiter reads 1 and then 0 at an interval 0.6 ps longer. Listed (model_vernier_edge).

The counter and the Vernier's monotonicity hold at all six, and the comparator gives one false edge after enable at each, as at the locked corners. At the other crossings of process, supply and temperature the gain reads 3.951 to 4.030 at ss, 1.98 V, 125 C, 3.930 to 3.977 at ff, 1.62 V, -40 C and 3.938 to 4.087 at ff, 1.98 V, 125 C (the same deck, runs of 16:02).

## Using it

The project needs the machine's EDA tools (ngspice 45 with XSPICE and the Icarus bridge, xschem, Icarus Verilog 13, Magic, Netgen, KLayout, and OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`), the SKY130 kit in `$PDK_ROOT/sky130A`, Tcl 8.6 with tcllib, Python 3 with matplotlib for the datasheet's plot scripts, and the sign-off command `signoff`. Only a final line of `SIGNOFF PASS` from `signoff run` counts as signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

The main job, a transfer sweep across one coarse boundary at typical, and the tests:

    make transfer CORNER=tt_1v80_27
    make test

`make testmode CORNER=ss_1v62_125` runs the test mode alone at one corner, and `make column CORNER=...` runs all three parts of the column bench (test mode, sweep and span). These runs take hours at the converged solver settings (see Simulation time). `make near-tick CORNER=...` converts on the whole column with STOP 20 to 0.5 ps before a ring tick, at about two CPU-hours a corner (`JOBS=N` sets the runs at once, and each holds about 1.6 GB). `make steady-tick CORNER=...` converts 10 to 15 ps apart across the first coarse boundary after STOP 10 ns after START, coded with that corner's test-mode step count and offset, and counts the codes never produced there, at about two CPU-hours a corner. `make convergence` compares solver settings with a tight reference, and `make crossed` runs each block's shortest bench at the crossed corners. `make core` draws the time-amplifier core in Magic (`build/layout/tdc_ta_core.gds`). `make flow` takes the controller through the OpenROAD flow. `make model CORNER=... POINTS=N` runs the model's block runs, 20 model points and N transistor points, and `make model-sweep CORNER=...` the model's full-range transfer and INL. `make test` builds every netlist, the controller and the core, runs the unit tests, then `signoff run` on each configuration in `signoff/`.

The schematics of the residue block, the phase detector and the amplifier core are written by scripts in `scripts/` (`residue_schematic.py`, `pd_schematic.py`, `core_schematic.py`), which say so in the schematic; edit the script, then run it from the project root. `scripts/layout_png.py` renders the drawn core as `doc/plots/tdc_ta_core_layout.png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted to `build/spice/` by `make` |
| `layout/` | the Magic script that draws the amplifier core |
| `spice/` | the hand-written levels above them: ring, counter, time amplifier, Vernier, column |
| `rtl/` | the controller, `tdc_ctrl.sv` |
| `model/` | the real-number model of the column and its sweep bench |
| `flow/` | the controller's set-up for the OpenROAD flow |
| `benches/` | ngspice decks, the controller's co-simulation harness, the column rig, the column bench, the convergence run, the model's block runs and benches, and the flow bench |
| `scripts/` | measurement code in Tcl: code arithmetic, transfer analysis and sweep, test-mode and span figures, the controller record reader, the column runs |
| `tests/` | tcltest files, the controller's Icarus self-check and their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations (the column's, and the drawn core's of kind analog), the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the simulation costs and settings, and the notes on design failures |

## Simulation time

ngspice evaluates every device at every time point, and each SKY130 MOSFET brings about five equations, so a time point of the whole column (about 1,729 transistors) costs 50 to 70 ms. The solver settings come from `make convergence` (`doc/simulation.rst`): only trtol 1, reltol 1e-5 and bypass off reproduce the tight reference within 1 ps on the amplifier's intervals and within 0.2 ps on ta_gain's 10 ps step. Measured on this machine at tt_1v80_27:

| Run | Cost | Notes |
|---|---|---|
| one whole-column conversion, converged settings | 6,057 points, 362 CPU s | convergence run, 11:00; plan budget 10 s |
| one whole-column conversion, bypass on, reltol 1e-3 | 1,017 points, 79 CPU s | convergence run, 11:00; misses the reference by 6 ps in and 39 ps out |
| 30 ns of the test-mode window, trtol 1, bypass on | 1,296 points, 65 CPU s (1,915 points at ff_1v98_m40) | PWL-driven window deck |
| column bench span part, bypass on, reltol 1e-3 | 10,219 points, 583 CPU s | column run of 10:51 |
| column bench sweep pass of 12 to 13 conversions, same settings | about 12,000 points, 670 CPU s | column run of 10:51 |
| ta_gain, one corner or sample, five residues after an unmeasured slot, 20 ns of FRST, extracted core | 158 to 297 CPU s with four runs at once, 134.4 CPU-minutes for its 35 runs (91 to 122 CPU s and 62.5 CPU-minutes on the machine of the run on c19f55a) | CI run on 019f540 |
| ta_wide, one slow corner | 122 CPU s (66 to 72 on the machine of the run on c19f55a) | CI run on 019f540 |
| ta_late, one point at 125 C, four conversions over 3 us, extracted core | 61 to 65 CPU s (33 to 44 on the machine of the run on c19f55a) | CI run on 019f540 |
| ring_vernier, one corner | 157 to 189 CPU s | CI run of 17:06 |
| supply, one 3 us run | 593 CPU s | CI run of 17:06 |
| near_tick, one corner: a free-running run, four rounds of eight short runs and six conversions | 5,078 CPU s at tt_1v80_27, 5,662 at ff_1v98_m40 and 3,618 at ss_1v62_125 with eight to thirteen runs sharing eight cores; about 1.6 GB a run | near-tick runs started 00:16 and 01:00 on 2026-12-22 |
| steady_tick, one corner: a free-running run, about fifteen conversions near 10 ns and two test-mode runs of five slots | 8,406 CPU s at tt_1v80_27, 7,488 at ss_1v62_125 and 9,915 at ff_1v98_m40 with about thirteen runs sharing eight cores | steady-tick runs started 23:43 on 2026-12-21 |
| sampler, one corner: 201 crossings and the phase delay | 58 to 66 CPU s | CI run |
| flow, the OpenROAD flow on the controller, one thread | 1,160 to 1,700 CPU s | flow runs of 19:16 to 21:02 |
| the model's block runs, one corner | 834 to 1,054 CPU s | model runs of 20:56 to 21:44 |
| whole CI on a clean clone, 8 cores, at most four simulations at once | 23.8 minutes wall, 78.9 CPU-minutes (user 78.2, system 0.7), with nothing else on the machine; about 40 minutes wall at two cores counted from the CPU time. ta_gain's 35 runs took 51.5 CPU-minutes, 75 to 102 CPU s a run, about 2.5 times less CPU than on the machine of the run on ec1735a | CI run on da7b770, started 13:04 on 2026-12-23, documents and the row-table generator only, the same row figures as the run on ec1735a |
| the same on 95bba01 | 23.6 minutes wall, 75.6 CPU-minutes (user 74.9, system 0.7), with nothing else on the machine; ta_gain's 35 runs 49.7 CPU-minutes | CI run on 95bba01, started 12:33 on 2026-12-23 |
| the same on ec1735a | 56.4 minutes wall, 199.1 CPU-minutes (user 198.1, system 0.9), with nothing else on the machine; about 100 minutes wall at two cores counted from the CPU time. That is 0.9 CPU-minutes inside the budget of 200: ta_gain's 35 runs took 148.7 CPU-minutes, 163 to 311 CPU s a run, on that run's machine, which ran the amplifier benches about twice as slowly as the machine of the run on c19f55a (see below) | CI run on ec1735a, started 18:25 on 2026-12-22, the same figures as the run on 019f540 |
| the same on 019f540 | 53.5 minutes wall, 185.8 CPU-minutes (user 185.0, system 0.8), with nothing else on the machine but two single-thread scratch runs for three minutes near its end; about 93 minutes wall at two cores counted from the CPU time. The amplifier benches took twice the CPU of the run on c19f55a for the same decks: the tt_1v80_27 deck of this run with the earlier phase detector took 199 CPU s against 193 s with the present one, side by side (started 17:58), so the rise was that run's machine | CI run on 019f540, started 17:10 on 2026-12-22 |
| the same on c19f55a | 27.7 minutes wall, 95.4 CPU-minutes (user 94.6, system 0.8), with nothing else on the machine | CI run on c19f55a, started 05:29 on 2026-12-22, ta_wide and ta_late on pin intervals |
| the same on 1c4c381 | 27.5 minutes wall, 94.9 CPU-minutes (user 94.1, system 0.8), with one other simulation on the machine for its first two minutes | CI run on 1c4c381, started 04:55 on 2026-12-22, on the amplifier core with 12 um switches and C2's inner-node load |
| the same on 9aa348c | 26.3 minutes wall, 89.6 CPU-minutes (user 88.9, system 0.7), with nothing else on the machine | CI run on 9aa348c, started 02:14 on 2026-12-22, the same row table as the run on 1f13a72 |
| the same on 1f13a72 | 23.8 minutes wall, 79.5 CPU-minutes (user 78.8, system 0.7), with nothing else on the machine; ta_gain's run at tt_1v80_27 took 87 CPU s for the same figures as the earlier runs' 224 to 287, so the benches ran about three times faster here than on the machine of those runs | CI run on 1f13a72, started 01:43 on 2026-12-22 |
| whole CI on a clean clone, 8 cores, at most four simulations at once | 40.0 minutes wall, 140.0 CPU-minutes (user 138.9, system 1.0), with nothing else on the machine | CI run on 73fe125, started 18:18 on 2026-12-21, the same benches and figures as the run on 7448fc3 |
| the same on 7448fc3 | 36.2 minutes wall, 123.0 CPU-minutes (user 122.0, system 0.9), with nothing else on the machine | CI run on 7448fc3, started 17:36 on 2026-12-21 |
| the same on 69dc2d0 | 42.6 minutes wall, 148.1 CPU-minutes (user 147.1, system 1.0), with nothing else on the machine | CI run on 69dc2d0, started 16:00 on 2026-12-21, the same figures as the run on 469f442 |
| the same on 469f442 | 50.9 minutes wall, 172.9 CPU-minutes (user 171.7, system 1.1), with the near-tick run at ss_1v62_125 (six runs at nice 19) sharing the machine for its first 23 minutes | CI run on 469f442, started 15:07 on 2026-12-21 |
| the same before the sampler bench and its fault, with nothing else on the machine | 35.6 minutes wall, 126.4 CPU-minutes (user 125.5, system 0.9) | CI run on df293a9, started 11:06 on 2026-12-21 |
| the same, before the amplifier benches shared one rig file | 37.9 minutes wall, 129.4 CPU-minutes (user 128.4, system 1.0) | CI run on 550a883, started 10:21 on 2026-12-21 |
| the same one commit earlier in code | 39.3 minutes wall, 140.9 CPU-minutes (user 139.9, system 1.0) | CI run on 95ceca3, started 09:33 on 2026-12-21 |
| the same before the dummy-switch fix and ta_late | 57.9 minutes wall, 197.1 CPU-minutes (user 196.2, system 0.9) | CI run on ef835b1, started 22:38 |
| the same with eight at once | 41.5 minutes wall, 209.2 CPU-minutes (user 208.1, system 1.1), over the budget | CI run on 5d4ce91, started 21:55 |
| the same before this stop's amplifier bench, model and flow | 26.1 minutes wall, 174.7 CPU-minutes (user 173.9, system 0.8) | CI run on fb53455, started 18:07 |
| the same, before the layout script's refactor | 25.2 minutes wall, 166.8 CPU-minutes (user 166.07, system 0.72) | CI run on 37f200e, started 17:37 |
| the same, one commit earlier in code | 28.2 minutes wall, 183.7 CPU-minutes (user 182.95, system 0.79) | CI run on 74008b8, started 17:06, with another run sharing the machine for its first minutes |
| the same with six ta_gain residues | 31.7 minutes wall, 201.1 CPU-minutes (user 200.3, system 0.8) | CI run on 7f9c408, started 16:33, with other runs sharing the machine; it failed on the supply bench's time reversal and on a pending entry, both mended |
| the same before the corner rework | 20.9 minutes wall, 151 CPU-minutes | CI run on cbbb9ec, started 13:02 |

At the converged settings the column bench would cost about 14 CPU-hours a corner, so CI runs it at no corner and its rows stand open; `make column CORNER=...` runs it.
