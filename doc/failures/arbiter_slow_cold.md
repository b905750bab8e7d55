# The Vernier arbiter resolves slowly at ss_1v62_m40

**Seen in** a three-stage Vernier test with the 13-transistor arbiter. At tt_1v80_27 intervals 0.5 ps either side of the threshold are decided correctly in 233 to 292 ps (CLK at mid-rail to Q and QB half a supply apart). At ss_1v62_m40 the same 0.5 ps is decided correctly but takes 2.2 to 3.2 ns.

**Cause.** Near the threshold the latch has only begun to regenerate when DB falls, one stage after D rises. From then on only the D side has a path to ground, and at the slow cold corner the partly discharged nodes take nanoseconds to settle.

**Fix.** Not fixed yet. The codes are read long after DONE, so the ring_vernier codes stay correct, but the decision does not finish within one stage delay at ss_1v62_m40. Candidates are a DB taken two stages on, so that both paths stay open longer, or a stronger latch pair, checked against the step tracking.
