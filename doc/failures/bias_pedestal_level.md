# A half-width mirror moved the pedestal level at ss_1v62_m40

**Seen in** a plain ngspice operating point of the buffered pedestal: with its reference branch fed by a W 0.52 um mirror and R2 doubled, VPED came out at 61 mV at ss_1v62_m40 against 73 mV before, and 107 mV at tt_1v80_27 against 100 mV.

**Cause.** The W 0.52 um device carried 0.46 of the current of a W 1.04 um unit at ss_1v62_m40 instead of 0.5, because the narrow-width threshold shift grows at the slow cold corner. An L 2 um unit in its place was no better.

**Fix.** Every PMOS mirror in the bias is a whole W 1.04 um, L 1 um unit. The beta core runs at half its old current (R1 of 66 um), so the pedestal reference takes one unit through R2 of 78 um, and VPED sits within 8 mV of its old level at every corner.
