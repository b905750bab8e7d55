# The set path was slower than the reset path

**Seen in** a scratch ta_gain run at tt_1v80_27 with the first balanced phase detector: V1R rose only 20 mV above the pedestal and the gain read 2.5.

**Cause.** The flags reached the switch gates through five inverters tapered from 0.84/0.42 um, and the last two drove about 50 fF each with a 1.68 um NMOS. The set path took 315 ps, longer than the reset path, so ENDED arrived before UP and DN had risen.

**Fix.** The chains are tapered at a fan-out of about 3 to 4, ending in 8/4 um inverters, and their length is counted against the reset path (see the note on Trd).
