# The supply bench stopped on a time reversal in the co-simulation

**Seen in** the supply bench at tt_1v80_27 (`signoff sim ... supply`, 14:32 on 2026-12-20) after the bias rework. ngspice printed "XSPICE time is behind vtime" and "time reversal (7.5e-08->7.488730133e-08) in Icarus Shim VPI", and signoff voided the run, although it went on to 3.06 us and read 166 uA.

**Cause.** At 75 ns a controller event had been handed to Icarus, and the analog step that followed was rejected and retried from an earlier time. d_cosim cannot take Icarus back in time. The bench ran with bypass on, and the new bias's large gate capacitors made that step fail where the old bias did not.

**Fix.** The bench runs with bypass off, as the timing benches do, and with a largest step of 1 ns. Bypass off alone cured the first case (168.4 uA, 525 CPU s), but after the phase detector and core rework the reversal came back at 75 ns and 1.075 us with bypass off (16:24). A largest step of 1 ns then ran through with no reversal and read 169.95 uA, and Gear integration at 2 ns read 169.76 uA, so the figure does not hang on the choice (runs of 16:40). Slower control edges (200 ps from the bridges) did not help.
