# potter-tdc

potter-tdc is one column of a two-step time-to-digital converter for a SPAD time-of-flight sensor, in SKY130 at 1.62 to 1.98 V and -40 to 125 C. It resolves 10 ps over a 40 ns span. START releases a gated four-stage ring oscillator whose eight phases and five-bit counter give the coarse count, in ticks of tau = T/8 (about 160 ps at typical). The residue between STOP and the next tick is widened by a phase detector with a fixed reset delay and amplified four times by a charge-ratio time amplifier: matched PMOS cascode sources charge C1 (200 fF) and then hold it, while C2 = 4·C1 keeps charging, and a comparator marks where C2 crosses C1's level, so the gain is set by a capacitor ratio. A 24-stage Vernier of 40 ps steps digitises the amplified interval. A test mode lets a tester derive each die's LSB and offset with no picosecond equipment, and the controller uses its step counts to correct every code.

```
 START ─┬─ tdc_ring (4 stages, 8 phases PH) ── tdc_counter (5-bit ripple) ── CNT, MSB
        │        │ PH                       ▲ freeze (RUN)
 STOP ──┴─ tdc_residue ── ST1, SP1 ── tdc_ta (pd, core, 2 comparators) ── ST2, SP2 ── tdc_vernier (24) ── VT, DONE
        8 x tdc_arbiter (SMP)                ▲ VBP VBPC VBN VPED
                                          tdc_bias
 CLK, MODE ── tdc_ctrl (SystemVerilog): ARM, FRST, test-mode selects, WIN, wrap counter, code
```

## Results

Every figure below is from the schematic (no layout is drawn yet), with fixed seeds, made by `signoff run` in CI on this machine: the runs of 2026-12-19 22:55 (first run, with longer limits) and of 2026-12-20 00:06 (the present configuration). Rows that are not met stand in `signoff/pending` with their figures.

| Figure | Typical (tt_1v80_27) | Other corners | Limit | Run |
|---|---|---|---|---|
| Time-amplifier gain, residues 10 to 250 ps | 4.02 to 4.14, met | 4.03 to 4.19 at ff_1v98_m40 (4.19 at 10 ps); void at both ss corners | 3.84 to 4.16 | ta_gain, 22:55 and 00:06 |
| Gain spread, 30 mismatch samples | 1.86% | | 1% | ta_gain, 22:55 |
| C1 over C2 ramp slope | 3.93 | 3.76 at ss_1v62_125, 3.95 elsewhere | 3.84 to 4.16 (own row) | ta_gain, 22:55 |
| Comparator delay spread, 0.05 to 0.65 V | 2.4 ps | 1.8 ps ff, 11.9 ps ss_1v62_125, 17.9 ps ss_1v62_m40 | 10 ps (own row) | comparator, 22:55 |
| Average supply current, 1 MS/s, 20 ns | 183 uA, column and the controller's output buffers | | 300 uA | supply, 22:55 |
| Bias settling after a 1 us supply ramp | 0.43 us | 0.29 to 0.62 us | 5 us | bias_startup, CI run of 00:31 |
| Fine codes per coarse step, test mode | not measured: time-out | | 12 to 20 | testmode |
| DNL, missing codes, test-mode LSB agreement | not measured: time-out | | 0.9 LSB, 0, 10% | transfer |
| LSB and linearity over the span | not measured: time-out | | 9 to 11 ps, 3 LSB | span |

One normal conversion through the controller at typical (a private run of the column rig, 2026-12-19 22:50): STOP is sampled, the residue offset a is about 26 ps, a 101 ps residue comes out of the amplifier as 460 ps and reads as fine code 11, and DONE follows STOP by 8.5 ns. The ring ticks inside the column are 140 to 187 ps apart (mean about 161 ps), and the uneven spacing is what the per-phase weights of test mode correct.

## Using it

The project needs the machine's EDA tools (ngspice 45 with XSPICE and the Icarus bridge, xschem, Icarus Verilog 13), the SKY130 kit in `$PDK_ROOT/sky130A`, Tcl 8.6 with tcllib, and the sign-off command `signoff`. Only a final line of `SIGNOFF PASS` from `signoff run` counts as signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

The main job, a transfer sweep across one coarse boundary at typical, and the tests:

    make transfer CORNER=tt_1v80_27
    make test

`make testmode CORNER=ss_1v62_125` runs the test mode alone at one corner. `make test` builds every netlist and the controller, runs the unit tests and the controller's self-check, then `signoff run` on each configuration in `signoff/`. `make core` and `make model-sweep` stop with a message until the drawn core and the model exist.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted to `build/spice/` by `make` |
| `spice/` | the hand-written levels above them: ring, counter, time amplifier, Vernier, column |
| `rtl/` | the controller, `tdc_ctrl.sv` |
| `benches/` | ngspice decks, the controller's co-simulation harness, the column rig and the transfer driver |
| `scripts/` | measurement code in Tcl: code arithmetic, transfer analysis, test-mode and span figures, the controller record reader |
| `tests/` | tcltest files, the controller's Icarus self-check and their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |

## Simulation time

ngspice evaluates every device at every time point, and the column has about 2,300 transistors, so a time point costs 60 to 80 ms and a point of activity needs steps of about 20 ps to keep picosecond accuracy. Measured on this machine:

| Run | Time | Notes |
|---|---|---|
| one normal conversion, 220 ns with the controller | 120 s, 1,891 time points | typical, run alone |
| testmode, 36 pair conversions and the 400 ns window | more than 60 minutes at every corner | 22:55 run, eight runs sharing eight cores, stopped at its limit |
| ta_gain, twelve residues | about 2 minutes a corner or sample | |
| supply, three 1 us slots | 12 minutes | |
| whole CI | 24 minutes | CI run of 2026-12-20 00:31, eight cores; the whole-column benches stop at their limits |

The transfer sweep is a coarse pass of twelve points over 300 ps, then every code edge bisected to 0.5 ps in at most three rounds. After test mode that is about 60 conversions of about a minute each. Neither it nor test mode fits in CI, so their rows are open.
