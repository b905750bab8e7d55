# Trd was mostly gate delay

**Seen in** ta_gain with the earlier candidate: DN lasted 121 to 127 ps at tt_1v80_27 and 176 to 183 ps at ss_1v62_m40. In a trial with the starved stage behind a two-gate AND and three inverters, it was 186 ps at typical and 245 ps at ss_1v62_m40.

**Cause.** DN's width is the reset path (AND, starved stage, ENDED buffers, switch gate) minus the set path (flag to switch gate). Every gate the reset path has more than the set path adds about 38 ps at typical and 55 ps at ss_1v62_m40, and sky130 gates slow down more from typical to the slow cold corner than the bias current does (the source current falls from 175 uA to 109 uA).

**Fix.** The set path to the dump switch is six inverters and the reset path five gates besides the starved stage, so DN lasts the starved stage less about one gate. The starved stage charges SLOW from a PMOS mirror of VBP, with the switch on the supply side so that no charge is shared into SLOW at turn-on. Trd now reads 119 ps at typical and 144 ps at ss_1v62_m40 in the phase-detector scratch run.
