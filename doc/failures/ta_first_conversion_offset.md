# The first conversion after idle reads a different zero-residue offset

**Seen in** ta_gain: the zero-residue output of the first slot differs from the later zero slots by 0.45 ps at tt_1v80_27 and 0.9 ps at ss_1v62_m40, while the zero slots that follow other residues agree within 0.1 ps. The drift row (0.5 ps) reads 0.55 ps and 0.9 ps.

**Cause.** Each conversion takes about 50 fC from VPED (C1 and C1R with their loads, about 500 fF, from ground to the pedestal), which dips the 2 pF pedestal node by about 25 mV. VPED recovers with a time constant near 45 ns, so in the 8 ns slots of the bench it settles tens of millivolts below its idle level, and only the first conversion sees the idle pedestal. The charge no longer depends on the residue, because C1 and C1R are grounded before they go to VPED.

**Fix.** Open in the bias block: with 2 pF on VPED, an output resistance of 4.5 kOhm or less (time constant 9 ns) brings VPED back within 0.1 mV 50 ns after FRST.
