# The ring stage's own wire loads pushed K over 18 at ss_1v62_m40

**Seen in** ring_vernier (signoff sim) after the ring stage and the counter flip-flop got their estimated wire loads, with no change of device size. tau went from 159.2 to 165.8 ps at tt_1v80_27 and from 243.2 to 254.0 ps at ss_1v62_m40, so K rose from 15.76 to 16.42 and from 17.72 to 18.51, over the row's 18.

**Cause.** Each phase line now carries 0.5 fF of output wiring in the driving stage and 0.25 fF of input wiring in the next, on top of the 2 fF line in the ring netlist. At about 9 ps a femtofarad this is a 4 to 5% slower ring, and the slow cold corner had only 1.6% of margin left. The estimates sit at the low end of 0.1 to 0.2 fF/um, so a drawn stage will not be lighter.

**Fix.** The wire estimates stay. The stage's inverter and enable devices were widened by 8% (2.05/1.03 um), which brought tau to 155.6 ps at tt_1v80_27 and 238.2 ps at ss_1v62_m40, and K to 15.41 and 17.35 (ring_vernier, signoff sim, 14:29 on 2026-12-20).

At tt_1v80_27 the bench also reported cnt_ok 0 and a failed tick measurement, although the counter read 15 for 15 PH0 rises. The bench takes the rise count as a product of a mean and a length, which is not an exact integer, so the tick loop runs one period too far and the comparison with the count fails. The bench now rounds the count, and the same corner reads cnt_ok 1 with a tick spread of 0.76 ps.
