# The test-mode dither step does not track the LSB over the corners

**Seen in** PWL-driven pair conversions on the whole column at the converged settings (dither settings 0 and 3, runs of 14:05 to 14:20 on 2026-12-20). The step read 2.52, 2.06, 3.23 and 3.14 ps at tt_1v80_27, ff_1v98_m40, ss_1v62_m40 and ss_1v62_125, which is 0.253, 0.269, 0.241 and 0.223 of the LSB estimated as the Vernier step over the amplifier's gain. The row asks for 0.2375 to 0.2625 at every corner. The column's own test mode at unconverged settings had read 2.18 ps at tt_1v80_27, so bypass also hid part of the step.

**Cause.** The step is the channel of switched nfets on the STOP line, whose gates sit at VDD. On a rising STOP edge the channel turns off as the line nears VDD minus a threshold, so the load it adds depends on supply and threshold, while the LSB follows the Vernier's gate-loaded inverters. A trial with the channels on the inverted STOP node (a falling edge, so the channel stays on) gave 5.27 and 3.73 ps, 0.131 and 0.120 of the Vernier step at tt_1v80_27 and ff_1v98_m40, which tracks no better.

**Fix.** Not fixed. The dither needs a load of the Vernier's own kind, an inverter gate switched in and out, and a measurement of it at every corner, which only the column bench makes today.
