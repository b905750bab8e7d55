# C2 carried more load than four times C1 at the ramp's own state

**Seen in** ta_gain at tt_1v80_27 and ff_1v98_m40 before the trim: the gain read 4.10 to 4.23 at typical and 4.09 to 4.20 at ff_1v98_m40, all residues high by about 3.7%.

**Cause.** Between ST2 and SP2 the comparator input on C2 conducts and the one on C1 does not, and the dummies on C2 copy a comparator input in its off state. With the other parasitics, C2 carried about 36 fF more than four times the load of C1 while it ramped, which is 9 fF referred to C1.

**Fix.** A 2 x 2 um MIM capacitor (9 fF) is placed on C1 and on C1R, so the offset at zero residue does not move. The gain then reads 3.93 to 4.06 at typical and 3.91 to 3.99 at ss_1v62_m40. The trim is a MIM unit, so it tracks the capacitors and not the gate capacitance it corrects.
