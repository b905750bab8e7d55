# No 18-transistor counter flip-flop held up at both cold corners

**Seen in** a plain ngspice deck of the five-bit counter alone, clocked through two kit inverters at 0.8 ns (ff_1v98_m40) and 1.2 ns (ss_1v62_m40), with a reset at each clock level. Every cut-down flip-flop we tried miscounted at one of the two corners (21 edges read as 0 to 6, or as 31).

**Cause.** Three things together. A single clock phase (CLK's own inverter only) needs single-device passes, and cold thresholds are too high for them: the W 0.42 um nfet has Vth 0.79 V at ff_1v98_m40, its passed high reached only 0.70 V against the keeper, and the pfet pass pulled the slave node down only to 1.0 to 1.2 V. A master written by two nfets that only pull down (QB into m, Q into mo) did work at ff_1v98_m40. With two phases, the four clock and four pass devices leave ten for two latches and two resets, so both latches must be ratioed, and no sizing met both corners. At ff_1v98_m40 a long nfet stays strong (W 0.42 um: 303, 160, 103 and 55 uA at L 0.15, 0.5, 1 and 2 um, against 114, 51, 36 and 10 uA for the pfet at L 0.15, 0.3, 0.5 and 2 um), so a pfet keeper loses to a "weak" nfet keeper. Keepers at L 8 um added about 28 fF of gate each and stalled the latch nodes. Taking QB from the slave keeper also shares charge with the master node at every falling clock edge, about 30% of a swing on the next bit's clock. Finally, the reset must work at both clock levels. The ring reset holds PH0 low, while bits 1 to 4 are clocked by the QB of the bit below, which is high in reset, so each latch needs a reset path of its own.

**Fix.** None yet, so the 26-transistor flip-flop stays. The nearest count we see is 19: a NOR of CLK and RST as the clock input stage keeps the same two gates on CLK and makes a reset look like CLK high, so only the master needs a reset device and it never fights the input pass. Its slave keeper still needs sizing at both cold corners.
