# The same-phase conversion loaded the tick select

**Seen in** test-mode pair and same-phase conversions driven by PWL sources at tt_1v80_27: the pair's residue minus the same-phase residue read 187 ps against a tick spacing of 165 ps, so the step count would have come out 2 LSB high.

**Cause.** With TM_SAME the STOP side takes its edge from the tick select's output through a transmission gate. The STOP side's gates, whose state changes as the injection is enabled, then hung on the node that times the tick, so that node switched 14 ps faster in the same-phase conversion than in a pair conversion. A second effect was the long-channel delay stage: its slow output was kicked by the enable edge arriving at the gate it drives.

**Fix.** Each select output drives two inverters, one for the STOP side and one for the tick side, so neither side loads the other whatever TM_SAME is. Every delay chain ends in two small inverters, so the gates see a sharp edge, and the delayed edge sits at the bottom of its NAND3. The error came down to 2 ps at tt_1v80_27 and 0 ps at ss_1v62_m40.
