# The STOP samplers decide well after their clock

**Seen in** normal conversions driven by PWL sources at tt_1v80_27 with the 13-transistor StrongARM samplers: a phase that rose 114 ps after STOPS was still read as high, and one that rose 179 ps after it was read as low.

**Cause.** The latch regenerates slowly, and a phase that crosses its complement during the first part of the evaluation still decides it. The effective sampling instant is therefore about 150 ps after STOPS at typical, not at STOPS.

**Fix.** None in the samplers for the late instant itself. The tick that the residue block selects and the phase that the controller decodes come from the same decision, so the coarse and fine counts stay consistent as long as that decision is complete before the delayed tick reaches its gate. The ST1 delay is set from the effective instant, so that the shortest residue stays positive, and the phase delay is kept longer than the samplers' slowest decision. Near a tick the latch once stopped regenerating altogether, which the failure note on the sampler that hung at mid-level covers.
