# Decoupling VBP and VBPC slowed or broke the bias start-up

**Seen in** plain ngspice decks of the bias with the amplifier core and both comparators. ARM switching the three sources on moved VBP by 64 mV and VBPC by 188 mV at tt_1v80_27, so each line needs about 60 pF for a step under 1 mV. With 60 pF from VBP to VDD on the old diode the bias had not started 9 us after the supply ramp (3.1 uA at tt_1v80_27), and with 20 pF it was still settling at 9 us.

**Cause.** The diode that sets VBP has about 45 kOhm, and the beta multiplier's positive feedback raises that further, so a large capacitor on it settles with a time constant of several microseconds. Two buffered versions failed as well. A PMOS follower inside the beta loop left its sense node at 0.14 V at ss_1v62_m40, where the core's NMOS mirror leaves saturation and the source current fell by 30%. An lvt NMOS follower put the sense device at 0.3 V drain-source voltage, in triode, and the sources drew 270 uA instead of 195 uA at tt_1v80_27.

**Fix.** The beta core is left alone at half its old current. A separate copy of a source finger (MPS) is held at two core units by a native NMOS follower, whose gate-source voltage near zero keeps MPS saturated like the sources. The followers drive about 70 pF of MOS capacitance to VSS on each line, so they charge it at power-up, and a PMOS limiter on each follower caps that charge current at 16 core units. bias_startup now settles in 2.0 to 2.5 us with steps of 0.40 to 0.94 mV at all four corners.
