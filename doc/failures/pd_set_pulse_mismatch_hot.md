# The phase detector's UP flag missed its set pulse under mismatch at ff, 1.62 V, 125 C

**Seen in** the crossed ta_gain run at ff_1v62_125 with mismatch (03:13 on 2026-12-22, and again on the present core at 04:43): samples 3, 5, 12, 18, 23 and 30 of 30 gave no conversion once ST1 and SP1 came through the residue block's output inverters. In sample 3 DN rose and stayed high until FRST, and UP never rose. The same sample converts with ST1 and SP1 from kit buffers (scratch run of 03:22). At typical all 30 samples convert, and the mismatch rows run only there, so CI does not see it.

**Cause.** Each flag is set by a pulse from a NAND of the input and its own three-inverter delay. With the inverter's slower edge (about 60 ps from 15 to 90% against about 40 ps from the buffer), the pulse on the UP side of sample 3 peaked at 1.04 V and stayed above 0.8 V for about 50 ps, and the flag's NOR latch did not flip before it ended. The DN side of the same sample set, so the reset delay never started.

**Fix.** None yet. It stands in `signoff/pending` as crossed_amplifier_mismatch. A longer set pulse (a fourth inverter in the delay) or a latch that needs less drive are the candidates. Neither has been tried.
