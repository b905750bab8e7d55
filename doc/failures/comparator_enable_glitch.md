# The comparator output rose while its bias was still settling

The cell of this note is the third trial of a complementary comparator. It is not in the column, whose comparator is still the folded cascode, because its spread at ss_1v62_m40 is worse and its inputs load C1 and C2 with four to eight times the capacitance.

**Seen in** the comparator bench at every corner with early versions of the complementary cell (one OUT edge between PASS and the first ramp, INP at 0 V and INN at 0.1 V). At ss_1v62_m40 OUT stayed high from 6.5 ns to about 15 ns after EN.

**Cause.** The cell first copied VBN onto a local gate line through a pass gate and pulled that line to ground when disabled. At enable the line shared its charge with VBN, which the bias cell recharges with only 3 to 6 uA, so the local line took 3 to 10 ns to settle. The PMOS gate line pb, loaded by the wide tail device, then slewed down with the same few microamperes. While the tails carried no current, the transimpedance stage sat at its own trip point, so the first inverter output was near mid-rail and the PASS gate let it through.

**Fix.** VBN now drives one small gate directly and the enable switch sits in that device's source. Gate capacitors from the enable lines kick pb down and nb up at enable. A 4 ns RC delay on EN (ready) is a third input of the PASS NAND, so OUT stays low until the loads have settled. No false edge remains at the four corners.
