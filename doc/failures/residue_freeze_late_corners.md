# The ring froze eight or nine ticks after SP1's tick at ff_1v98_m40 and ss_1v62_125

**Seen in** the model's block runs at ff_1v98_m40 and ss_1v62_125 (the normal-conversion deck of `benches/model`, model_sweep runs of 21:11 and 21:40 on 2026-12-20). At ff_1v98_m40 the ring rose nine more times after the tick that SP1 came from before RUN stopped it, at a mean tick of 121.4 ps, so the model's freeze (halfway to the rise that did not come) is 1154 ps. At ss_1v62_125 it rose eight times (freeze 1902 ps at 223.7 ps a tick), and at tt_1v80_27 seven times (1210 ps at 161.4 ps a tick). The controller counts back from the frozen phase to the sampled one modulo eight, so the ring must stop before the eighth rise after SP1's tick. At ff_1v98_m40 and ss_1v62_125 every coarse count therefore comes out one ring period (eight ticks) high, and the model's sweep bench, whose listed code edges assume a freeze inside eight ticks, failed all 40 of its timed checks at both corners.

**Cause.** The freeze follows SP1 through the phase delay, the selection gate, the OR node and the freeze latch, about 1.2 ns at tt_1v80_27 and ff_1v98_m40 and 1.9 ns at ss_1v62_125, and it does not scale with the tick: the tick shrinks by a quarter from tt_1v80_27 to ff_1v98_m40, and the path grows more than the tick at ss_1v62_125. The rule holds only at tt_1v80_27, with half a tick to spare (the eighth rise would have come 1291 ps after the tick).

**Fix.** Not made yet. The ring must stop before the eighth rise at every corner, which comes 971 ps after the tick at ff_1v98_m40 and 1790 ps after it at ss_1v62_125, so 100 to 250 ps must come off the path from the selected tick to the freeze latch, and ss_1v62_m40 checked once its SP1 works. Until then the column's codes at both corners carry an offset of one period, and model_sweep fails there.
