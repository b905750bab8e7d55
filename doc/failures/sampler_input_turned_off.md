# A STOP sampler hung at mid-level when STOP came just before a tick

**Seen in** whole-column conversions at tt_1v80_27 with STOP a few ps before a tick, where ST1 to SP1 stopped shrinking about 10 ps before the tick and then grew, so the code fell by up to six LSB as the interval grew. Single conversions on the near-tick rig (runs of 12:20 to 12:45 on 2026-12-21) showed the cause. With STOP 2 to 4 ps before the boundary between coarse counts 15 and 16, the sampler of PH7 had raised SMPB7 only to 0.6 V 300 ps after STOPS and to 1.4 V after 700 ps. The gate of PH7 saw that level when the delayed tick arrived, so its output fell slowly and SP1 came about 10 ps late, and about 30 ps late with STOP 0 to 2 ps before the boundary.

**Cause.** Each sampler compares a phase with its complement, and near a tick the two cross while the latch integrates. The latch leans one way while DB is still high, and then the ring moves on, DB falls and its input device turns off. The latch half that was winning then has no path to the tail, so its output node floats near the output inverter's threshold (0.82 V with STOP 0 to 2 ps before the boundary), and the other half is pulled up only by a PMOS that is barely on. Neither half regenerates, and the output creeps for hundreds of ps. The phase delay of about 520 ps covers a latch that regenerates, not one that has stopped.

**Fix.** Each arbiter now has two always-on nfets (0.42/0.15 um) from the latch's sources to the tail, so both halves keep a path however the inputs move. They conduct only while CLK is high and add no load to CLK or to the ring. In the same runs, with STOP up to 8 ps before the boundary, the sampler of PH7 decided 218 to 318 ps after STOPS, against 668 ps for the delayed tick, and ST1 to SP1 shrank by 1.0 ps for every 1 ps of STOP up to the boundary. The arbiter is also the Vernier's, where the slow line's complement falls one stage after the fast edge clocks it (failure note on the slow cold arbiter). Its step at tt_1v80_27 moved from 40.38 to 39.62 ps (ring_vernier at 12:46).

The sampler bench now sweeps the crossing over 400 ps in 2 ps steps against the residue block's phase delay at every corner, and the planted fault that holds the bypass off fails it with 4 late decisions at tt_1v80_27. With the bypass none is late at tt_1v80_27, ss_1v62_125 and ff_1v98_m40, and one is at ss_1v62_m40, where the latch slows more than the phase delay's inverters (runs of 13:27 on 2026-12-21; signoff/pending).
