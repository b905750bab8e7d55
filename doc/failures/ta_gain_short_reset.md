# ta_gain reset the core for 1.5 ns, too short for its pedestal phase

**Seen in** ta_gain on the extracted core at tt_1v80_27 (scratch copies of the bench, 19:10 to 20:05 on 2026-12-20). The gain rose from 3.60 at 10 ps to 3.83 at 250 ps when each residue was taken against the zero-residue slot just before it, the first zero-residue slot read 3.2 ps lower than the other four (which agreed within 0.02 ps), and so the zero drift read 3.2 ps.

**Cause.** The bench held FRST for 1.5 ns a slot, while the core's reset-phase chain, with its extracted wiring, takes more than 1.6 ns at typical and 2.6 ns at ss_1v62_m40 (where the ground phase alone lasts 1.8 ns) before the pedestal phase starts. The ground phase therefore lasted the whole of FRST, and the pedestal phase never came. Only the first slot, which starts from the operating point, had C1 and C1R at VPED. Every later conversion started from about -13 mV, so its ST2 crossing came only 510 ps after the C2 ramp began, while the comparator chain was still settling into its ramp response. The SP2 comparator crosses 4r later, and its delay changed over the first few hundred picoseconds of the ramp, so the gain bent at small residues. With ideal comparators in place of the cells, or with the SP2 comparator alone ideal, the gains came out flat within 0.1. Ideal VBP, VBPC or VPED, an ideal copy of VBN for each comparator, buffered comparator inputs on V2, and removing the extracted couplings of the capacitor nets changed nothing of note.

**Fix.** ta_gain and ta_wide now hold FRST for 20 ns, the two clock cycles the controller gives it, start ST1 3 ns after FRST falls, and convert one unmeasured slot first, because the slot that starts from the operating point still read 0.5 to 2 ps apart from the rest. The column always resets for at least two clock cycles, so it never met the short reset. With the pedestal phase working, the extracted gains at 10 to 250 ps came out 3.80 to 4.03 and the zero drift 0.01 to 0.13 ps over the four corners (`signoff sim ... ta_gain --samples 0`, 20:18). The gain still sat 2% under four at tt_1v80_27 and ff_1v98_m40, so the core now carries a 3 um by 3 um trim capacitor on C2 (about 20 fF). A smaller trim on C1 and C1R would have done the same, but the kit's MIM generator does not go below 2 um. ta_gain then read 3.943 to 3.964 at tt_1v80_27, 3.942 to 4.105 at ss_1v62_125, 3.993 to 4.018 at ss_1v62_m40 and 3.885 to 3.975 at ff_1v98_m40, with drifts of 0.1 ps at most and ta_wide 3.887 to 3.987 (20:34). The comparator's dependence on the time since its input began to ramp remains, and shows in the comparator bench's spread.
