# The folded complementary comparator was too slow to hold its delay over the held level

The cell of this note is the second trial of a complementary comparator, and it is not in the column.

**Seen in** the comparator bench (`signoff sim ... comparator`) with a cell built from lvt PMOS (12/0.35) and NMOS (8/0.5) pairs, the PMOS pair folded through lvt cascodes into PMOS diode loads, both pairs summed on those loads, a common-source second stage with an NMOS mirror, and a resistive-feedback inverter after it. The cell drew 30 to 71 uA while armed. Its delay was 0.8 to 1.8 ns and its spread over 0.05 to 0.65 V was 71.7 ps at tt_1v80_27, 213.9 ps at ss_1v62_125, 155.1 ps at ss_1v62_m40 and 63.9 ps at ff_1v98_m40. OUT rose once after enable at every corner but ff_1v98_m40. An earlier trial with NMOS diode loads straight under the PMOS pair was slower still (0.8 to 1.3 ns, spread 104 to 139 ps at tt_1v80_27 and ss_1v62_m40).

**Cause.** Three effects, in order of size.
- Every internal node has a time constant of 100 to 400 ps at these currents, because the 4 um2 input devices put 5 to 8 fF of drain junction on the fold and summing nodes. The ramp at the lowest level crosses only 200 ps after it starts from 0 V, before the chain reaches its steady ramp response, so the 0.05 V level comes out 45 to 60 ps early at typical. At the top of the window the NMOS pair starts to share the tail and the delay moves again.
- The PMOS pair's common source follows INP from 0 V up to the level, and the INN device's gate-source capacitance carries that step onto the floating INN. The kick grew from 2.1 mV at 0.05 V to 6.9 mV at 0.65 V at typical, which alone is about 19 ps of spread. With an ideal inverting copy of the tail driving 1.5 fF onto INN, the kick fell to 1.1 to 3.2 mV but the spread only to 59 ps.
- At enable the cascode gate takes 3 to 5 ns to settle, and until then the second stage carries no current, so the output sits at the inverter threshold when PASS arrives 1 ns after EN.

**Fix.** Not fixed yet. The fold and summing nodes need time constants well under 100 ps, so smaller drain junctions or more current in the front end, and the kick needs a transistor version of the inverting neutralizer. The cascode gate must be up before the second stage is released.
