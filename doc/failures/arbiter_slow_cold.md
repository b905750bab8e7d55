# The Vernier arbiter resolves slowly at ss_1v62_m40

**Seen in** a three-stage Vernier test with the 13-transistor arbiter. At tt_1v80_27 intervals 0.5 ps either side of the threshold are decided correctly in 233 to 292 ps (CLK at mid-rail to Q and QB half a supply apart). At ss_1v62_m40 the same 0.5 ps is decided correctly but takes 2.2 to 3.2 ns.

**Cause.** Near the threshold the latch has only begun to regenerate when DB falls, one stage after D rises. From then on only the D side has a path to ground, and at the slow cold corner the partly discharged nodes take nanoseconds to settle.

**Fix.** The tail bypass added for the STOP samplers (failure note on the sampler that hung at mid-level) keeps a path from the DB side to the tail after DB falls. The ring_vernier codes stay correct at every locked corner in CI, but the decision time at ss_1v62_m40 has not been measured again.
