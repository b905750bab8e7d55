# The ring froze nine ticks after SP1's tick at ff_1v98_m40

**Seen in** the model's block runs at ff_1v98_m40 (the normal-conversion deck of `benches/model`, model_sweep run of 21:11 on 2026-12-20). The ring rose nine more times after the tick that SP1 came from before RUN stopped it, at a mean tick of 121.4 ps, so the model's freeze (halfway to the rise that did not come) is 1154 ps. At tt_1v80_27 it rose seven times, and the freeze is 1210 ps at 161.4 ps a tick. The controller counts back from the frozen phase to the sampled one modulo eight, so the ring must stop before the eighth rise after SP1's tick. At ff_1v98_m40 every coarse count therefore comes out one ring period (eight ticks) high, and the model's sweep bench, whose listed code edges assume a freeze inside eight ticks, failed all 40 of its timed checks.

**Cause.** The freeze follows SP1 through the phase delay, the selection gate, the OR node and the freeze latch, about 1.2 ns at both corners, while the tick shrinks by a quarter from tt_1v80_27 to ff_1v98_m40. The rule therefore holds at tt_1v80_27 with half a tick to spare (the eighth rise would have come 1291 ps after the tick) and fails at the fast corner.

**Fix.** Not made, because the residue block is outside this work. The ring must stop before the eighth rise at ff_1v98_m40, 971 ps after the tick, so about 150 to 250 ps must come off the path from the selected tick to the freeze latch, without losing the half-tick margin at tt_1v80_27 or the slow corners. Until then the column's codes at ff_1v98_m40 carry an offset of one period, and model_sweep fails there.
