# The ring froze eight or nine ticks after SP1's tick at ff_1v98_m40 and ss_1v62_125

**Seen in** the model's block runs at ff_1v98_m40 and ss_1v62_125 (the normal-conversion deck of `benches/model`, model_sweep runs of 21:11 and 21:40 on 2026-12-20). At ff_1v98_m40 the ring rose nine more times after the tick that SP1 came from before RUN stopped it, at a mean tick of 121.4 ps, so the model's freeze (halfway to the rise that did not come) is 1154 ps. At ss_1v62_125 it rose eight times (freeze 1902 ps at 223.7 ps a tick), and at tt_1v80_27 seven times (1210 ps at 161.4 ps a tick). The controller counts back from the frozen phase to the sampled one modulo eight, so the ring must stop before the eighth rise after SP1's tick. At ff_1v98_m40 and ss_1v62_125 every coarse count therefore comes out one ring period (eight ticks) high, and the model's sweep bench, whose listed code edges assume a freeze inside eight ticks, failed all 40 of its timed checks at both corners.

**Cause.** The freeze follows SP1 through the phase delay, the selection gate, the OR node and the freeze latch, about 1.2 ns at tt_1v80_27 and ff_1v98_m40 and 1.9 ns at ss_1v62_125, and it does not scale with the tick: the tick shrinks by a quarter from tt_1v80_27 to ff_1v98_m40, and the path grows more than the tick at ss_1v62_125. The rule holds only at tt_1v80_27, with half a tick to spare (the eighth rise would have come 1291 ps after the tick).

**Fix.** The controller no longer assumes a freeze within eight rises. The freeze delay is a fixed chain of gates, and what varies over the corners is how many rises it spans, so the controller reads the count back from the phases modulo eight and adds eight when that is under four: it takes the freeze to come 4 to 11 rises after SP1's tick (`rtl/tdc_ctrl.sv`, and `tdc_code::coarse` for the benches). In the model's block runs on the present column (runs started 15:29 and 16:01 on 2026-12-22) the ring rises 7 times after the tick at tt_1v80_27, ff_1v98_m40, ff_1v62_125, ss_1v98_m40, ff_1v98_m40_rchigh and sf_1v62_m40, and 8 times at ss_1v62_125, ss_1v62_m40 (and its rclow twin) and fs_1v62_m40; ff_1v98_m40, at 9 in the runs of 2026-12-20, now reads 7, after the residue path's delays, the STOP samplers' precharge and the keeper changed in between. That leaves three rises of margin below and three above. The controller's bench around the model with the freeze 8 rises after the tick (`tests/ctrl.test`) reads 20 failures with the old arithmetic and none with the new, and the model's sweep at fs_1v62_m40 (16:04) passes its 40 timed checks with no missing code.

**Rejected.** Taking time out of the path from the tick to the freeze latch. The phase delay in it must outlast the samplers' decision, and the block runs place the freeze 7.5 to 8.5 ticks after the tick over the corners run (halfway between the last rise and the next, by the bench's own definition), so even a path one tick shorter everywhere would keep only half a tick from the eighth rise where it is longest in ticks.
