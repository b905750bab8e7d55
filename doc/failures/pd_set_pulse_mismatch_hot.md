# The phase detector's UP flag missed its set pulse under mismatch at ff, 1.62 V, 125 C

**Seen in** the crossed ta_gain run at ff_1v62_125 with mismatch (03:13 on 2026-12-22, and again on the present core at 04:43): samples 3, 5, 12, 18, 23 and 30 of 30 gave no conversion once ST1 and SP1 came through the residue block's output inverters. In sample 3 DN rose and stayed high until FRST, and UP never rose. The same sample converts with ST1 and SP1 from kit buffers (scratch run of 03:22). At typical all 30 samples convert, and the mismatch rows run only there, so CI does not see it.

**Cause.** Each flag is set by a pulse from a NAND of the input and its own three-inverter delay. With the inverter's slower edge (about 60 ps from 15 to 90% against about 40 ps from the buffer), the pulse on the UP side of sample 3 peaked at 1.04 V and stayed above 0.8 V for about 50 ps, and the flag's NOR latch did not flip before it ended. The DN side of the same sample set, so the reset delay never started.

**Fix.** The middle inverter of each set delay (U2 and D2 in `tdc_pd`) now has a 0.5 um channel in place of 0.15 um, so the delay, and with it the set pulse, is longer than the latch needs at every corner. The device count and order are unchanged, so the fixed-seed draws fall on the same devices. In the crossed ta_gain run at ff_1v62_125 with mismatch (started 15:23 on 2026-12-22) all 30 samples convert, with one ST2 and one SP2 edge each, and gain_fit reads 3.850 to 4.056. Short runs of the first conversion of that run's decks (16:13) show the set pulses reaching the rail (1.67 V) and staying above 0.8 V for 264 ps at nominal, and for 244 ps on UP and 270 ps on DN in sample 3. The nominal gain there moved from 3.944 to 4.103 to 3.946 to 4.105.
