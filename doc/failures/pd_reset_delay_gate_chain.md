# The phase detector's reset delay was set by gate delays

**Seen in** ta_gain at tt_1v80_27 (reltol 1e-4, trtol 1, bypass off): DN lasted 222 ps, and 330 ps at ss_1v62_m40, against the budget of 80 to 150 ps at every corner.

**Cause.** Trd was the sum of the flag latch, the reset gate and the switch drivers, so it followed gate delay, which grows by about 2.2 times from typical to the slow cold corner.

**Fix (tried, not in the product).** In a candidate phase detector and core that was not merged, because it pushed the typical gain at 20 to 40 ps over 4.16: Both flags now feed one stage whose pull-down is a 16:1 mirror of the VBN diode, with a regenerative device once its detector starts to switch. DN now lasts 121 to 129 ps at typical and 176 to 183 ps at ss_1v62_m40 in the bench, so the slow cold corner is still 30 ps over. About two thirds of Trd is still gate delay after the starved stage, and the bias current rises with temperature while gates slow down, so a larger share for the starved stage alone does not close the spread.
