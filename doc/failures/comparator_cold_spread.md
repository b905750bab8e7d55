# The complementary comparator still spreads by 35 ps at ss_1v62_m40

The cell of this note is the third trial of a complementary comparator. It is not in the column, whose comparator is still the folded cascode, because its spread at ss_1v62_m40 is worse and its inputs load C1 and C2 with four to eight times the capacitance.

**Seen in** the comparator bench (`signoff sim ... comparator`) with the complementary cell of lvt PMOS 12/0.35 and NMOS 6/0.7 pairs, low-voltage diode loads, a common-source sum into a transimpedance inverter and a tail neutralizer. The spread was 6.0 ps at tt_1v80_27 and 8.8 ps at ff_1v98_m40, but 14.2 ps at ss_1v62_125 and 35.3 ps at ss_1v62_m40.

**Cause.** At ss_1v62_m40 the delay is about 900 ps, so every percent of transconductance moves it by several picoseconds. The PMOS tail (20/0.5) loses 25% of its current between the 0.05 V and 0.65 V levels, because its drain (tp) rises from 0.78 V to 1.26 V on a 1.62 V supply. The pair transconductance falls with it (179 to 138 uS in a DC run), and the NMOS pair only starts to help above 0.5 V, so the delay peaks near 0.45 V. At ss_1v62_125 the neutralizer gain is lower and the kick still grows from 4.4 mV to 9.7 mV over the window, while the 0.05 V level comes out slowest, because the ramp has run only 200 ps when it crosses.

**Fix.** Not fixed yet. A longer tail (L = 1 um, with a weaker NMOS tail and a 10 ns ready delay) brought ss_1v62_m40 to 26 ps, but the NMOS pair then made the top levels 25 ps faster, the supply at tt_1v80_27 rose to 247 uA and the enable time to 34 ns, so we kept the short tail. A cascode on the tail starved it at ss_1v62_m40 with the bias we tried. The next step is to make the front end faster at the cold corner, so that the same change in transconductance costs fewer picoseconds.
