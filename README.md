# potter-tdc

potter-tdc is one column of a two-step time-to-digital converter for a SPAD time-of-flight sensor, in SKY130 at 1.62 to 1.98 V and -40 to 125 C. It resolves 10 ps over a 40 ns span. START releases a gated four-stage ring oscillator whose eight phases and five-bit counter give the coarse count, in ticks of tau = T/8 (about 166 ps at typical). The residue between STOP and the next tick is widened by a phase detector with a fixed reset delay and amplified four times by a charge-ratio time amplifier: matched PMOS cascode sources charge C1 (200 fF) and then hold it, while C2 = 4·C1 keeps charging, and a comparator marks where C2 crosses C1's level, so the gain is set by a capacitor ratio. A 24-stage Vernier of 40 ps steps digitises the amplified interval. A test mode lets a tester derive each die's LSB and offset with no picosecond equipment, and the controller uses its step counts to correct every code.

```
 START ─┬─ tdc_ring (4 stages, 8 phases PH) ── tdc_counter (5-bit ripple) ── CNT, MSB
        │        │ PH                       ▲ freeze (RUN)
 STOP ──┴─ tdc_residue ── ST1, SP1 ── tdc_ta (pd, core, 2 comparators) ── ST2, SP2 ── tdc_vernier (24) ── VT, DONE
        8 x tdc_arbiter (SMP)                ▲ VBP VBPC VBN VPED
                                          tdc_bias
 CLK, MODE ── tdc_ctrl (SystemVerilog): ARM, FRST, test-mode selects, WIN, wrap counter, code
```

The residue block samples the ring at STOP with eight StrongARM samplers, delays every phase by about 520 ps so that the samplers have decided before the tick arrives, and passes the first tick after STOP as SP1. ST1 takes the same path from the STOP line, so the residue is the time from STOP to that tick plus an offset a of about 30 ps. In test mode the STOP comes from phase k through a transmission-gate select, and the tick from phase k+1 through a second select and copies of the STOP latch, so a pair conversion measures a + tau_k and the same-phase conversion measures a.

## Results

Every figure is from the schematic (no layout is drawn yet) with fixed seeds. The rows that are not met stand in `signoff/pending` with their figures and reasons.

RESULTS_TABLE

## Using it

The project needs the machine's EDA tools (ngspice 45 with XSPICE and the Icarus bridge, xschem, Icarus Verilog 13), the SKY130 kit in `$PDK_ROOT/sky130A`, Tcl 8.6 with tcllib, and the sign-off command `signoff`. Only a final line of `SIGNOFF PASS` from `signoff run` counts as signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

The main job, a transfer sweep across one coarse boundary at typical, and the tests:

    make transfer CORNER=tt_1v80_27
    make test

`make testmode CORNER=ss_1v62_125` runs the test mode alone at one corner, and `make column CORNER=...` runs all three parts of the column bench (test mode, sweep and span). These runs take hours at the converged solver settings (see Simulation time). `make convergence` compares solver settings with a tight reference. `make test` builds every netlist and the controller, runs the unit tests, then `signoff run` on each configuration in `signoff/`. `make core` and `make model-sweep` stop with a message until the drawn core and the model exist.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted to `build/spice/` by `make` |
| `spice/` | the hand-written levels above them: ring, counter, time amplifier, Vernier, column |
| `rtl/` | the controller, `tdc_ctrl.sv` |
| `benches/` | ngspice decks, the controller's co-simulation harness, the column rig, the column bench and the convergence run |
| `scripts/` | measurement code in Tcl: code arithmetic, transfer analysis and sweep, test-mode and span figures, the controller record reader, the column runs |
| `tests/` | tcltest files, the controller's Icarus self-check and their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the simulation costs and settings, and the notes on design failures |

## Simulation time

SIMULATION_TABLE
